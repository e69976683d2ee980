* weyrbl sense amplifier and output latch

.subckt weyrbl_sense INP INN SAEG QB VDD VSS

* tail, long and narrow to hold the pair near 40 uA each, where its gm/ID is about 12 per volt
xtail TAIL SAEG VSS VSS sg13_lv_nmos w=0.5u l=0.6u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u

* input pair, 2 um2 each for a Vth mismatch near 4 mV between the two
xinp MIDP INP TAIL VSS sg13_lv_nmos w=5.0u l=0.4u ng=1 ad=1.7e-12 as=1.7e-12 pd=10.68u ps=10.68u
xinn MIDN INN TAIL VSS sg13_lv_nmos w=5.0u l=0.4u ng=1 ad=1.7e-12 as=1.7e-12 pd=10.68u ps=10.68u

* cross-coupled pair, SETB falls when INP is above INN
* The NMOS take 1 um2 each because their mismatch still reaches the input at about half its size.
* The PMOS decide late and are kept short for a fast regeneration.
xlatch_np SETB RESETB MIDP VSS sg13_lv_nmos w=2.5u l=0.4u ng=1 ad=8.5e-13 as=8.5e-13 pd=5.68u ps=5.68u
xlatch_nn RESETB SETB MIDN VSS sg13_lv_nmos w=2.5u l=0.4u ng=1 ad=8.5e-13 as=8.5e-13 pd=5.68u ps=5.68u
xlatch_pp SETB RESETB VDD VDD sg13_lv_pmos w=1.0u l=0.2u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
xlatch_pn RESETB SETB VDD VDD sg13_lv_pmos w=1.0u l=0.2u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u

* precharge while SAEG is low, small to keep SETB and the MID nodes light
xpre_sp SETB SAEG VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u
xpre_sn RESETB SAEG VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u
xpre_mp MIDP SAEG VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xpre_mn MIDN SAEG VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u

* NAND set-reset latch, holds while SETB and RESETB are both high
* SETB and RESETB drive the bottom device of each stack, so their load does not depend on the stored bit.
* With them on top, the previous read moved the offset by about 15 mV.
* The 1 um pull-ups flip QI and QB early on the slow tail of SETB and RESETB.
xset_p1 QI SETB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
xset_p2 QI QB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u
xset_n1 QI QB SET_STACK VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.1e-13 pd=1.68u ps=0.94u
xset_n2 SET_STACK SETB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.1e-13 as=1.7e-13 pd=0.94u ps=1.68u
xreset_p1 QB RESETB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
xreset_p2 QB QI VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u
xreset_n1 QB QI RESET_STACK VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.1e-13 pd=1.68u ps=0.94u
xreset_n2 RESET_STACK RESETB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.1e-13 as=1.7e-13 pd=0.94u ps=1.68u

.ends weyrbl_sense
