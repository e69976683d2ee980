* weyrbl write driver

.subckt weyrbl_write_driver_inv A Y VDD VSS wn=0.3u wp=0.6u
xn Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
xp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
.ends weyrbl_write_driver_inv

.subckt weyrbl_write_driver_nand2 A B Y VDD VSS wn=1.0u wp=0.6u
xna Y B MID VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
xnb MID A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
xpa Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
xpb Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
.ends weyrbl_write_driver_nand2

.subckt weyrbl_write_driver_flop D CLK CLKB Q QN VDD VSS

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

.ends weyrbl_write_driver_flop

.subckt weyrbl_write_driver D CLK WEN BL BLB VDD VSS

* register clock, one small inverter per driver keeps the hold time short
xclockb CLK CLKB VDD VSS weyrbl_write_driver_inv wn=0.3u wp=0.6u

* data register
xregister D CLK CLKB DQ DQN VDD VSS weyrbl_write_driver_flop

* bit-line drivers, both high unless WEN is asserted
* two 1 um NMOS in series are about 2.5 pass gates of 0.2 um, so the 0 side falls well below the cell trip point at sf
xbit WEN DQN BL VDD VSS weyrbl_write_driver_nand2 wn=1.0u wp=0.6u
xbitb WEN DQ BLB VDD VSS weyrbl_write_driver_nand2 wn=1.0u wp=0.6u

.ends weyrbl_write_driver
