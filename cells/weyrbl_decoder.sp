* weyrbl row decoder

.subckt weyrbl_decoder AQ0 AQ1 AQ2 AQ3 RDEN WREN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 VDD VSS

* address complements
xaddress_n0 AQ0 AN0 VDD VSS weyrbl_inv wn=0.3u wp=0.6u
xaddress_n1 AQ1 AN1 VDD VSS weyrbl_inv wn=0.3u wp=0.6u
xaddress_n2 AQ2 AN2 VDD VSS weyrbl_inv wn=0.3u wp=0.6u
xaddress_n3 AQ3 AN3 VDD VSS weyrbl_inv wn=0.3u wp=0.6u

* predecoders, each output drives eight row gates
xpre_low0_n AN0 AN1 PRE_LOWN0 VDD VSS weyrbl_nand2 wn=0.6u wp=0.5u
xpre_low0 PRE_LOWN0 PRE_LOW0 VDD VSS weyrbl_inv wn=0.6u wp=1.2u
xpre_low1_n AQ0 AN1 PRE_LOWN1 VDD VSS weyrbl_nand2 wn=0.6u wp=0.5u
xpre_low1 PRE_LOWN1 PRE_LOW1 VDD VSS weyrbl_inv wn=0.6u wp=1.2u
xpre_low2_n AN0 AQ1 PRE_LOWN2 VDD VSS weyrbl_nand2 wn=0.6u wp=0.5u
xpre_low2 PRE_LOWN2 PRE_LOW2 VDD VSS weyrbl_inv wn=0.6u wp=1.2u
xpre_low3_n AQ0 AQ1 PRE_LOWN3 VDD VSS weyrbl_nand2 wn=0.6u wp=0.5u
xpre_low3 PRE_LOWN3 PRE_LOW3 VDD VSS weyrbl_inv wn=0.6u wp=1.2u
xpre_high0_n AN2 AN3 PRE_HIGHN0 VDD VSS weyrbl_nand2 wn=0.6u wp=0.5u
xpre_high0 PRE_HIGHN0 PRE_HIGH0 VDD VSS weyrbl_inv wn=0.6u wp=1.2u
xpre_high1_n AQ2 AN3 PRE_HIGHN1 VDD VSS weyrbl_nand2 wn=0.6u wp=0.5u
xpre_high1 PRE_HIGHN1 PRE_HIGH1 VDD VSS weyrbl_inv wn=0.6u wp=1.2u
xpre_high2_n AN2 AQ3 PRE_HIGHN2 VDD VSS weyrbl_nand2 wn=0.6u wp=0.5u
xpre_high2 PRE_HIGHN2 PRE_HIGH2 VDD VSS weyrbl_inv wn=0.6u wp=1.2u
xpre_high3_n AQ2 AQ3 PRE_HIGHN3 VDD VSS weyrbl_nand2 wn=0.6u wp=0.5u
xpre_high3 PRE_HIGHN3 PRE_HIGH3 VDD VSS weyrbl_inv wn=0.6u wp=1.2u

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

* row 0
xwrite0_n PRE_LOW0 PRE_HIGH0 WREN WRITEN0 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite0 WRITEN0 WL0 VDD VSS weyrbl_inv wn=0.6u wp=1.2u
xread0_n PRE_LOW0 PRE_HIGH0 RDEN READN0 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread0 READN0 RWL0 VDD VSS weyrbl_inv wn=2.0u wp=4.0u
xsink0_g READN0 SINK0 VDD VSS weyrbl_inv wn=0.3u wp=0.9u
xsink0 SINK0 RWLB0 VDD VSS weyrbl_inv wn=8u wp=1.0u

* row 1
xwrite1_n PRE_LOW1 PRE_HIGH0 WREN WRITEN1 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite1 WRITEN1 WL1 VDD VSS weyrbl_inv wn=0.6u wp=1.2u
xread1_n PRE_LOW1 PRE_HIGH0 RDEN READN1 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread1 READN1 RWL1 VDD VSS weyrbl_inv wn=2.0u wp=4.0u
xsink1_g READN1 SINK1 VDD VSS weyrbl_inv wn=0.3u wp=0.9u
xsink1 SINK1 RWLB1 VDD VSS weyrbl_inv wn=8u wp=1.0u

* row 2
xwrite2_n PRE_LOW2 PRE_HIGH0 WREN WRITEN2 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite2 WRITEN2 WL2 VDD VSS weyrbl_inv wn=0.6u wp=1.2u
xread2_n PRE_LOW2 PRE_HIGH0 RDEN READN2 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread2 READN2 RWL2 VDD VSS weyrbl_inv wn=2.0u wp=4.0u
xsink2_g READN2 SINK2 VDD VSS weyrbl_inv wn=0.3u wp=0.9u
xsink2 SINK2 RWLB2 VDD VSS weyrbl_inv wn=8u wp=1.0u

* row 3
xwrite3_n PRE_LOW3 PRE_HIGH0 WREN WRITEN3 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite3 WRITEN3 WL3 VDD VSS weyrbl_inv wn=0.6u wp=1.2u
xread3_n PRE_LOW3 PRE_HIGH0 RDEN READN3 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread3 READN3 RWL3 VDD VSS weyrbl_inv wn=2.0u wp=4.0u
xsink3_g READN3 SINK3 VDD VSS weyrbl_inv wn=0.3u wp=0.9u
xsink3 SINK3 RWLB3 VDD VSS weyrbl_inv wn=8u wp=1.0u

* row 4
xwrite4_n PRE_LOW0 PRE_HIGH1 WREN WRITEN4 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite4 WRITEN4 WL4 VDD VSS weyrbl_inv wn=0.6u wp=1.2u
xread4_n PRE_LOW0 PRE_HIGH1 RDEN READN4 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread4 READN4 RWL4 VDD VSS weyrbl_inv wn=2.0u wp=4.0u
xsink4_g READN4 SINK4 VDD VSS weyrbl_inv wn=0.3u wp=0.9u
xsink4 SINK4 RWLB4 VDD VSS weyrbl_inv wn=8u wp=1.0u

* row 5
xwrite5_n PRE_LOW1 PRE_HIGH1 WREN WRITEN5 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite5 WRITEN5 WL5 VDD VSS weyrbl_inv wn=0.6u wp=1.2u
xread5_n PRE_LOW1 PRE_HIGH1 RDEN READN5 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread5 READN5 RWL5 VDD VSS weyrbl_inv wn=2.0u wp=4.0u
xsink5_g READN5 SINK5 VDD VSS weyrbl_inv wn=0.3u wp=0.9u
xsink5 SINK5 RWLB5 VDD VSS weyrbl_inv wn=8u wp=1.0u

* row 6
xwrite6_n PRE_LOW2 PRE_HIGH1 WREN WRITEN6 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite6 WRITEN6 WL6 VDD VSS weyrbl_inv wn=0.6u wp=1.2u
xread6_n PRE_LOW2 PRE_HIGH1 RDEN READN6 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread6 READN6 RWL6 VDD VSS weyrbl_inv wn=2.0u wp=4.0u
xsink6_g READN6 SINK6 VDD VSS weyrbl_inv wn=0.3u wp=0.9u
xsink6 SINK6 RWLB6 VDD VSS weyrbl_inv wn=8u wp=1.0u

* row 7
xwrite7_n PRE_LOW3 PRE_HIGH1 WREN WRITEN7 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite7 WRITEN7 WL7 VDD VSS weyrbl_inv wn=0.6u wp=1.2u
xread7_n PRE_LOW3 PRE_HIGH1 RDEN READN7 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread7 READN7 RWL7 VDD VSS weyrbl_inv wn=2.0u wp=4.0u
xsink7_g READN7 SINK7 VDD VSS weyrbl_inv wn=0.3u wp=0.9u
xsink7 SINK7 RWLB7 VDD VSS weyrbl_inv wn=8u wp=1.0u

* row 8
xwrite8_n PRE_LOW0 PRE_HIGH2 WREN WRITEN8 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite8 WRITEN8 WL8 VDD VSS weyrbl_inv wn=0.6u wp=1.2u
xread8_n PRE_LOW0 PRE_HIGH2 RDEN READN8 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread8 READN8 RWL8 VDD VSS weyrbl_inv wn=2.0u wp=4.0u
xsink8_g READN8 SINK8 VDD VSS weyrbl_inv wn=0.3u wp=0.9u
xsink8 SINK8 RWLB8 VDD VSS weyrbl_inv wn=8u wp=1.0u

* row 9
xwrite9_n PRE_LOW1 PRE_HIGH2 WREN WRITEN9 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite9 WRITEN9 WL9 VDD VSS weyrbl_inv wn=0.6u wp=1.2u
xread9_n PRE_LOW1 PRE_HIGH2 RDEN READN9 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread9 READN9 RWL9 VDD VSS weyrbl_inv wn=2.0u wp=4.0u
xsink9_g READN9 SINK9 VDD VSS weyrbl_inv wn=0.3u wp=0.9u
xsink9 SINK9 RWLB9 VDD VSS weyrbl_inv wn=8u wp=1.0u

* row 10
xwrite10_n PRE_LOW2 PRE_HIGH2 WREN WRITEN10 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite10 WRITEN10 WL10 VDD VSS weyrbl_inv wn=0.6u wp=1.2u
xread10_n PRE_LOW2 PRE_HIGH2 RDEN READN10 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread10 READN10 RWL10 VDD VSS weyrbl_inv wn=2.0u wp=4.0u
xsink10_g READN10 SINK10 VDD VSS weyrbl_inv wn=0.3u wp=0.9u
xsink10 SINK10 RWLB10 VDD VSS weyrbl_inv wn=8u wp=1.0u

* row 11
xwrite11_n PRE_LOW3 PRE_HIGH2 WREN WRITEN11 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite11 WRITEN11 WL11 VDD VSS weyrbl_inv wn=0.6u wp=1.2u
xread11_n PRE_LOW3 PRE_HIGH2 RDEN READN11 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread11 READN11 RWL11 VDD VSS weyrbl_inv wn=2.0u wp=4.0u
xsink11_g READN11 SINK11 VDD VSS weyrbl_inv wn=0.3u wp=0.9u
xsink11 SINK11 RWLB11 VDD VSS weyrbl_inv wn=8u wp=1.0u

* row 12
xwrite12_n PRE_LOW0 PRE_HIGH3 WREN WRITEN12 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite12 WRITEN12 WL12 VDD VSS weyrbl_inv wn=0.6u wp=1.2u
xread12_n PRE_LOW0 PRE_HIGH3 RDEN READN12 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread12 READN12 RWL12 VDD VSS weyrbl_inv wn=2.0u wp=4.0u
xsink12_g READN12 SINK12 VDD VSS weyrbl_inv wn=0.3u wp=0.9u
xsink12 SINK12 RWLB12 VDD VSS weyrbl_inv wn=8u wp=1.0u

* row 13
xwrite13_n PRE_LOW1 PRE_HIGH3 WREN WRITEN13 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite13 WRITEN13 WL13 VDD VSS weyrbl_inv wn=0.6u wp=1.2u
xread13_n PRE_LOW1 PRE_HIGH3 RDEN READN13 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread13 READN13 RWL13 VDD VSS weyrbl_inv wn=2.0u wp=4.0u
xsink13_g READN13 SINK13 VDD VSS weyrbl_inv wn=0.3u wp=0.9u
xsink13 SINK13 RWLB13 VDD VSS weyrbl_inv wn=8u wp=1.0u

* row 14
xwrite14_n PRE_LOW2 PRE_HIGH3 WREN WRITEN14 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite14 WRITEN14 WL14 VDD VSS weyrbl_inv wn=0.6u wp=1.2u
xread14_n PRE_LOW2 PRE_HIGH3 RDEN READN14 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread14 READN14 RWL14 VDD VSS weyrbl_inv wn=2.0u wp=4.0u
xsink14_g READN14 SINK14 VDD VSS weyrbl_inv wn=0.3u wp=0.9u
xsink14 SINK14 RWLB14 VDD VSS weyrbl_inv wn=8u wp=1.0u

* row 15
xwrite15_n PRE_LOW3 PRE_HIGH3 WREN WRITEN15 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xwrite15 WRITEN15 WL15 VDD VSS weyrbl_inv wn=0.6u wp=1.2u
xread15_n PRE_LOW3 PRE_HIGH3 RDEN READN15 VDD VSS weyrbl_nand3 wn=0.9u wp=0.5u
xread15 READN15 RWL15 VDD VSS weyrbl_inv wn=2.0u wp=4.0u
xsink15_g READN15 SINK15 VDD VSS weyrbl_inv wn=0.3u wp=0.9u
xsink15 SINK15 RWLB15 VDD VSS weyrbl_inv wn=8u wp=1.0u

.ends weyrbl_decoder
