* weyrbl supply monitor

.subckt weyrbl_monitor PRESET SAMPLE RETCLR RETOK VDDA VDD VSS

* canaries
* Each is the bitcell's pair with its pass gates onto VSS, skewed to lose HOLD = 1 first: the
* pull-up of HOLD is 4 um long with its n-well on VDD, so its threshold rises as VDDA falls below
* VDD, and an off NMOS leaks from HOLD. Trip from 10 mV steps: 0.27 V tt, 0.26 V ss, 0.31 V ff,
* 0.18 V sf, 0.32 V fs. A longer pull-up raises the trip, but its channel charge drags HOLD down
* when the headers restore VDDA, and such a canary flipped during a clean wake-up at tt.

* canary 0
xhold_up0 HOLD0 FAIL0 VDDA VDD sg13_lv_pmos w=0.15u l=4u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xhold_down0 HOLD0 FAIL0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xfail_up0 FAIL0 HOLD0 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xfail_down0 FAIL0 HOLD0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xhold_pass0 VSS VSS HOLD0 VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=6.8e-14 as=6.8e-14 pd=1.08u ps=1.08u
xfail_pass0 VSS VSS FAIL0 VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=6.8e-14 as=6.8e-14 pd=1.08u ps=1.08u
xleak0 HOLD0 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xwrite_hold0 VDDA PRESET HOLD0 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
xwrite_fail0 FAIL0 PRESET VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u

* canary 1
xhold_up1 HOLD1 FAIL1 VDDA VDD sg13_lv_pmos w=0.15u l=4u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xhold_down1 HOLD1 FAIL1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xfail_up1 FAIL1 HOLD1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xfail_down1 FAIL1 HOLD1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xhold_pass1 VSS VSS HOLD1 VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=6.8e-14 as=6.8e-14 pd=1.08u ps=1.08u
xfail_pass1 VSS VSS FAIL1 VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=6.8e-14 as=6.8e-14 pd=1.08u ps=1.08u
xleak1 HOLD1 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xwrite_hold1 VDDA PRESET HOLD1 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
xwrite_fail1 FAIL1 PRESET VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u

* canary 2
xhold_up2 HOLD2 FAIL2 VDDA VDD sg13_lv_pmos w=0.15u l=4u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xhold_down2 HOLD2 FAIL2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xfail_up2 FAIL2 HOLD2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xfail_down2 FAIL2 HOLD2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xhold_pass2 VSS VSS HOLD2 VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=6.8e-14 as=6.8e-14 pd=1.08u ps=1.08u
xfail_pass2 VSS VSS FAIL2 VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=6.8e-14 as=6.8e-14 pd=1.08u ps=1.08u
xleak2 HOLD2 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xwrite_hold2 VDDA PRESET HOLD2 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
xwrite_fail2 FAIL2 PRESET VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u

* canary 3
xhold_up3 HOLD3 FAIL3 VDDA VDD sg13_lv_pmos w=0.15u l=4u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xhold_down3 HOLD3 FAIL3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xfail_up3 FAIL3 HOLD3 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xfail_down3 FAIL3 HOLD3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xhold_pass3 VSS VSS HOLD3 VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=6.8e-14 as=6.8e-14 pd=1.08u ps=1.08u
xfail_pass3 VSS VSS FAIL3 VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=6.8e-14 as=6.8e-14 pd=1.08u ps=1.08u
xleak3 HOLD3 VSS VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xwrite_hold3 VDDA PRESET HOLD3 VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
xwrite_fail3 FAIL3 PRESET VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u

* RETOK latch, set by RETCLR
* OK carries 24 fF so that CLEAR, discharged between samples, can't pull it over when SAMPLE opens
xok_up OK OK_N VDD VDD sg13_lv_pmos w=0.30u l=0.30u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xok_hold OK VSS cap_cmim w=4u l=4u
xok_down OK OK_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xokn_up OK_N OK VDD VDD sg13_lv_pmos w=0.15u l=1.0u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xokn_down OK_N OK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xset OK_N RETCLR VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u

* clear through SAMPLE and any failed canary
xclear OK SAMPLE CLEAR VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u
xread0 CLEAR FAIL0 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
xread1 CLEAR FAIL1 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
xread2 CLEAR FAIL2 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
xread3 CLEAR FAIL3 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u

* output
xout OK_N RETOK VDD VSS weyrbl_inv wn=0.30u wp=0.60u lengthn=0.13u lengthp=0.30u

.ends weyrbl_monitor
