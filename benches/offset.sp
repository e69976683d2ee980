* weyrbl sense amplifier offset
.include ../cells/weyrbl_bitcell.sp
.include ../cells/weyrbl_precharge.sp
.include ../cells/weyrbl_sense.sp
.include ../cells/weyrbl_nor2.sp

* supplies, the bench logic on its own
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* one sense phase through a kit buffer
vsae sae_source 0 pulse(0 {vdd} 1n 50p 50p 3n 20n)
xsae saeg sae_source vbench 0 sg13g2_buf_4
xwire_saeg saeg 0 cparasitic c=12f

* sense amplifier, QB through the isolation NOR into a one-gate load
xdut inp vrefi saeg qb vdd 0 weyrbl_sense
xisolation qb 0 q vdd 0 weyrbl_nor2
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

* the other fifteen columns' sense amplifiers on the same VREFI, with their bitlines and loads
.include stimulus/offset_others.inc

* their bitlines, all reading 1 (others=1) or all reading 0 (others=0)
* A bitline reading 0 is near ground at the sense instant, so its latch draws the whole tail
* through the VREFI side. The cells are left out, and 3 fF of the wire load stands in for their
* junctions.
.param others=1
vother_level other_level 0 {vdd*others}

* bitline start level, output latch at 0
* The level comes through a switch that opens at 0.25 ns, so each trial only alters a source
* and the deck is parsed once. An ideal switch adds no charge to the bitline, and its 1 kOhm
* on-resistance spares the cold corners gmin stepping at every operating point.
vstart start_level 0 {vdd-0.25}
vstart_control start_control 0 pwl(0 1 0.2n 1 0.25n 0)
sstart start_level inp start_control 0 start_switch
.model start_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15
.ic v(xdut.qi)=0 v(qb)={vdd}

.control
set num_threads=1
save v(q) v(xcell0.q) v(xcell2.q) v(xcell14.q) v(xcell1.q) v(xcell3.q) v(xcell15.q) v(xdut.qi) v(qb) v(xother1.qi) v(other_qb1) v(xother15.qi) v(other_qb15)
let vsup = @vdd[dc]

* search bounds 120 mV either side, kept as control variables because every transient opens a new plot
set low = -0.12
set high = 0.12

* bisect for the difference at which Q turns to 1
* Steps of up to 30 ps move each sample's offset by at most 0.24 mV from steps of 15 ps, with 45% fewer
* timepoints, and Q is read 2.5 ns after SAEG.
set step = 0
while $step lt 11
  let middle = ($low + $high)/2
  set middle = "$&middle"
  let level = vsup - 0.25 + $middle
  alter vstart dc = $&level
  tran 30p 3.6n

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

* nodes that .ic sets, for the shared check on the first trial
set ic_bench = offset
set ic_plots = ( tran1 )
set ic_time = 0.2n
set ic_nodes = ( xcell0.q xcell2.q xcell14.q xdut.qi xother1.qi xother15.qi xcell1.q xcell3.q xcell15.q qb other_qb1 other_qb15 )
set ic_levels = ( 0 0 0 0 0 0 vsup vsup vsup vsup vsup vsup )
.endc
.include ic_check.inc
.control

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
