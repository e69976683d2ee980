* weyrbl retention of stored data
.param clock_on=1
.csparam vhalf={vdd/2}
.include retention_harness.inc
.include stimulus/retention.inc
.include stimulus/retention.ic
.include stimulus/retention_dc.inc

* reference from a stiff 50 Ohm source
vref vref_source 0 {vdd-0.25}
rref vref_source vref 50

* RETCLR once the rows are written, then 2 us in retention from 300 ns
.param retclr_at=170n ret_rise=190n ret_fall=2300n

* VDDA forced for the DC balance, and at entry once the headers are off
* The decay from VDD to the retention level takes up to a second in the cold, so the bench sets
* VDDA at the balance found by the DC sweep and then lets it go at 300 ns.
* A 50 mS conductance scaled by FORCING ties VDDA to LEVEL. A switch there stopped the run on 'too
* many iterations' as it opened.
vlevel level 0 dc 0.9
bforce xarr.vdda 0 i=0.05*v(forcing)*(v(xarr.vdda)-v(level))
* force_start ties VDDA for the DC sweep, since a DC analysis takes the waveform's level at 0, and
* holds the latches in their retention state there (stimulus/retention_dc.inc)
.param force_start=0
vforcing forcing 0 pwl(0 {force_start} 250n {force_start} 260n 1 290n 1 300n 0)
vhold_dc hold_dc 0 {force_start}

.control
set num_threads=1
let vsup = @vdd[dc]

* retention level: VDDA where the forcing conductance carries no current, RET high
alterparam ret_start=$&vsup
alterparam force_start=1
reset
let vsup = @vdd[dc]
let start = vsup - 0.02
let stop = vsup - 0.6
dc vlevel $&start $&stop -0.01

* VDDA stands above LEVEL while the clamp gives more than the array takes
let offset = v(xarr.vdda) - v(level)
let balance = 0
meas dc balance when offset=0 cross=1
if balance le 0
  echo "retention bench: no balance of the clamp against the array from VDD - 20 mV to VDD - 600 mV"
  quit 1
end
print balance
set balance_level = "$&balance"

* reset discards every vector, so the level and the supply travel in control variables
alterparam ret_start=0
alterparam force_start=0
reset
alter vlevel dc = $balance_level
let vsup = @vdd[dc]

save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xarr.saeg) v(xarr.iso) v(xarr.vdda) v(xarr.vddp) v(retok) v(ret)
+ v(xarr.xcol0.xcell1_q) v(xarr.xcol15.xcell14_q)
* reltol 1e-4 and steps of up to 500 ps
* At reltol 1e-3 the run stopped on 'timestep too small' at the clock source during the writes, at
* 25 to 100 ns in three runs with steps of up to 1 ns and of up to 500 ps. The 500 ps bound then sets
* the cost of the quiet 2 us, about half of the run.
option vntol=1e-5
option reltol=1e-4
stop when time > 300n
tran 50p 2505n 0 500p
echo "retention bench: rows written, RETCLR, retention entered and VDDA let go by 300 ns"
delete all
stop when time > 2300n
resume
echo "retention bench: 2 us in retention by 2300 ns"
delete all
resume
echo "retention bench: woken up and read back by 2505 ns"
rusage time

* nodes that .ic sets and no write changes, for the shared check
set ic_bench = retention
set ic_plots = ( tran1 )
set ic_time = 1n
set ic_nodes = ( xarr.xcol0.xcell1_q xarr.xcol15.xcell14_q )
set ic_levels = ( vsup vsup )
.endc
.include ic_check.inc
.control

* VDDA held within 10 mV of its balance through the retention
let vdda_retention_v = $balance_level
print vdda_retention_v
meas tran vdda_start find v(xarr.vdda) at=320n
meas tran vdda_high max v(xarr.vdda) from=320n to=2290n
meas tran vdda_low min v(xarr.vdda) from=320n to=2290n
let vdda_drift_mv = 1e3*abs(vdda_high - vdda_retention_v)
if 1e3*abs(vdda_low - vdda_retention_v) gt vdda_drift_mv
  let vdda_drift_mv = 1e3*abs(vdda_low - vdda_retention_v)
end
print vdda_drift_mv

* RETOK after the wake-up, and ISO's fall against RET's
let iso_fall = -1
meas tran iso_fall when v(xarr.iso)=$&vhalf fall=1 from=2300n
if iso_fall lt 0
  echo "retention bench: ISO never falls after the wake-up"
  quit 1
end
let wake_ns = (iso_fall - 2300n)*1e9
print wake_ns
meas tran retok_level find v(retok) at=2500n
let retok = retok_level gt vsup/2
print retok
set wr_singlescale
set wr_vecnames
wrdata readback.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xarr.saeg) v(xarr.iso)
.endc
.end
