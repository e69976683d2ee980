* weyrbl sense amplifier offset
.include ../cells/weyrbl_bitcell.sp
.include ../cells/weyrbl_precharge.sp
.include ../cells/weyrbl_sense.sp

* supplies, the bench logic on its own
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* sense phase through a kit buffer, one decision every 20 ns
vsae sae_source 0 pulse(0 {vdd} 5n 50p 50p 6n 20n)
xsae saeg sae_source vbench 0 sg13g2_buf_2

* sense amplifier with a one-cell output load
xdut inp inn saeg q vdd 0 weyrbl_sense
xload qn q vbench 0 sg13g2_inv_1
xwire_q q 0 cparasitic c=5f

* read bitline in hold, as in one column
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
xprecharge inp vdd vdd weyrbl_precharge
xwire_rbl inp 0 cparasitic c=6f

* one sixteenth of the reference network
vref ref_source 0 {vdd-0.25}
rref ref_source ref0 50
xreference_r0 ref0 ref1 0 rppd w=1u l=18.5u
xreference_r1 ref1 ref2 0 rppd w=1u l=18.5u
xreference_r2 ref2 ref3 0 rppd w=1u l=18.5u
xreference_r3 ref3 ref4 0 rppd w=1u l=18.5u
xreference_r4 ref4 ref5 0 rppd w=1u l=18.5u
xreference_r5 ref5 ref6 0 rppd w=1u l=18.5u
xreference_r6 ref6 ref7 0 rppd w=1u l=18.5u
xreference_r7 ref7 ref8 0 rppd w=1u l=18.5u
xreference_r8 ref8 ref9 0 rppd w=1u l=18.5u
xreference_r9 ref9 ref10 0 rppd w=1u l=18.5u
xreference_r10 ref10 ref11 0 rppd w=1u l=18.5u
xreference_r11 ref11 ref12 0 rppd w=1u l=18.5u
xreference_r12 ref12 ref13 0 rppd w=1u l=18.5u
xreference_r13 ref13 ref14 0 rppd w=1u l=18.5u
xreference_r14 ref14 ref15 0 rppd w=1u l=18.5u
xreference_r15 ref15 inn 0 rppd w=1u l=18.5u
xreference_c inn 0 cap_cmim w=4.25u l=4.25u
xwire_inn inn 0 cparasitic c=1f

* input difference, a ramp of 0.5 mV a decision from -40 mV to +40 mV, then -150 mV and +150 mV
vbase base 0 {vdd-0.25}
vdiff drive base pwl(0 -40m 4.5n -40m 3204.5n 40m 3213n 40m 3213.1n -150m 3233n -150m 3233.1n 150m)

* sample switch
* The bitline is driven only while the sense amplifier is idle and floats from 0.5 ns before SAEG
* until after it falls, so the kickback lands on the bitline capacitance as in a read.
vsample sample 0 pulse(1 0 4.45n 50p 50p 7.45n 20n)
ssample drive inp sample 0 sample_switch
.model sample_switch sw vt=0.5 vh=0.1 ron=1k roff=1e13

.control
set num_threads=1
save v(inp) v(inn) v(saeg) v(q)
tran 20p 3255n 0 1n

let vsup = @vdd[dc]
let half = vsup/2
let difference = v(inp) - v(inn)

* require a read of 0 at -40 mV
meas tran q_start find v(q) at=24n

* find the first 0 to 1 decision of the ramp
let t_flip = 0
meas tran t_flip when v(q)=$&half rise=1 from=25n to=3224n

* quick reads of 0 and 1 at the end
let t_read0 = 0
let t_read1 = 0
meas tran t_read0 trig v(saeg) val=$&half rise=1 td=3220n targ v(q) val=$&half fall=1 td=3220n
meas tran t_read1 trig v(saeg) val=$&half rise=1 td=3240n targ v(q) val=$&half rise=1 td=3240n
meas tran q_read0 find v(q) at=3244n
meas tran q_read1 find v(q) at=3254n

let reads_ok = (q_start < 0.1*vsup) & (t_flip > 0) & (t_read0 > 0) & (t_read1 > 0) & (q_read0 < 0.1*vsup) & (q_read1 > 0.9*vsup)
if reads_ok
  * offset from the differences at the last 0 and first 1 decisions
  let decision = floor((t_flip - 5n)/20n)
  let t_one = 5n + decision*20n
  let t_zero = t_one - 20n
  meas tran difference_one find difference at=$&t_one
  meas tran difference_zero find difference at=$&t_zero
  let offset_mv = 1000*(difference_one + difference_zero)/2
  let decision_ns = 1e9*t_read0
  if t_read1 > t_read0
    let decision_ns = 1e9*t_read1
  end
  print offset_mv
  print decision_ns
else
  echo "offset search or quick reads failed"
  quit 1
end
.endc
