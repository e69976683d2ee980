* weyrbl checkerboard write and read-back
.param clock_on=1
.include array_harness.inc
.include stimulus/checkerboard.inc

* reference from a stiff 50 Ohm source
vref vref_source 0 {vdd-0.25}
rref vref_source vref 50

.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xarr.saeg)
* The step may grow to 500 ps between edges. With 1 ns the run stopped on 'timestep too small' at
* the clock source once RWL was cut at SAEG. Runs stopped on 'timestep too small' at quiet nodes (the
* clock buffer's input and inner node) while the bench flops came out of reset, so the voltage
* tolerance is 10 uV, far below a bit.
option vntol=1e-5

* report each phase as it ends, since the run takes about 20 minutes
stop when time > 365n
tran 50p 1345n 0 500p
echo "checkerboard: 16 words written by 365 ns"
delete all
stop when time > 1005n
resume
echo "checkerboard: 16 words read and their inverses written by 1005 ns"
delete all
resume
echo "checkerboard: 16 inverse words read by 1345 ns"
rusage time
set wr_singlescale
set wr_vecnames
wrdata readback.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xarr.saeg)
.endc
