* weyrbl sense amplifier and output latch

.subckt weyrbl_sense INP INN SAEG Q VDD VSS

* tail, kept at 2 um because it is the only path from VDD to VSS in hold
xtail TAIL SAEG VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u

* input pair, 1.2 um2 each for an offset sigma near 6 mV from the kit's Pelgrom terms
xinp MIDP INP TAIL VSS sg13_lv_nmos w=2.4u l=0.5u ng=1 ad=8.16e-13 as=8.16e-13 pd=5.48u ps=5.48u
xinn MIDN INN TAIL VSS sg13_lv_nmos w=2.4u l=0.5u ng=1 ad=8.16e-13 as=8.16e-13 pd=5.48u ps=5.48u

* cross-coupled pair, SETB falls when INP is above INN
xlatch_np SETB RESETB MIDP VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
xlatch_nn RESETB SETB MIDN VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
xlatch_pp SETB RESETB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
xlatch_pn RESETB SETB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u

* precharge while SAEG is low
xpre_sp SETB SAEG VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u
xpre_sn RESETB SAEG VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u
xpre_mp MIDP SAEG VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xpre_mn MIDN SAEG VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u

* NAND set-reset latch, holds while SETB and RESETB are both high
xset_p1 QI SETB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u
xset_p2 QI QBI VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u
xset_n1 QI SETB SET_STACK VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.1e-13 pd=1.68u ps=0.94u
xset_n2 SET_STACK QBI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.1e-13 as=1.7e-13 pd=0.94u ps=1.68u
xreset_p1 QBI RESETB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u
xreset_p2 QBI QI VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u
xreset_n1 QBI RESETB RESET_STACK VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.1e-13 pd=1.68u ps=0.94u
xreset_n2 RESET_STACK QI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.1e-13 as=1.7e-13 pd=0.94u ps=1.68u

* output driver, about 8 fF of gate and wire on Q
xout_p Q QBI VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
xout_n Q QBI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u

.ends weyrbl_sense
