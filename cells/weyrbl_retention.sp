* weyrbl retention sequencer

.subckt weyrbl_retention RET ISO ISO_N GATE_P GATE_A1 GATE_A2 PRESET SAMPLE VDD VSS

* Every PMOS is at least 0.3 um long. The NMOS stay at 0.13 um, because a longer sg13_lv NMOS
* leaks more: 0.84 against 0.17 nA per um at 0.3 and 0.13 um (ff, 1.32 V, 25 C).

* RET latch, open while no sequence runs
xpass_n RET ENABLE X VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xpass_p RET ENABLE_N X VDD sg13_lv_pmos w=0.30u l=0.30u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xlatch X XB VDD VSS weyrbl_inv wn=0.30u wp=0.60u lengthn=0.13u lengthp=0.30u
xkeep_p1 KEEP_UP XB VDD VDD sg13_lv_pmos w=0.15u l=0.30u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xkeep_p2 X ENABLE KEEP_UP VDD sg13_lv_pmos w=0.15u l=0.30u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xkeep_n2 X ENABLE_N KEEP_DOWN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xkeep_n1 KEEP_DOWN XB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xstate XB S VDD VSS weyrbl_inv wn=0.60u wp=1.20u lengthn=0.13u lengthp=0.30u
xstate_n S SN VDD VSS weyrbl_inv wn=0.30u wp=0.60u lengthn=0.13u lengthp=0.30u
xfast X XF VDD VSS weyrbl_inv wn=0.80u wp=1.00u lengthn=0.13u lengthp=0.30u

* delay line
* Only the PMOS are long, so each pair of stages delays both edges by one slow rise and the taps
* move alike for RET rising and falling.
xline1 S LINE1 VDD VSS weyrbl_inv wn=0.15u wp=0.30u lengthn=0.13u lengthp=1.8u
xline2 LINE1 PRESET_END VDD VSS weyrbl_inv wn=0.15u wp=0.30u lengthn=0.13u lengthp=1.8u
xline3 PRESET_END LINE3 VDD VSS weyrbl_inv wn=0.15u wp=0.30u lengthn=0.13u lengthp=1.0u
xline4 LINE3 HEADERS VDD VSS weyrbl_inv wn=0.15u wp=0.30u lengthn=0.13u lengthp=1.0u
xline5 HEADERS LINE5 VDD VSS weyrbl_inv wn=0.15u wp=0.30u lengthn=0.13u lengthp=4.8u
xline6 LINE5 MAIN VDD VSS weyrbl_inv wn=0.15u wp=0.30u lengthn=0.13u lengthp=4.8u

* RC stages from GATE_A2 to SAMPLE
* The gap is 34.7 ns at slow and 17.7 ns at fast, so the headers must bring VDDA within 5% of
* VDD in 17 ns after GATE_A2 falls.
xdrive1 MAIN RC_IN1 VDD VSS weyrbl_inv wn=0.60u wp=1.50u lengthn=0.13u lengthp=0.30u
xres1 RC_IN1 RC1 VSS rppd w=0.5u l=154u
xcap1 RC1 VSS cap_cmim w=12.2u l=12.2u
xsense1 RC1 RC_OUT1 VDD VSS weyrbl_inv wn=0.15u wp=0.30u lengthn=0.13u lengthp=0.30u
xdrive2 RC_OUT1 RC_IN2 VDD VSS weyrbl_inv wn=0.60u wp=1.50u lengthn=0.13u lengthp=0.30u
xres2 RC_IN2 RC2 VSS rppd w=0.5u l=154u
xcap2 RC2 VSS cap_cmim w=12.2u l=12.2u
xsense2 RC2 SAMPLE_START VDD VSS weyrbl_inv wn=0.15u wp=0.30u lengthn=0.13u lengthp=0.30u

* sample width and the last tap
xline7 SAMPLE_START LINE7 VDD VSS weyrbl_inv wn=0.15u wp=0.30u lengthn=0.13u lengthp=1.8u
xline8 LINE7 SAMPLE_END VDD VSS weyrbl_inv wn=0.15u wp=0.30u lengthn=0.13u lengthp=1.8u
xline9 SAMPLE_END LINE9 VDD VSS weyrbl_inv wn=0.15u wp=0.30u lengthn=0.13u lengthp=1.8u
xline10 LINE9 DONE VDD VSS weyrbl_inv wn=0.15u wp=0.30u lengthn=0.13u lengthp=1.8u
xsample_end SAMPLE_END SAMPLE_END_N VDD VSS weyrbl_inv wn=0.15u wp=0.30u lengthn=0.13u lengthp=0.30u
xdone DONE DONE_N VDD VSS weyrbl_inv wn=0.30u wp=0.60u lengthn=0.13u lengthp=0.30u

* latch enable, S equal to the last tap
xen_n1 ENABLE S ENABLE_STACK1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xen_n2 ENABLE_STACK1 DONE_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xen_n3 ENABLE SN ENABLE_STACK2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xen_n4 ENABLE_STACK2 DONE VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xen_p1 ENABLE_PULL S VDD VDD sg13_lv_pmos w=0.60u l=0.30u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u
xen_p2 ENABLE_PULL DONE_N VDD VDD sg13_lv_pmos w=0.60u l=0.30u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u
xen_p3 ENABLE SN ENABLE_PULL VDD sg13_lv_pmos w=0.60u l=0.30u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u
xen_p4 ENABLE DONE ENABLE_PULL VDD sg13_lv_pmos w=0.60u l=0.30u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u
xenable ENABLE ENABLE_N VDD VSS weyrbl_inv wn=0.30u wp=0.60u lengthn=0.13u lengthp=0.30u

* ISO, only its S input is fast
* 5 um PMOS for ISO 0.94 ns after RET at slow into 150 fF
xiso_p1 ISO XF VDD VDD sg13_lv_pmos w=5.0u l=0.30u ng=1 ad=1.7e-12 as=1.7e-12 pd=10.68u ps=10.68u
xiso_p2 ISO DONE_N VDD VDD sg13_lv_pmos w=0.30u l=0.30u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xiso_n1 ISO XF ISO_STACK VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u
xiso_n2 ISO_STACK DONE_N VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u

* ISO_N
xison_n1 ISO_N X VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
xison_n2 ISO_N DONE VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xison_p1 ISO_N_STACK DONE VDD VDD sg13_lv_pmos w=1.0u l=0.30u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
xison_p2 ISO_N X ISO_N_STACK VDD sg13_lv_pmos w=1.0u l=0.30u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u

* PRESET while S is high and the first taps have not
xpre_p1 PRESET_STACK SN VDD VDD sg13_lv_pmos w=0.60u l=0.30u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u
xpre_p2 PRESET_EARLY PRESET_END PRESET_STACK VDD sg13_lv_pmos w=0.60u l=0.30u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u
xpre_n1 PRESET_EARLY SN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xpre_n2 PRESET_EARLY PRESET_END VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xpre1 PRESET_EARLY PRESET_DELAY VDD VSS weyrbl_inv wn=0.15u wp=0.30u lengthn=0.13u lengthp=0.30u
xpre2 PRESET_DELAY PRESET VDD VSS weyrbl_inv wn=0.30u wp=0.60u lengthn=0.13u lengthp=0.30u

* periphery header, off while S and HEADERS are high
* Header drivers sized for gate loads of 300 fF on GATE_P and GATE_A2 and 30 fF on GATE_A1
xgp_n1 GATE_P_N S GATE_P_STACK VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
xgp_n2 GATE_P_STACK HEADERS VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
xgp_p1 GATE_P_N S VDD VDD sg13_lv_pmos w=0.80u l=0.30u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
xgp_p2 GATE_P_N HEADERS VDD VDD sg13_lv_pmos w=0.80u l=0.30u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u
xgp GATE_P_N GATE_P VDD VSS weyrbl_inv wn=1.00u wp=2.50u lengthn=0.13u lengthp=0.30u

* small array header
xga1 HEADERS GATE_A1_N VDD VSS weyrbl_inv wn=0.15u wp=0.30u lengthn=0.13u lengthp=0.30u
xga1_out GATE_A1_N GATE_A1 VDD VSS weyrbl_inv wn=0.15u wp=0.30u lengthn=0.13u lengthp=0.30u

* main array header, off from HEADERS rising to MAIN falling
xga2_p1 GATE_A2_STACK HEADERS VDD VDD sg13_lv_pmos w=0.60u l=0.30u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u
xga2_p2 GATE_A2_N MAIN GATE_A2_STACK VDD sg13_lv_pmos w=0.60u l=0.30u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u
xga2_n1 GATE_A2_N HEADERS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xga2_n2 GATE_A2_N MAIN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xga2 GATE_A2_N GATE_A2 VDD VSS weyrbl_inv wn=0.50u wp=2.50u lengthn=0.13u lengthp=0.30u

* SAMPLE after S and SAMPLE_START have fallen, until SAMPLE_END falls
xsmp_p1 SAMPLE_STACK1 S VDD VDD sg13_lv_pmos w=0.90u l=0.30u ng=1 ad=3.06e-13 as=3.06e-13 pd=2.48u ps=2.48u
xsmp_p2 SAMPLE_STACK2 SAMPLE_START SAMPLE_STACK1 VDD sg13_lv_pmos w=0.90u l=0.30u ng=1 ad=3.06e-13 as=3.06e-13 pd=2.48u ps=2.48u
xsmp_p3 SAMPLE_EARLY SAMPLE_END_N SAMPLE_STACK2 VDD sg13_lv_pmos w=0.90u l=0.30u ng=1 ad=3.06e-13 as=3.06e-13 pd=2.48u ps=2.48u
xsmp_n1 SAMPLE_EARLY S VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xsmp_n2 SAMPLE_EARLY SAMPLE_START VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xsmp_n3 SAMPLE_EARLY SAMPLE_END_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xsmp1 SAMPLE_EARLY SAMPLE_DELAY VDD VSS weyrbl_inv wn=0.15u wp=0.30u lengthn=0.13u lengthp=0.30u
xsmp2 SAMPLE_DELAY SAMPLE VDD VSS weyrbl_inv wn=0.30u wp=0.60u lengthn=0.13u lengthp=0.30u

.ends weyrbl_retention
