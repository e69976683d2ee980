* weyrbl control and input registers

.subckt weyrbl_control CLK SAE RE WE A0 A1 A2 A3 AQ0 AQ1 AQ2 AQ3 RDEN WREN WEN SAEG PCH_N VDD VSS

* register clock, one inverter from the pin keeps the hold time short
* 0.6/1.2 drives the 24 clocked gates of six registers in about 30 ps at ff
xclockb CLK CLKB VDD VSS weyrbl_inv wn=0.6u wp=1.2u

* input registers
xregister_a0 A0 CLK CLKB AQ0 AQN0 VDD VSS weyrbl_flop
xregister_a1 A1 CLK CLKB AQ1 AQN1 VDD VSS weyrbl_flop
xregister_a2 A2 CLK CLKB AQ2 AQN2 VDD VSS weyrbl_flop
xregister_a3 A3 CLK CLKB AQ3 AQN3 VDD VSS weyrbl_flop
xregister_re RE CLK CLKB REQ REQN VDD VSS weyrbl_flop
xregister_we WE CLK CLKB WEQ WEQN VDD VSS weyrbl_flop

* delay CLK past register and predecoder settling
* long channels set the delay with few stages and track the logic over corners
xdelay1 CLK DELAY1 VDD VSS weyrbl_inv wn=0.3u wp=0.3u lengthn=0.5u lengthp=0.5u
xdelay2 DELAY1 DELAY2 VDD VSS weyrbl_inv wn=0.3u wp=0.3u lengthn=0.5u lengthp=0.5u
xdelay3 DELAY2 DELAY3 VDD VSS weyrbl_inv wn=0.3u wp=0.3u lengthn=0.5u lengthp=0.5u
xdelay4 DELAY3 DELAY4 VDD VSS weyrbl_inv wn=0.3u wp=0.3u lengthn=0.5u lengthp=0.5u

* form CLKD, rising late and falling with CLK
xclockd_n CLK DELAY4 CLKDN VDD VSS weyrbl_nand2 wn=0.6u wp=0.6u
* 0.6/1.2 drives two enable gates
xclockd CLKDN CLKD VDD VSS weyrbl_inv wn=0.6u wp=1.2u

* read enable for the sense phase
xread_n CLKD REQ READN VDD VSS weyrbl_nand2 wn=0.6u wp=0.6u
xread READN READ VDD VSS weyrbl_inv wn=0.3u wp=0.6u

* row enable, 16 row gates
* RDEN falls once SAEG has risen and stays low until CLK falls. The row then draws no read
* current for the rest of the cycle and is off well before the precharge turns on, which took
* 0.20 pJ off the 3.92 pJ read at typical (energy bench, extracted column).
xsensed_n SENSEN ROWON SENSED VDD VSS weyrbl_nand2 wn=0.3u wp=0.3u
xrowon_n CLK SENSED ROWON VDD VSS weyrbl_nand2 wn=0.3u wp=0.3u
xrow_n REQ ROWON CLKD ROWN VDD VSS weyrbl_nand3 wn=0.9u wp=0.6u
xrow ROWN RDEN VDD VSS weyrbl_inv wn=0.6u wp=1.2u

* write enables, 16 row gates on WREN and 32 driver gates on WEN
xwrite_n CLKD WEQ WRITEN VDD VSS weyrbl_nand2 wn=1.0u wp=1.0u
xwrite WRITEN WREN VDD VSS weyrbl_inv wn=0.6u wp=1.2u
* about 90 fF of driver gates and wire
xwrite_bus WRITEN WEN VDD VSS weyrbl_inv wn=1.5u wp=3.0u

* gate the sense phase, 16 latch tails and 12 fF of wire
xsense_n SAE READ SENSEN VDD VSS weyrbl_nand2 wn=0.6u wp=0.6u
xsense SENSEN SAEG VDD VSS weyrbl_inv wn=1.0u wp=2.0u

* precharge drive follows CLK, 16 PMOS of 1 um and 12 fF of wire
xprecharge_n CLK PRECHARGE VDD VSS weyrbl_inv wn=0.3u wp=0.6u
xprecharge PRECHARGE PCH_N VDD VSS weyrbl_inv wn=0.8u wp=1.6u

.ends weyrbl_control
