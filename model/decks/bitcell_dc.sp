* weyrbl model, bitcell current against RBL
.include header.spice
.include cells.spice
.param stored=0 selected=1

* row lines from the kit cells of the column read, so RWLB carries the bounce of its driver
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vrow row_source 0 {selected*vdd}
xrow_drive rwl row_source vbench 0 sg13g2_buf_4
xsink_drive rwlb rwl vbench 0 sg13g2_inv_8
vrbl rbl 0 {vdd}
xcell 0 rwl rwlb vdd vdd rbl vdd 0 weyrbl_bitcell

* hold the storage nodes at their rails
* A static cell with no write sits exactly there, and a nodeset alone lost the state at -40 C
* while the operating point went through gmin stepping.
vhold_q xcell.q 0 {stored*vdd}
vhold_qb xcell.qb 0 {(1-stored)*vdd}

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

    let current = -i(vrbl)
    wrdata bitcell_s{$stored}_r{$selected}.txt current
  end
end
quit 0
.endc
.end
