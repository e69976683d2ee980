* weyrbl model, bitcell current against RBL
.include header.spice
.include cells.spice
.param stored=0 selected=1

* RWL from a kit buffer, RWLB through a copy of the decoder's sink
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrow row_source 0 {selected*vdd}
xrow_drive rwl row_source vbench 0 sg13g2_buf_4
* the decoder's RWLB stage of row 5 on its footer, driven from RWL
* SINK_DEVICES

* one word of sixteen cells on one RBL
* The sixteen reads of a word all return through one sink, and its bounce cut the read current
* by a sixth at typical, so each cell's current is taken under the whole word.
vrbl rbl 0 {vdd}
xcell0 0 rwl rwlb vdd vdd rbl vdd 0 weyrbl_bitcell
xcell1 0 rwl rwlb vdd vdd rbl vdd 0 weyrbl_bitcell
xcell2 0 rwl rwlb vdd vdd rbl vdd 0 weyrbl_bitcell
xcell3 0 rwl rwlb vdd vdd rbl vdd 0 weyrbl_bitcell
xcell4 0 rwl rwlb vdd vdd rbl vdd 0 weyrbl_bitcell
xcell5 0 rwl rwlb vdd vdd rbl vdd 0 weyrbl_bitcell
xcell6 0 rwl rwlb vdd vdd rbl vdd 0 weyrbl_bitcell
xcell7 0 rwl rwlb vdd vdd rbl vdd 0 weyrbl_bitcell
xcell8 0 rwl rwlb vdd vdd rbl vdd 0 weyrbl_bitcell
xcell9 0 rwl rwlb vdd vdd rbl vdd 0 weyrbl_bitcell
xcell10 0 rwl rwlb vdd vdd rbl vdd 0 weyrbl_bitcell
xcell11 0 rwl rwlb vdd vdd rbl vdd 0 weyrbl_bitcell
xcell12 0 rwl rwlb vdd vdd rbl vdd 0 weyrbl_bitcell
xcell13 0 rwl rwlb vdd vdd rbl vdd 0 weyrbl_bitcell
xcell14 0 rwl rwlb vdd vdd rbl vdd 0 weyrbl_bitcell
xcell15 0 rwl rwlb vdd vdd rbl vdd 0 weyrbl_bitcell

* hold the storage nodes at their rails
* A static cell with no write sits exactly there, and a nodeset alone lost the state at -40 C
* while the operating point went through gmin stepping.
vhold_q0 xcell0.q 0 {stored*vdd}
vhold_qb0 xcell0.qb 0 {(1-stored)*vdd}
vhold_q1 xcell1.q 0 {stored*vdd}
vhold_qb1 xcell1.qb 0 {(1-stored)*vdd}
vhold_q2 xcell2.q 0 {stored*vdd}
vhold_qb2 xcell2.qb 0 {(1-stored)*vdd}
vhold_q3 xcell3.q 0 {stored*vdd}
vhold_qb3 xcell3.qb 0 {(1-stored)*vdd}
vhold_q4 xcell4.q 0 {stored*vdd}
vhold_qb4 xcell4.qb 0 {(1-stored)*vdd}
vhold_q5 xcell5.q 0 {stored*vdd}
vhold_qb5 xcell5.qb 0 {(1-stored)*vdd}
vhold_q6 xcell6.q 0 {stored*vdd}
vhold_qb6 xcell6.qb 0 {(1-stored)*vdd}
vhold_q7 xcell7.q 0 {stored*vdd}
vhold_qb7 xcell7.qb 0 {(1-stored)*vdd}
vhold_q8 xcell8.q 0 {stored*vdd}
vhold_qb8 xcell8.qb 0 {(1-stored)*vdd}
vhold_q9 xcell9.q 0 {stored*vdd}
vhold_qb9 xcell9.qb 0 {(1-stored)*vdd}
vhold_q10 xcell10.q 0 {stored*vdd}
vhold_qb10 xcell10.qb 0 {(1-stored)*vdd}
vhold_q11 xcell11.q 0 {stored*vdd}
vhold_qb11 xcell11.qb 0 {(1-stored)*vdd}
vhold_q12 xcell12.q 0 {stored*vdd}
vhold_qb12 xcell12.qb 0 {(1-stored)*vdd}
vhold_q13 xcell13.q 0 {stored*vdd}
vhold_qb13 xcell13.qb 0 {(1-stored)*vdd}
vhold_q14 xcell14.q 0 {stored*vdd}
vhold_qb14 xcell14.qb 0 {(1-stored)*vdd}
vhold_q15 xcell15.q 0 {stored*vdd}
vhold_qb15 xcell15.qb 0 {(1-stored)*vdd}

.control
set num_threads=1
let vsup = @vdd[dc]
let vstep = vsup/60

* four sweeps of RBL from ground to VDD
foreach stored 0 1
  foreach selected 0 1
    alterparam stored=$stored
    alterparam selected=$selected
    reset
    dc vrbl 0 $&vsup $&vstep

    let current = -i(vrbl)/16
    wrdata bitcell_s{$stored}_r{$selected}.txt current
  end
end
quit 0
.endc
.end
