* weyrbl sense amplifier offset
.include ../cells/weyrbl_bitcell.sp
.include ../cells/weyrbl_precharge.sp
.include ../cells/weyrbl_sense.sp

* supplies, the bench logic on its own
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* one sense phase through a kit buffer
vsae sae_source 0 pulse(0 {vdd} 1n 50p 50p 3n 20n)
xsae saeg sae_source vbench 0 sg13g2_buf_4
xwire_saeg saeg 0 cparasitic c=12f

* sense amplifier with a one-gate output load
xdut inp vrefi saeg q vdd 0 weyrbl_sense
xload qn q vbench 0 sg13g2_inv_1
xwire_q q 0 cparasitic c=5f

* read bitline of one column in hold, half the cells at 0
xcell0 0 0 vdd vdd vdd inp vdd 0 weyrbl_bitcell
xcell1 0 0 vdd vdd vdd inp vdd 0 weyrbl_bitcell
xcell2 0 0 vdd vdd vdd inp vdd 0 weyrbl_bitcell
xcell3 0 0 vdd vdd vdd inp vdd 0 weyrbl_bitcell
xcell4 0 0 vdd vdd vdd inp vdd 0 weyrbl_bitcell
xcell5 0 0 vdd vdd vdd inp vdd 0 weyrbl_bitcell
xcell6 0 0 vdd vdd vdd inp vdd 0 weyrbl_bitcell
xcell7 0 0 vdd vdd vdd inp vdd 0 weyrbl_bitcell
xcell8 0 0 vdd vdd vdd inp vdd 0 weyrbl_bitcell
xcell9 0 0 vdd vdd vdd inp vdd 0 weyrbl_bitcell
xcell10 0 0 vdd vdd vdd inp vdd 0 weyrbl_bitcell
xcell11 0 0 vdd vdd vdd inp vdd 0 weyrbl_bitcell
xcell12 0 0 vdd vdd vdd inp vdd 0 weyrbl_bitcell
xcell13 0 0 vdd vdd vdd inp vdd 0 weyrbl_bitcell
xcell14 0 0 vdd vdd vdd inp vdd 0 weyrbl_bitcell
xcell15 0 0 vdd vdd vdd inp vdd 0 weyrbl_bitcell
.ic v(xcell0.q)={0*vdd} v(xcell0.qb)={1*vdd}
.ic v(xcell1.q)={1*vdd} v(xcell1.qb)={0*vdd}
.ic v(xcell2.q)={0*vdd} v(xcell2.qb)={1*vdd}
.ic v(xcell3.q)={1*vdd} v(xcell3.qb)={0*vdd}
.ic v(xcell4.q)={0*vdd} v(xcell4.qb)={1*vdd}
.ic v(xcell5.q)={1*vdd} v(xcell5.qb)={0*vdd}
.ic v(xcell6.q)={0*vdd} v(xcell6.qb)={1*vdd}
.ic v(xcell7.q)={1*vdd} v(xcell7.qb)={0*vdd}
.ic v(xcell8.q)={0*vdd} v(xcell8.qb)={1*vdd}
.ic v(xcell9.q)={1*vdd} v(xcell9.qb)={0*vdd}
.ic v(xcell10.q)={0*vdd} v(xcell10.qb)={1*vdd}
.ic v(xcell11.q)={1*vdd} v(xcell11.qb)={0*vdd}
.ic v(xcell12.q)={0*vdd} v(xcell12.qb)={1*vdd}
.ic v(xcell13.q)={1*vdd} v(xcell13.qb)={0*vdd}
.ic v(xcell14.q)={0*vdd} v(xcell14.qb)={1*vdd}
.ic v(xcell15.q)={1*vdd} v(xcell15.qb)={0*vdd}
xprecharge inp vdd vdd weyrbl_precharge
xbalance inp 0 cap_cmim w=3.6u l=3.6u
xwire_rbl inp 0 cparasitic c=6f

* reference network of the array from a 50 Ohm source
vref ref_source 0 {vdd-0.25}
rref ref_source vref 50
xreference_r vref vrefi 0 rppd w=1u l=18.5u
xreference_c vrefi 0 cap_cmim w=17.5u l=17.5u
xwire_vrefi vrefi 0 cparasitic c=15f

* the other fifteen columns' sense amplifiers on the same VREFI
xother1 other_bl1 vrefi saeg other_q1 vdd 0 weyrbl_sense
xother2 other_bl2 vrefi saeg other_q2 vdd 0 weyrbl_sense
xother3 other_bl3 vrefi saeg other_q3 vdd 0 weyrbl_sense
xother4 other_bl4 vrefi saeg other_q4 vdd 0 weyrbl_sense
xother5 other_bl5 vrefi saeg other_q5 vdd 0 weyrbl_sense
xother6 other_bl6 vrefi saeg other_q6 vdd 0 weyrbl_sense
xother7 other_bl7 vrefi saeg other_q7 vdd 0 weyrbl_sense
xother8 other_bl8 vrefi saeg other_q8 vdd 0 weyrbl_sense
xother9 other_bl9 vrefi saeg other_q9 vdd 0 weyrbl_sense
xother10 other_bl10 vrefi saeg other_q10 vdd 0 weyrbl_sense
xother11 other_bl11 vrefi saeg other_q11 vdd 0 weyrbl_sense
xother12 other_bl12 vrefi saeg other_q12 vdd 0 weyrbl_sense
xother13 other_bl13 vrefi saeg other_q13 vdd 0 weyrbl_sense
xother14 other_bl14 vrefi saeg other_q14 vdd 0 weyrbl_sense
xother15 other_bl15 vrefi saeg other_q15 vdd 0 weyrbl_sense
xother_load1 other_qn1 other_q1 vbench 0 sg13g2_inv_1
xother_load2 other_qn2 other_q2 vbench 0 sg13g2_inv_1
xother_load3 other_qn3 other_q3 vbench 0 sg13g2_inv_1
xother_load4 other_qn4 other_q4 vbench 0 sg13g2_inv_1
xother_load5 other_qn5 other_q5 vbench 0 sg13g2_inv_1
xother_load6 other_qn6 other_q6 vbench 0 sg13g2_inv_1
xother_load7 other_qn7 other_q7 vbench 0 sg13g2_inv_1
xother_load8 other_qn8 other_q8 vbench 0 sg13g2_inv_1
xother_load9 other_qn9 other_q9 vbench 0 sg13g2_inv_1
xother_load10 other_qn10 other_q10 vbench 0 sg13g2_inv_1
xother_load11 other_qn11 other_q11 vbench 0 sg13g2_inv_1
xother_load12 other_qn12 other_q12 vbench 0 sg13g2_inv_1
xother_load13 other_qn13 other_q13 vbench 0 sg13g2_inv_1
xother_load14 other_qn14 other_q14 vbench 0 sg13g2_inv_1
xother_load15 other_qn15 other_q15 vbench 0 sg13g2_inv_1

* their bitlines, all reading 1 (others=1) or all reading 0 (others=0)
* A bitline reading 0 is near ground at the sense instant, so its latch draws the whole tail
* through the VREFI side. The cells are left out, and 3 fF of the wire load stands in for their
* junctions.
.param others=1
vother_level other_level 0 {vdd*others}
xother_balance1 other_bl1 0 cap_cmim w=3.6u l=3.6u
xother_wire1 other_bl1 0 cparasitic c=9f
xother_precharge1 other_bl1 vdd vdd weyrbl_precharge
sother1 other_level other_bl1 start_control 0 start_switch
xother_balance2 other_bl2 0 cap_cmim w=3.6u l=3.6u
xother_wire2 other_bl2 0 cparasitic c=9f
xother_precharge2 other_bl2 vdd vdd weyrbl_precharge
sother2 other_level other_bl2 start_control 0 start_switch
xother_balance3 other_bl3 0 cap_cmim w=3.6u l=3.6u
xother_wire3 other_bl3 0 cparasitic c=9f
xother_precharge3 other_bl3 vdd vdd weyrbl_precharge
sother3 other_level other_bl3 start_control 0 start_switch
xother_balance4 other_bl4 0 cap_cmim w=3.6u l=3.6u
xother_wire4 other_bl4 0 cparasitic c=9f
xother_precharge4 other_bl4 vdd vdd weyrbl_precharge
sother4 other_level other_bl4 start_control 0 start_switch
xother_balance5 other_bl5 0 cap_cmim w=3.6u l=3.6u
xother_wire5 other_bl5 0 cparasitic c=9f
xother_precharge5 other_bl5 vdd vdd weyrbl_precharge
sother5 other_level other_bl5 start_control 0 start_switch
xother_balance6 other_bl6 0 cap_cmim w=3.6u l=3.6u
xother_wire6 other_bl6 0 cparasitic c=9f
xother_precharge6 other_bl6 vdd vdd weyrbl_precharge
sother6 other_level other_bl6 start_control 0 start_switch
xother_balance7 other_bl7 0 cap_cmim w=3.6u l=3.6u
xother_wire7 other_bl7 0 cparasitic c=9f
xother_precharge7 other_bl7 vdd vdd weyrbl_precharge
sother7 other_level other_bl7 start_control 0 start_switch
xother_balance8 other_bl8 0 cap_cmim w=3.6u l=3.6u
xother_wire8 other_bl8 0 cparasitic c=9f
xother_precharge8 other_bl8 vdd vdd weyrbl_precharge
sother8 other_level other_bl8 start_control 0 start_switch
xother_balance9 other_bl9 0 cap_cmim w=3.6u l=3.6u
xother_wire9 other_bl9 0 cparasitic c=9f
xother_precharge9 other_bl9 vdd vdd weyrbl_precharge
sother9 other_level other_bl9 start_control 0 start_switch
xother_balance10 other_bl10 0 cap_cmim w=3.6u l=3.6u
xother_wire10 other_bl10 0 cparasitic c=9f
xother_precharge10 other_bl10 vdd vdd weyrbl_precharge
sother10 other_level other_bl10 start_control 0 start_switch
xother_balance11 other_bl11 0 cap_cmim w=3.6u l=3.6u
xother_wire11 other_bl11 0 cparasitic c=9f
xother_precharge11 other_bl11 vdd vdd weyrbl_precharge
sother11 other_level other_bl11 start_control 0 start_switch
xother_balance12 other_bl12 0 cap_cmim w=3.6u l=3.6u
xother_wire12 other_bl12 0 cparasitic c=9f
xother_precharge12 other_bl12 vdd vdd weyrbl_precharge
sother12 other_level other_bl12 start_control 0 start_switch
xother_balance13 other_bl13 0 cap_cmim w=3.6u l=3.6u
xother_wire13 other_bl13 0 cparasitic c=9f
xother_precharge13 other_bl13 vdd vdd weyrbl_precharge
sother13 other_level other_bl13 start_control 0 start_switch
xother_balance14 other_bl14 0 cap_cmim w=3.6u l=3.6u
xother_wire14 other_bl14 0 cparasitic c=9f
xother_precharge14 other_bl14 vdd vdd weyrbl_precharge
sother14 other_level other_bl14 start_control 0 start_switch
xother_balance15 other_bl15 0 cap_cmim w=3.6u l=3.6u
xother_wire15 other_bl15 0 cparasitic c=9f
xother_precharge15 other_bl15 vdd vdd weyrbl_precharge
sother15 other_level other_bl15 start_control 0 start_switch
.ic v(xother1.qi)=0 v(xother1.qbi)={vdd}
.ic v(xother2.qi)=0 v(xother2.qbi)={vdd}
.ic v(xother3.qi)=0 v(xother3.qbi)={vdd}
.ic v(xother4.qi)=0 v(xother4.qbi)={vdd}
.ic v(xother5.qi)=0 v(xother5.qbi)={vdd}
.ic v(xother6.qi)=0 v(xother6.qbi)={vdd}
.ic v(xother7.qi)=0 v(xother7.qbi)={vdd}
.ic v(xother8.qi)=0 v(xother8.qbi)={vdd}
.ic v(xother9.qi)=0 v(xother9.qbi)={vdd}
.ic v(xother10.qi)=0 v(xother10.qbi)={vdd}
.ic v(xother11.qi)=0 v(xother11.qbi)={vdd}
.ic v(xother12.qi)=0 v(xother12.qbi)={vdd}
.ic v(xother13.qi)=0 v(xother13.qbi)={vdd}
.ic v(xother14.qi)=0 v(xother14.qbi)={vdd}
.ic v(xother15.qi)=0 v(xother15.qbi)={vdd}

* bitline start level, output latch at 0
* The level comes through a switch that opens at 0.25 ns, so each trial only alters a source
* and the deck is parsed once. An ideal switch adds no charge to the bitline, and its 1 kOhm
* on-resistance spares the cold corners gmin stepping at every operating point.
vstart start_level 0 {vdd-0.25}
vstart_control start_control 0 pwl(0 1 0.2n 1 0.25n 0)
sstart start_level inp start_control 0 start_switch
.model start_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15
.ic v(xdut.qi)=0 v(xdut.qbi)={vdd}

.control
set num_threads=1
save v(q) v(xcell0.q) v(xcell2.q) v(xcell14.q) v(xcell1.q) v(xcell3.q) v(xcell15.q) v(xdut.qi) v(xdut.qbi) v(xother1.qi) v(xother1.qbi) v(xother15.qi) v(xother15.qbi)
let vsup = @vdd[dc]

* search bounds 120 mV either side, kept as control variables because every transient opens a new plot
set low = -0.12
set high = 0.12

* bisect for the difference at which Q turns to 1
* A 15 ps step moves the result by at most 0.24 mV from a 5 ps step, and Q is read 2.5 ns after SAEG.
set step = 0
while $step lt 11
  let middle = ($low + $high)/2
  set middle = "$&middle"
  let level = vsup - 0.25 + $middle
  alter vstart dc = $&level
  tran 15p 3.6n

  * stop unless the set state took, since an .ic on a missing node is only a warning
  if $step eq 0
    foreach node xcell0.q xcell2.q xcell14.q xdut.qi xother1.qi xother15.qi
      meas tran level find v($node) at=0.2n
      if level gt 0.2*vsup
        echo "offset bench: $node is not at its set level"
        quit 1
      end
    end
    foreach node xcell1.q xcell3.q xcell15.q xdut.qbi xother1.qbi xother15.qbi
      meas tran level find v($node) at=0.2n
      if level lt 0.8*vsup
        echo "offset bench: $node is not at its set level"
        quit 1
      end
    end
  end

  meas tran q_middle find v(q) at=3.5n
  if q_middle gt 0.5*vsup
    set high = "$middle"
  else
    set low = "$middle"
  end
  let step = $step + 1
  set step = "$&step"
  echo "trial $step of 11, difference $middle V, offset between $low and $high V"
end
rusage time

* check that the search never left either end of its range
if $low eq -0.12
  echo "offset below the search range"
  quit 1
end
if $high eq 0.12
  echo "offset above the search range"
  quit 1
end

* signed offset, positive when RBL must sit above VREFI to read 1
let offset_mv = 1000*($low + $high)/2
print offset_mv
.endc
