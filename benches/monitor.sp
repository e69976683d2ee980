* weyrbl retention sequencer and supply monitor
.include ../cells/weyrbl_inv.sp
.include ../cells/weyrbl_retention.sp
.include ../cells/weyrbl_monitor.sp

* reltol 1e-4
* At 1e-3 the slow corner's steps grow to about 2 ns across the RC stage's output edge, and the
* closed RET latch jumps to its other consistent state.
.option reltol=1e-4

* RET low between the first wake-up and the next entry
.param ret_low = 30n

* VDDA levels of the lossy and the clean retentions
* 0.15 V lies below the canaries' trip at every corner, 0.18 to 0.32 V.
.param sag_level = 0.15
.param clean_level = 0.8
.param sag_time = 200u

* event times
.param t_clear1 = 100n
.param t_enter1 = 150n
.param t_sag = 300n
.param t_wake1 = {t_sag + 200n + sag_time + 200n}
.param ret_gap = {ret_low}
.param t_enter2 = {t_wake1 + ret_gap}
.param t_wake2 = {t_wake1 + 1.2u}
.param t_clear2 = {t_wake2 + 300n}
.param t_enter3 = {t_clear2 + 100n}
.param t_wake3 = {t_enter3 + 1u}
.param t_stop = {t_wake3 + 300n}
.csparam t_stop = {t_stop}
.csparam t_enter1 = {t_enter1}
.csparam t_wake1 = {t_wake1}
.csparam t_wake3 = {t_wake3}
.csparam t_check_loss = {t_wake2 + 200n}
.csparam t_check_clear = {t_wake3 + 200n}

vdd vdd 0 {vdd}

* RET and RETCLR from 50 Ohm
vret ret_source 0 pwl(0 0 {t_enter1} 0 {t_enter1+50p} {vdd} {t_wake1} {vdd} {t_wake1+50p} 0
+ {t_enter2} 0 {t_enter2+50p} {vdd} {t_wake2} {vdd} {t_wake2+50p} 0
+ {t_enter3} 0 {t_enter3+50p} {vdd} {t_wake3} {vdd} {t_wake3+50p} 0)
rret ret_source ret 50
vretclr retclr_source 0 pwl(0 0 {t_clear1} 0 {t_clear1+50p} {vdd} {t_clear1+5n} {vdd} {t_clear1+5.05n} 0
+ {t_clear2} 0 {t_clear2+50p} {vdd} {t_clear2+5n} {vdd} {t_clear2+5.05n} 0)
rretclr retclr_source retclr 50

* VDDA in place of the headers and the clamp
* VDD while GATE_A2 holds the main header on, the forced level while it is off. The array's
* capacitance behind 50 Ohm gives the header's recovery, 95% in 15 ns.
vlevel level 0 pwl(0 {vdd} {t_sag} {vdd} {t_sag+200n} {sag_level} {t_sag+200n+sag_time} {sag_level}
+ {t_sag+400n+sag_time} {clean_level})
bvdda vdda_source 0 v = {vdd} - (v(gate_a2)/{vdd})*({vdd} - v(level))
rvdda vdda_source vdda 50
cvdda vdda 0 100p

* sequencer and monitor, with the macro's loads
xsequencer ret iso iso_n gate_p gate_a1 gate_a2 preset sample vdd 0 weyrbl_retention
xmonitor preset sample retclr retok vdda vdd 0 weyrbl_monitor
ciso iso 0 150f
ciso_n iso_n 0 100f
cgate_p gate_p 0 300f
cgate_a1 gate_a1 0 30f
cgate_a2 gate_a2 0 300f
cretok retok 0 10f

.control
set num_threads=1
save v(ret) v(iso) v(iso_n) v(gate_p) v(gate_a1) v(gate_a2) v(preset) v(sample) v(retok) v(vdda)
let vsup = @vdd[dc]
let half = vsup/2
let ns = 1e9

* steps grow to 1 us while VDDA holds still
tran 0.1n $&t_stop 0 1u
rusage time

* entry, from the first RET rise
meas tran ret_to_iso trig v(ret) val=$&half rise=1 targ v(iso) val=$&half rise=1 td=$&t_enter1
meas tran ret_to_iso_n trig v(ret) val=$&half rise=1 targ v(iso_n) val=$&half fall=1 td=$&t_enter1
meas tran ret_to_preset_end trig v(ret) val=$&half rise=1 targ v(preset) val=$&half fall=1 td=$&t_enter1
meas tran ret_to_gate_p_off trig v(ret) val=$&half rise=1 targ v(gate_p) val=$&half rise=1 td=$&t_enter1
meas tran ret_to_gate_a1_off trig v(ret) val=$&half rise=1 targ v(gate_a1) val=$&half rise=1 td=$&t_enter1
meas tran ret_to_gate_a2_off trig v(ret) val=$&half rise=1 targ v(gate_a2) val=$&half rise=1 td=$&t_enter1

* wake-up, from the last RET fall
meas tran wake_to_gate_p trig v(ret) val=$&half fall=3 targ v(gate_p) val=$&half fall=1 td=$&t_wake3
meas tran wake_to_gate_a1 trig v(ret) val=$&half fall=3 targ v(gate_a1) val=$&half fall=1 td=$&t_wake3
meas tran wake_to_gate_a2 trig v(ret) val=$&half fall=3 targ v(gate_a2) val=$&half fall=1 td=$&t_wake3
meas tran wake_to_sample trig v(ret) val=$&half fall=3 targ v(sample) val=$&half rise=1 td=$&t_wake3
meas tran wake_to_sample_end trig v(ret) val=$&half fall=3 targ v(sample) val=$&half fall=1 td=$&t_wake3
meas tran wake_to_iso trig v(ret) val=$&half fall=3 targ v(iso) val=$&half fall=1 td=$&t_wake3
meas tran sample_at find v(time) when v(sample)=$&half rise=1 td=$&t_wake3
meas tran vdda_at_sample find v(vdda) at=sample_at

* the second entry waits for the first wake-up's SAMPLE
meas tran sample_end_first find v(time) when v(sample)=$&half fall=1 td=$&t_wake1
meas tran preset_second find v(time) when v(preset)=$&half rise=1 td=$&t_wake1

* RETOK after the lossy retention and after RETCLR with a clean one
meas tran retok_loss find v(retok) at=$&t_check_loss
meas tran retok_clear find v(retok) at=$&t_check_clear

if ret_to_iso = 0 or ret_to_iso_n = 0 or ret_to_preset_end = 0 or ret_to_gate_p_off = 0
  echo "monitor bench: an entry edge was not found"
  quit 1
end
if ret_to_gate_a1_off = 0 or ret_to_gate_a2_off = 0 or wake_to_gate_p = 0 or wake_to_gate_a1 = 0
  echo "monitor bench: a header edge was not found"
  quit 1
end
if wake_to_gate_a2 = 0 or wake_to_sample = 0 or wake_to_sample_end = 0 or wake_to_iso = 0
  echo "monitor bench: a wake-up edge was not found"
  quit 1
end
if sample_end_first = 0 or preset_second = 0
  echo "monitor bench: the second entry was not found"
  quit 1
end

* sequence times in ns
let ret_to_iso_ns = ret_to_iso*ns
let ret_to_iso_n_ns = ret_to_iso_n*ns
let ret_to_preset_end_ns = ret_to_preset_end*ns
let ret_to_headers_off_ns = ret_to_gate_p_off*ns
if ret_to_gate_a1_off gt ret_to_gate_p_off
  let ret_to_headers_off_ns = ret_to_gate_a1_off*ns
end
if ret_to_gate_a2_off*ns gt ret_to_headers_off_ns
  let ret_to_headers_off_ns = ret_to_gate_a2_off*ns
end
let wake_to_gate_p_ns = wake_to_gate_p*ns
let wake_to_gate_a1_ns = wake_to_gate_a1*ns
let wake_to_gate_a2_ns = wake_to_gate_a2*ns
let wake_to_sample_ns = wake_to_sample*ns
let wake_to_sample_end_ns = wake_to_sample_end*ns
let wake_to_iso_ns = wake_to_iso*ns
let sample_after_gate_a2_ns = (wake_to_sample - wake_to_gate_a2)*ns
let vdda_at_sample_pct = 100*vdda_at_sample/vsup
let preset_after_sample_ns = (preset_second - sample_end_first)*ns
print ret_to_iso_ns ret_to_iso_n_ns ret_to_preset_end_ns ret_to_headers_off_ns
print wake_to_gate_p_ns wake_to_gate_a1_ns wake_to_gate_a2_ns wake_to_sample_ns wake_to_sample_end_ns wake_to_iso_ns
print sample_after_gate_a2_ns vdda_at_sample_pct preset_after_sample_ns

* RETOK as a logic level
let retok_after_loss = 0
if retok_loss gt half
  let retok_after_loss = 1
end
let retok_after_clear = 0
if retok_clear gt half
  let retok_after_clear = 1
end
print retok_after_loss retok_after_clear
.endc
.end
