* weyrbl row decoder

.subckt weyrbl_decoder AQ0 AQ1 AQ2 AQ3 RDEN WREN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 ISO ISO_N VDDP VDDA VSS

* address complements
xaddress_n0 AQ0 AN0 VDDP VSS weyrbl_inv wn=0.3u wp=0.6u
xaddress_n1 AQ1 AN1 VDDP VSS weyrbl_inv wn=0.3u wp=0.6u
xaddress_n2 AQ2 AN2 VDDP VSS weyrbl_inv wn=0.3u wp=0.6u
xaddress_n3 AQ3 AN3 VDDP VSS weyrbl_inv wn=0.3u wp=0.6u

* predecoders, each output drives eight row gates
xpre_low0_n AN0 AN1 PRE_LOWN0 VDDP VSS weyrbl_nand2 wn=0.6u wp=0.5u
xpre_low0 PRE_LOWN0 PRE_LOW0 VDDP VSS weyrbl_inv wn=0.6u wp=1.2u
xpre_low1_n AQ0 AN1 PRE_LOWN1 VDDP VSS weyrbl_nand2 wn=0.6u wp=0.5u
xpre_low1 PRE_LOWN1 PRE_LOW1 VDDP VSS weyrbl_inv wn=0.6u wp=1.2u
xpre_low2_n AN0 AQ1 PRE_LOWN2 VDDP VSS weyrbl_nand2 wn=0.6u wp=0.5u
xpre_low2 PRE_LOWN2 PRE_LOW2 VDDP VSS weyrbl_inv wn=0.6u wp=1.2u
xpre_low3_n AQ0 AQ1 PRE_LOWN3 VDDP VSS weyrbl_nand2 wn=0.6u wp=0.5u
xpre_low3 PRE_LOWN3 PRE_LOW3 VDDP VSS weyrbl_inv wn=0.6u wp=1.2u
xpre_high0_n AN2 AN3 PRE_HIGHN0 VDDP VSS weyrbl_nand2 wn=0.6u wp=0.5u
xpre_high0 PRE_HIGHN0 PRE_HIGH0 VDDP VSS weyrbl_inv wn=0.6u wp=1.2u
xpre_high1_n AQ2 AN3 PRE_HIGHN1 VDDP VSS weyrbl_nand2 wn=0.6u wp=0.5u
xpre_high1 PRE_HIGHN1 PRE_HIGH1 VDDP VSS weyrbl_inv wn=0.6u wp=1.2u
xpre_high2_n AN2 AQ3 PRE_HIGHN2 VDDP VSS weyrbl_nand2 wn=0.6u wp=0.5u
xpre_high2 PRE_HIGHN2 PRE_HIGH2 VDDP VSS weyrbl_inv wn=0.6u wp=1.2u
xpre_high3_n AQ2 AQ3 PRE_HIGHN3 VDDP VSS weyrbl_nand2 wn=0.6u wp=0.5u
xpre_high3 PRE_HIGHN3 PRE_HIGH3 VDDP VSS weyrbl_inv wn=0.6u wp=1.2u

* row drivers, alike in every row
* The 0.9 um NAND3 stack pulls down about as fast as a 0.3 um inverter.
* WL inverters of 0.6/1.2 um drive sixteen cell gates and the row line.
* RWL inverters of 2/4 um drive about 80 fF of extracted row line, which couples to RWLB falling
* beside it. With 0.6/1.2 um RWL reached VDD/2 only 1 ns before SAEG at slow, and the sense window
* of a read of 0 fell to 95 mV.
* The 8 um RWLB sink was sized for 50 mV of bounce under sixteen read currents. A word read of 0
* lifts it by 60 mV at typical, 47 mV at slow and 91 mV at fast in the margin model's word sweep,
* which the sense window carries. Its 1 um PMOS only restores RWLB between reads. Its gate stage of 0.3/0.9 um saves 16 fJ a read
* at typical against 0.6/1.8 um. At slow the sink turns on 24 ps later and RWL rises 27 ps
* earlier, because READN carries less gate (control and decoder alone, lumped row loads).
* The RWLB stage sits on VDDA and its NMOS on the shared footer, so RWLB stays at VDDA in
* retention and the read ports leak nothing into it.
* The ISO clamps on WL, RWL and the RWLB stage's input are minimum size, since they hold only
* leakage, and each draws 6 pA of gate current from ISO at fast and 25 C. They pull to VSS only: a
* clamp holding a VDDP net high would forward-bias its PMOS drains into the unpowered VDDP well.

* row 0
xwrite0_n PRE_LOW0 PRE_HIGH0 WREN WRITEN0 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite0 WRITEN0 WL0 VDDP VSS weyrbl_inv wn=0.6u wp=1.2u
xread0_n PRE_LOW0 PRE_HIGH0 RDEN READN0 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread0 READN0 RWL0 VDDP VSS weyrbl_inv wn=2.0u wp=4.0u
xsink0_g READN0 SINK0 VDDP VSS weyrbl_inv wn=0.3u wp=0.9u
xsink0_n RWLB0 SINK0 FOOT VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72e-12 as=2.72e-12 pd=16.68u ps=16.68u
xsink0_p RWLB0 SINK0 VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
xwrite0_hold WL0 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xread0_hold RWL0 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xsink0_hold SINK0 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u

* row 1
xwrite1_n PRE_LOW1 PRE_HIGH0 WREN WRITEN1 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite1 WRITEN1 WL1 VDDP VSS weyrbl_inv wn=0.6u wp=1.2u
xread1_n PRE_LOW1 PRE_HIGH0 RDEN READN1 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread1 READN1 RWL1 VDDP VSS weyrbl_inv wn=2.0u wp=4.0u
xsink1_g READN1 SINK1 VDDP VSS weyrbl_inv wn=0.3u wp=0.9u
xsink1_n RWLB1 SINK1 FOOT VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72e-12 as=2.72e-12 pd=16.68u ps=16.68u
xsink1_p RWLB1 SINK1 VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
xwrite1_hold WL1 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xread1_hold RWL1 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xsink1_hold SINK1 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u

* row 2
xwrite2_n PRE_LOW2 PRE_HIGH0 WREN WRITEN2 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite2 WRITEN2 WL2 VDDP VSS weyrbl_inv wn=0.6u wp=1.2u
xread2_n PRE_LOW2 PRE_HIGH0 RDEN READN2 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread2 READN2 RWL2 VDDP VSS weyrbl_inv wn=2.0u wp=4.0u
xsink2_g READN2 SINK2 VDDP VSS weyrbl_inv wn=0.3u wp=0.9u
xsink2_n RWLB2 SINK2 FOOT VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72e-12 as=2.72e-12 pd=16.68u ps=16.68u
xsink2_p RWLB2 SINK2 VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
xwrite2_hold WL2 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xread2_hold RWL2 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xsink2_hold SINK2 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u

* row 3
xwrite3_n PRE_LOW3 PRE_HIGH0 WREN WRITEN3 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite3 WRITEN3 WL3 VDDP VSS weyrbl_inv wn=0.6u wp=1.2u
xread3_n PRE_LOW3 PRE_HIGH0 RDEN READN3 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread3 READN3 RWL3 VDDP VSS weyrbl_inv wn=2.0u wp=4.0u
xsink3_g READN3 SINK3 VDDP VSS weyrbl_inv wn=0.3u wp=0.9u
xsink3_n RWLB3 SINK3 FOOT VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72e-12 as=2.72e-12 pd=16.68u ps=16.68u
xsink3_p RWLB3 SINK3 VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
xwrite3_hold WL3 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xread3_hold RWL3 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xsink3_hold SINK3 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u

* row 4
xwrite4_n PRE_LOW0 PRE_HIGH1 WREN WRITEN4 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite4 WRITEN4 WL4 VDDP VSS weyrbl_inv wn=0.6u wp=1.2u
xread4_n PRE_LOW0 PRE_HIGH1 RDEN READN4 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread4 READN4 RWL4 VDDP VSS weyrbl_inv wn=2.0u wp=4.0u
xsink4_g READN4 SINK4 VDDP VSS weyrbl_inv wn=0.3u wp=0.9u
xsink4_n RWLB4 SINK4 FOOT VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72e-12 as=2.72e-12 pd=16.68u ps=16.68u
xsink4_p RWLB4 SINK4 VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
xwrite4_hold WL4 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xread4_hold RWL4 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xsink4_hold SINK4 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u

* row 5
xwrite5_n PRE_LOW1 PRE_HIGH1 WREN WRITEN5 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite5 WRITEN5 WL5 VDDP VSS weyrbl_inv wn=0.6u wp=1.2u
xread5_n PRE_LOW1 PRE_HIGH1 RDEN READN5 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread5 READN5 RWL5 VDDP VSS weyrbl_inv wn=2.0u wp=4.0u
xsink5_g READN5 SINK5 VDDP VSS weyrbl_inv wn=0.3u wp=0.9u
xsink5_n RWLB5 SINK5 FOOT VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72e-12 as=2.72e-12 pd=16.68u ps=16.68u
xsink5_p RWLB5 SINK5 VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
xwrite5_hold WL5 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xread5_hold RWL5 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xsink5_hold SINK5 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u

* row 6
xwrite6_n PRE_LOW2 PRE_HIGH1 WREN WRITEN6 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite6 WRITEN6 WL6 VDDP VSS weyrbl_inv wn=0.6u wp=1.2u
xread6_n PRE_LOW2 PRE_HIGH1 RDEN READN6 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread6 READN6 RWL6 VDDP VSS weyrbl_inv wn=2.0u wp=4.0u
xsink6_g READN6 SINK6 VDDP VSS weyrbl_inv wn=0.3u wp=0.9u
xsink6_n RWLB6 SINK6 FOOT VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72e-12 as=2.72e-12 pd=16.68u ps=16.68u
xsink6_p RWLB6 SINK6 VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
xwrite6_hold WL6 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xread6_hold RWL6 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xsink6_hold SINK6 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u

* row 7
xwrite7_n PRE_LOW3 PRE_HIGH1 WREN WRITEN7 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite7 WRITEN7 WL7 VDDP VSS weyrbl_inv wn=0.6u wp=1.2u
xread7_n PRE_LOW3 PRE_HIGH1 RDEN READN7 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread7 READN7 RWL7 VDDP VSS weyrbl_inv wn=2.0u wp=4.0u
xsink7_g READN7 SINK7 VDDP VSS weyrbl_inv wn=0.3u wp=0.9u
xsink7_n RWLB7 SINK7 FOOT VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72e-12 as=2.72e-12 pd=16.68u ps=16.68u
xsink7_p RWLB7 SINK7 VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
xwrite7_hold WL7 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xread7_hold RWL7 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xsink7_hold SINK7 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u

* row 8
xwrite8_n PRE_LOW0 PRE_HIGH2 WREN WRITEN8 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite8 WRITEN8 WL8 VDDP VSS weyrbl_inv wn=0.6u wp=1.2u
xread8_n PRE_LOW0 PRE_HIGH2 RDEN READN8 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread8 READN8 RWL8 VDDP VSS weyrbl_inv wn=2.0u wp=4.0u
xsink8_g READN8 SINK8 VDDP VSS weyrbl_inv wn=0.3u wp=0.9u
xsink8_n RWLB8 SINK8 FOOT VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72e-12 as=2.72e-12 pd=16.68u ps=16.68u
xsink8_p RWLB8 SINK8 VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
xwrite8_hold WL8 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xread8_hold RWL8 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xsink8_hold SINK8 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u

* row 9
xwrite9_n PRE_LOW1 PRE_HIGH2 WREN WRITEN9 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite9 WRITEN9 WL9 VDDP VSS weyrbl_inv wn=0.6u wp=1.2u
xread9_n PRE_LOW1 PRE_HIGH2 RDEN READN9 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread9 READN9 RWL9 VDDP VSS weyrbl_inv wn=2.0u wp=4.0u
xsink9_g READN9 SINK9 VDDP VSS weyrbl_inv wn=0.3u wp=0.9u
xsink9_n RWLB9 SINK9 FOOT VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72e-12 as=2.72e-12 pd=16.68u ps=16.68u
xsink9_p RWLB9 SINK9 VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
xwrite9_hold WL9 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xread9_hold RWL9 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xsink9_hold SINK9 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u

* row 10
xwrite10_n PRE_LOW2 PRE_HIGH2 WREN WRITEN10 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite10 WRITEN10 WL10 VDDP VSS weyrbl_inv wn=0.6u wp=1.2u
xread10_n PRE_LOW2 PRE_HIGH2 RDEN READN10 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread10 READN10 RWL10 VDDP VSS weyrbl_inv wn=2.0u wp=4.0u
xsink10_g READN10 SINK10 VDDP VSS weyrbl_inv wn=0.3u wp=0.9u
xsink10_n RWLB10 SINK10 FOOT VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72e-12 as=2.72e-12 pd=16.68u ps=16.68u
xsink10_p RWLB10 SINK10 VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
xwrite10_hold WL10 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xread10_hold RWL10 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xsink10_hold SINK10 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u

* row 11
xwrite11_n PRE_LOW3 PRE_HIGH2 WREN WRITEN11 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite11 WRITEN11 WL11 VDDP VSS weyrbl_inv wn=0.6u wp=1.2u
xread11_n PRE_LOW3 PRE_HIGH2 RDEN READN11 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread11 READN11 RWL11 VDDP VSS weyrbl_inv wn=2.0u wp=4.0u
xsink11_g READN11 SINK11 VDDP VSS weyrbl_inv wn=0.3u wp=0.9u
xsink11_n RWLB11 SINK11 FOOT VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72e-12 as=2.72e-12 pd=16.68u ps=16.68u
xsink11_p RWLB11 SINK11 VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
xwrite11_hold WL11 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xread11_hold RWL11 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xsink11_hold SINK11 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u

* row 12
xwrite12_n PRE_LOW0 PRE_HIGH3 WREN WRITEN12 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite12 WRITEN12 WL12 VDDP VSS weyrbl_inv wn=0.6u wp=1.2u
xread12_n PRE_LOW0 PRE_HIGH3 RDEN READN12 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread12 READN12 RWL12 VDDP VSS weyrbl_inv wn=2.0u wp=4.0u
xsink12_g READN12 SINK12 VDDP VSS weyrbl_inv wn=0.3u wp=0.9u
xsink12_n RWLB12 SINK12 FOOT VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72e-12 as=2.72e-12 pd=16.68u ps=16.68u
xsink12_p RWLB12 SINK12 VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
xwrite12_hold WL12 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xread12_hold RWL12 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xsink12_hold SINK12 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u

* row 13
xwrite13_n PRE_LOW1 PRE_HIGH3 WREN WRITEN13 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite13 WRITEN13 WL13 VDDP VSS weyrbl_inv wn=0.6u wp=1.2u
xread13_n PRE_LOW1 PRE_HIGH3 RDEN READN13 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread13 READN13 RWL13 VDDP VSS weyrbl_inv wn=2.0u wp=4.0u
xsink13_g READN13 SINK13 VDDP VSS weyrbl_inv wn=0.3u wp=0.9u
xsink13_n RWLB13 SINK13 FOOT VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72e-12 as=2.72e-12 pd=16.68u ps=16.68u
xsink13_p RWLB13 SINK13 VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
xwrite13_hold WL13 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xread13_hold RWL13 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xsink13_hold SINK13 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u

* row 14
xwrite14_n PRE_LOW2 PRE_HIGH3 WREN WRITEN14 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite14 WRITEN14 WL14 VDDP VSS weyrbl_inv wn=0.6u wp=1.2u
xread14_n PRE_LOW2 PRE_HIGH3 RDEN READN14 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread14 READN14 RWL14 VDDP VSS weyrbl_inv wn=2.0u wp=4.0u
xsink14_g READN14 SINK14 VDDP VSS weyrbl_inv wn=0.3u wp=0.9u
xsink14_n RWLB14 SINK14 FOOT VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72e-12 as=2.72e-12 pd=16.68u ps=16.68u
xsink14_p RWLB14 SINK14 VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
xwrite14_hold WL14 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xread14_hold RWL14 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xsink14_hold SINK14 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u

* row 15
xwrite15_n PRE_LOW3 PRE_HIGH3 WREN WRITEN15 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite15 WRITEN15 WL15 VDDP VSS weyrbl_inv wn=0.6u wp=1.2u
xread15_n PRE_LOW3 PRE_HIGH3 RDEN READN15 VDDP VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread15 READN15 RWL15 VDDP VSS weyrbl_inv wn=2.0u wp=4.0u
xsink15_g READN15 SINK15 VDDP VSS weyrbl_inv wn=0.3u wp=0.9u
xsink15_n RWLB15 SINK15 FOOT VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72e-12 as=2.72e-12 pd=16.68u ps=16.68u
xsink15_p RWLB15 SINK15 VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
xwrite15_hold WL15 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xread15_hold RWL15 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xsink15_hold SINK15 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u

* RWLB footer
* Only one row reads at a time, so the sixteen sinks share it and ISO_N cuts their leakage in
* retention. At 30 um a word read of 0 lifts RWLB 10 mV more than the sink alone at slow (57 against
* 47 mV), and in retention the sinks leak 56 nA past it at fast and 105 C. A stack of two 60 um
* footers cut that only to 55 nA, since the sinks' own subthreshold slope sets it, and drew four
* times the gate current while on.
xfooter FOOT ISO_N VSS VSS sg13_lv_nmos w=30u l=0.13u ng=3 ad=1.02e-11 as=1.02e-11 pd=60.68u ps=60.68u

.ends weyrbl_decoder
