* weyrbl power gating

.subckt weyrbl_power GATE_P GATE_A1 GATE_A2 VDDP VDDA VDD VSS

* periphery header
* 120 um at L = 0.3 um leaks 106 nA at fast, 1.32 V and 105 C with VDDP collapsed; a minimum-length
* header of the same strength would leak about three times as much. Its gate follows GATE_P through
* about 23 kOhm, so that the header opens over a few ns and the decoupling below charges within
* 2.8 mA at fast and -40 C (5.4 mA with a quarter of the resistance); VDDP is still within 5% of
* VDD 13 ns after GATE_P falls at slow.
xsoft GATE_P GATE_SOFT VSS rppd w=0.5u l=45u
xheader_p VDDP GATE_SOFT VDD VDD sg13_lv_pmos w=120u l=0.3u ng=12 ad=4.08e-11 as=4.08e-11 pd=240.7u ps=240.7u

* VDDP decoupling
* Accumulation-mode PMOS, gate on the supply and well on VSS: an NMOS gate draws about 2.8 nA per
* um2 at fast, 1.32 V and 25 C, this one about 0.001. Sixteen of 100 um2 (about 21 pF) hold VDDP
* within 38 mV of VDD through a read at slow, with the sense amplifiers' edges as current pulses,
* and leak 1.8 nA at fast and 25 C.
xdecap_p0 VSS VDDP VSS VSS sg13_lv_pmos w=10u l=10u ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68u ps=20.68u
xdecap_p1 VSS VDDP VSS VSS sg13_lv_pmos w=10u l=10u ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68u ps=20.68u
xdecap_p2 VSS VDDP VSS VSS sg13_lv_pmos w=10u l=10u ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68u ps=20.68u
xdecap_p3 VSS VDDP VSS VSS sg13_lv_pmos w=10u l=10u ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68u ps=20.68u
xdecap_p4 VSS VDDP VSS VSS sg13_lv_pmos w=10u l=10u ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68u ps=20.68u
xdecap_p5 VSS VDDP VSS VSS sg13_lv_pmos w=10u l=10u ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68u ps=20.68u
xdecap_p6 VSS VDDP VSS VSS sg13_lv_pmos w=10u l=10u ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68u ps=20.68u
xdecap_p7 VSS VDDP VSS VSS sg13_lv_pmos w=10u l=10u ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68u ps=20.68u
xdecap_p8 VSS VDDP VSS VSS sg13_lv_pmos w=10u l=10u ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68u ps=20.68u
xdecap_p9 VSS VDDP VSS VSS sg13_lv_pmos w=10u l=10u ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68u ps=20.68u
xdecap_p10 VSS VDDP VSS VSS sg13_lv_pmos w=10u l=10u ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68u ps=20.68u
xdecap_p11 VSS VDDP VSS VSS sg13_lv_pmos w=10u l=10u ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68u ps=20.68u
xdecap_p12 VSS VDDP VSS VSS sg13_lv_pmos w=10u l=10u ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68u ps=20.68u
xdecap_p13 VSS VDDP VSS VSS sg13_lv_pmos w=10u l=10u ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68u ps=20.68u
xdecap_p14 VSS VDDP VSS VSS sg13_lv_pmos w=10u l=10u ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68u ps=20.68u
xdecap_p15 VSS VDDP VSS VSS sg13_lv_pmos w=10u l=10u ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68u ps=20.68u

* VDDA decoupling
* The RBL precharge after CLK falls draws about 0.5 pC within 1 ns. Six of 100 um2 with the main
* header below hold VDDA within 40 mV at slow; in retention they leak under 0.7 nA at fast and
* 25 C, well below the cells.
xdecap_a0 VSS VDDA VSS VSS sg13_lv_pmos w=10u l=10u ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68u ps=20.68u
xdecap_a1 VSS VDDA VSS VSS sg13_lv_pmos w=10u l=10u ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68u ps=20.68u
xdecap_a2 VSS VDDA VSS VSS sg13_lv_pmos w=10u l=10u ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68u ps=20.68u
xdecap_a3 VSS VDDA VSS VSS sg13_lv_pmos w=10u l=10u ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68u ps=20.68u
xdecap_a4 VSS VDDA VSS VSS sg13_lv_pmos w=10u l=10u ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68u ps=20.68u
xdecap_a5 VSS VDDA VSS VSS sg13_lv_pmos w=10u l=10u ng=1 ad=3.4e-12 as=3.4e-12 pd=20.68u ps=20.68u

* array header, small step first
* The small device alone brings VDDA from 0.8 V to within 5% of VDD in about 16 ns at slow and
* draws at most 2.2 mA; GATE_A2 should follow at least 10 ns later (both at once draw 6 mA at fast).
* At L = 0.3 um both leak 52 nA at fast, 1.32 V and 105 C across the clamp's drop, under a tenth
* of the array's current.
xheader_a1 VDDA GATE_A1 VDD VDD sg13_lv_pmos w=6u l=0.3u ng=1 ad=2.04e-12 as=2.04e-12 pd=12.68u ps=12.68u
xheader_a2 VDDA GATE_A2 VDD VDD sg13_lv_pmos w=60u l=0.3u ng=6 ad=2.04e-11 as=2.04e-11 pd=120.7u ps=120.7u

* retention clamp
* 0.3/0.5 um keeps VDDA at 0.69 V at ff and fs, 1.08 V and 105 C, above the 0.6 V floor, and lets
* it fall to 0.91 V at fast, 1.32 V and 105 C. A 1 um long diode would save only 4% of the cells'
* current there and leave 0.64 V at ff, 1.08 V and 105 C.
xclamp VDDA VDDA VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u

.ends weyrbl_power
