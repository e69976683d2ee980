* weyrbl positive-edge register

.subckt weyrbl_flop D CLK CLKB Q QN VDD VSS

* input inverter, its delay adds to the hold margin
xdn DN D VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xdp DN D VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u

* master, open while CLK is low
xmtn DN CLKB M VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xmtp DN CLK M VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xmbn MB M VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xmbp MB M VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u
* feedback only closes when the input gate opens, so it can be minimum
xmfn MF MB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xmfp MF MB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xmkn MF CLK M VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xmkp MF CLKB M VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u

* slave, open while CLK is high
xstn MB CLK S VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xstp MB CLKB S VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xsbn QN S VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xsbp QN S VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u
xsfn SF QN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xsfp SF QN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xskn SF CLKB S VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xskp SF CLK S VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u

* outputs, one driver gate each
xqn Q QN VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u
xqp Q QN VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u

.ends weyrbl_flop
