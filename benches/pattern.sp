* weyrbl pattern write and read-back
.param clock_on=1
.include array_harness.inc
.include stimulus/pattern.inc

* reference from a stiff 50 Ohm source
vref vref_source 0 {vdd-0.25}
rref vref_source vref 50

.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xarr.saeg)
* The step may grow to 500 ps between edges. Runs stopped on 'timestep too small' at quiet nodes (the
* clock buffer's input and inner node) while the bench flops came out of reset, so the voltage
* tolerance is 10 uV, far below a bit.
option vntol=1e-5
* reltol 1e-4 for this bench alone: at the configuration's 1e-3 it stopped on 'timestep too small' at
* the clock pin 0.5 to 1.2 ns after a rising edge at slow and at sf, with every clock drive tried
* (doc/failures.md), and at 1e-4 the same deck at slow ran through.
option reltol=1e-4
tran 50p 425n 0 500p
rusage time
set wr_singlescale
set wr_vecnames
wrdata readback.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xarr.saeg)
.endc
