* weyrbl control and input registers

.subckt weyrbl_control_inv A Y VDD VSS wn=0.3u wp=0.6u lengthn=0.13u lengthp=0.13u
xn Y A VSS VSS sg13_lv_nmos w={wn} l={lengthn} ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
xp Y A VDD VDD sg13_lv_pmos w={wp} l={lengthp} ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
.ends weyrbl_control_inv

.subckt weyrbl_control_nand2 A B Y VDD VSS wn=0.6u wp=0.6u
xna Y B MID VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
xnb MID A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
xpa Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
xpb Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
.ends weyrbl_control_nand2

.subckt weyrbl_control_flop D CLK CLKB Q VDD VSS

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
xsbn SB S VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xsbp SB S VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=1.53e-13 as=1.53e-13 pd=1.58u ps=1.58u
xsfn SF SB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xsfp SF SB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xskn SF CLKB S VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xskp SF CLK S VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u

* output, a few fF of predecoder or gate load
xqn Q SB VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u
xqp Q SB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u

.ends weyrbl_control_flop

.subckt weyrbl_control CLK SAE RE WE A0 A1 A2 A3 AQ0 AQ1 AQ2 AQ3 RDEN WREN WEN SAEG PCH_N VDD VSS

* register clock, one inverter from the pin keeps the hold time short
* 0.6/1.2 drives the 24 clocked gates of six registers in about 30 ps at ff
xclockb CLK CLKB VDD VSS weyrbl_control_inv wn=0.6u wp=1.2u

* input registers
xregister_a0 A0 CLK CLKB AQ0 VDD VSS weyrbl_control_flop
xregister_a1 A1 CLK CLKB AQ1 VDD VSS weyrbl_control_flop
xregister_a2 A2 CLK CLKB AQ2 VDD VSS weyrbl_control_flop
xregister_a3 A3 CLK CLKB AQ3 VDD VSS weyrbl_control_flop
xregister_re RE CLK CLKB REQ VDD VSS weyrbl_control_flop
xregister_we WE CLK CLKB WEQ VDD VSS weyrbl_control_flop

* delay CLK past register and predecoder settling
* long channels set the delay with few stages and track the logic over corners
xdelay1 CLK DELAY1 VDD VSS weyrbl_control_inv wn=0.3u wp=0.3u lengthn=0.5u lengthp=0.5u
xdelay2 DELAY1 DELAY2 VDD VSS weyrbl_control_inv wn=0.3u wp=0.3u lengthn=0.5u lengthp=0.5u
xdelay3 DELAY2 DELAY3 VDD VSS weyrbl_control_inv wn=0.3u wp=0.3u lengthn=0.5u lengthp=0.5u
xdelay4 DELAY3 DELAY4 VDD VSS weyrbl_control_inv wn=0.3u wp=0.3u lengthn=0.5u lengthp=0.5u

* form CLKD, rising late and falling with CLK
xclockd_n CLK DELAY4 CLKDN VDD VSS weyrbl_control_nand2 wn=0.6u wp=0.6u
* 0.6/1.2 drives two enable gates
xclockd CLKDN CLKD VDD VSS weyrbl_control_inv wn=0.6u wp=1.2u

* read enable, 16 row gates
xread_n CLKD REQ READN VDD VSS weyrbl_control_nand2 wn=0.6u wp=0.6u
xread READN RDEN VDD VSS weyrbl_control_inv wn=0.6u wp=1.2u

* write enables, 16 row gates on WREN and 32 driver gates on WEN
xwrite_n CLKD WEQ WRITEN VDD VSS weyrbl_control_nand2 wn=1.0u wp=1.0u
xwrite WRITEN WREN VDD VSS weyrbl_control_inv wn=0.6u wp=1.2u
* about 90 fF of driver gates and wire
xwrite_bus WRITEN WEN VDD VSS weyrbl_control_inv wn=1.5u wp=3.0u

* gate the sense phase, 16 latch tails and 12 fF of wire
xsense_n SAE RDEN SENSEN VDD VSS weyrbl_control_nand2 wn=0.6u wp=0.6u
xsense SENSEN SAEG VDD VSS weyrbl_control_inv wn=1.0u wp=2.0u

* precharge drive follows CLK, 16 PMOS of 1 um and 12 fF of wire
xprecharge_n CLK PRECHARGE VDD VSS weyrbl_control_inv wn=0.3u wp=0.6u
xprecharge PRECHARGE PCH_N VDD VSS weyrbl_control_inv wn=0.8u wp=1.6u

.ends weyrbl_control
