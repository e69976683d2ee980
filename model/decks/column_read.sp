* weyrbl model, extracted column read for comparison
.include header.spice
.include cells.spice
.param stored=0 unselected=0

* supplies, the bench logic on its own
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* one cycle as in the column bench, precharge off at 5 ns, row 5 at 6 ns, sense phase at 8 ns,
* all off at 15 ns, and the next sense instant at 28 ns
vprecharge precharge_source 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0)
xprecharge_drive pch_n precharge_source vbench 0 sg13g2_buf_4
vrow row_source 0 pwl(0 0 6n 0 6.1n {vdd} 15n {vdd} 15.1n 0)
xrow_drive rwl5 row_source vbench 0 sg13g2_buf_4
xsink_drive rwlb5 rwl5 vbench 0 sg13g2_inv_8
vsae sae_source 0 pwl(0 0 8n 0 8.1n {vdd} 14n {vdd} 14.1n 0 28n 0 28.1n {vdd})
xsae_drive saeg sae_source vbench 0 sg13g2_buf_2

* reference, 50 Ohm into one column's share of the array's network
vref vref_source 0 {vdd-0.25}
rref vref_source vref 50
xreference_r vref vrefi 0 rppd w=1u l=296u
xreference_c vrefi 0 cap_cmim w=4.375u l=4.375u

* column, unselected rows idle, write port off
xdut 0 0 0 0 0 rwl5 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 rwl5 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd rwlb5 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd pch_n saeg vrefi q vdd 0 weyrbl_column
xload qn q vbench 0 sg13g2_inv_1

* stored word in row 5, the unselected pattern in the others, by their extracted names
.ic v(xdut.xcell0_q)={unselected*vdd} v(xdut.xcell0_qb)={(1-unselected)*vdd}
.ic v(xdut.xcell1_q)={unselected*vdd} v(xdut.xcell1_qb)={(1-unselected)*vdd}
.ic v(xdut.xcell2_q)={unselected*vdd} v(xdut.xcell2_qb)={(1-unselected)*vdd}
.ic v(xdut.xcell3_q)={unselected*vdd} v(xdut.xcell3_qb)={(1-unselected)*vdd}
.ic v(xdut.xcell4_q)={unselected*vdd} v(xdut.xcell4_qb)={(1-unselected)*vdd}
.ic v(xdut.xcell5_q)={stored*vdd} v(xdut.xcell5_qb)={(1-stored)*vdd}
.ic v(xdut.xcell6_q)={unselected*vdd} v(xdut.xcell6_qb)={(1-unselected)*vdd}
.ic v(xdut.xcell7_q)={unselected*vdd} v(xdut.xcell7_qb)={(1-unselected)*vdd}
.ic v(xdut.xcell8_q)={unselected*vdd} v(xdut.xcell8_qb)={(1-unselected)*vdd}
.ic v(xdut.xcell9_q)={unselected*vdd} v(xdut.xcell9_qb)={(1-unselected)*vdd}
.ic v(xdut.xcell10_q)={unselected*vdd} v(xdut.xcell10_qb)={(1-unselected)*vdd}
.ic v(xdut.xcell11_q)={unselected*vdd} v(xdut.xcell11_qb)={(1-unselected)*vdd}
.ic v(xdut.xcell12_q)={unselected*vdd} v(xdut.xcell12_qb)={(1-unselected)*vdd}
.ic v(xdut.xcell13_q)={unselected*vdd} v(xdut.xcell13_qb)={(1-unselected)*vdd}
.ic v(xdut.xcell14_q)={unselected*vdd} v(xdut.xcell14_qb)={(1-unselected)*vdd}
.ic v(xdut.xcell15_q)={unselected*vdd} v(xdut.xcell15_qb)={(1-unselected)*vdd}

.control
set num_threads=1
let vsup = @vdd[dc]
let half = vsup/2
save v(xdut.rbl) v(vrefi) v(vref) v(saeg) v(q) v(rwl5) v(xdut.xcell5_q) v(xdut.xcell0_q) v(xdut.xcell15_q)

* four reads, one run each
foreach stored 0 1
  foreach unselected 0 1
    alterparam stored=$stored
    alterparam unselected=$unselected
    reset
    tran 10p 29n 0 50p

    * stop unless the stored state took, since an .ic on a missing node is only a warning
    meas tran level find v(xdut.xcell5_q) at=1n
    if abs(level - $stored*vsup) gt 0.2*vsup
      echo "column read: the selected cell is not at its stored level"
      quit 1
    end
    foreach node xdut.xcell0_q xdut.xcell15_q
      meas tran level find v($node) at=1n
      if abs(level - $unselected*vsup) gt 0.2*vsup
        echo "column read: $node is not at its stored level"
        quit 1
      end
    end

    * check that the read returned the stored bit
    meas tran q_read find v(q) at=13n
    if abs(q_read - $stored*vsup) gt 0.2*vsup
      echo "column read: read $stored with unselected $unselected returned the wrong bit"
      quit 1
    end

    * row edge, sense instant 20 ps ahead of SAEG, and the same instant a cycle later
    meas tran row_at when v(rwl5)=$&half rise=1
    meas tran saeg_at when v(saeg)=$&half rise=1
    let sense_at = saeg_at - 20e-12
    let next_at = sense_at + 20e-9
    meas tran rbl_sense find v(xdut.rbl) at=$&sense_at
    meas tran vrefi_sense find v(vrefi) at=$&sense_at
    meas tran vref_sense find v(vref) at=$&sense_at
    meas tran vrefi_next find v(vrefi) at=$&next_at
    echo "column $stored $unselected $&row_at $&sense_at $&rbl_sense $&vrefi_sense $&vref_sense $&vrefi_next"
    wrdata column_s{$stored}_u{$unselected}.txt v(xdut.rbl) v(vrefi) v(saeg) v(q) v(rwl5)
  end
end
quit 0
.endc
.end
