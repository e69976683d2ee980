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
* Long channels set the delay with few stages and track the logic over corners. Two stages put CLKD
* 0.13 ns after the predecoders settle at slow and 0.14 ns after at fast. Four stages of 0.5 um left
* 0.53 ns at slow, which the read of 0 lacked when SAE came early.
xdelay1 CLK DELAY1 VDD VSS weyrbl_inv wn=0.3u wp=0.3u lengthn=0.6u lengthp=0.6u
xdelay2 DELAY1 DELAY2 VDD VSS weyrbl_inv wn=0.3u wp=0.3u lengthn=0.6u lengthp=0.6u

* form CLKD, rising late and falling with CLK
xclockd_n CLK DELAY2 CLKDN VDD VSS weyrbl_nand2 wn=0.6u wp=0.6u
* 0.6/1.2 drives two enable gates
xclockd CLKDN CLKD VDD VSS weyrbl_inv wn=0.6u wp=1.2u

* read enable for the sense phase
xread_n CLKD REQ READN VDD VSS weyrbl_nand2 wn=0.6u wp=0.6u
xread READN READ VDD VSS weyrbl_inv wn=0.3u wp=0.6u

* row pulse timer
* RDEN falls once TIMER has crossed its detector, or once SAEG has risen if that comes first, and
* stays low until CLK falls. A read of 0 then stops its bitline about half-way down at typical
* rather than at VSS, which took the read from 3.72 to 3.44 pJ. TIMER is discharged by two copies
* of the cell's read stack, so the pulse follows the cells' current where an inverter chain ran
* ahead of them at sf. Two stacks halve the spread of one stack's mismatch, and the 4 um capacitor
* leaves a read of 0 about 200 mV under VREFI at the row's fall at sf, the least of the corners.
xtimer_precharge TIMER RDEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u
xtimer_access0 TIMER RDEN TIMER_MID0 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=6.6e-14 pd=1.28u ps=0.74u
xtimer_stack0 TIMER_MID0 VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=6.6e-14 as=1.02e-13 pd=0.74u ps=1.28u
xtimer_access1 TIMER RDEN TIMER_MID1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=6.6e-14 pd=1.28u ps=0.74u
xtimer_stack1 TIMER_MID1 VDD VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=6.6e-14 as=1.02e-13 pd=0.74u ps=1.28u
xtimer_cap TIMER VSS cap_cmim w=4u l=4u
xtimer_detect TIMER TIMED VDD VSS weyrbl_inv wn=0.3u wp=0.3u
xtimer_out TIMED TIMEDN VDD VSS weyrbl_inv wn=0.3u wp=0.6u

* row enable, 16 row gates
xsensed_n SENSEN TIMEDN ROWON SENSED VDD VSS weyrbl_nand3 wn=0.45u wp=0.3u
xrowon_n CLK SENSED ROWON VDD VSS weyrbl_nand2 wn=0.3u wp=0.3u
xrow_n REQ ROWON CLKD ROWN VDD VSS weyrbl_nand3 wn=0.9u wp=0.6u
xrow ROWN RDEN VDD VSS weyrbl_inv wn=0.6u wp=1.2u

* write enables, 16 row gates on WREN and 32 driver gates on WEN
xwrite_n CLKD WEQ WRITEN VDD VSS weyrbl_nand2 wn=1.0u wp=1.0u
xwrite WRITEN WREN VDD VSS weyrbl_inv wn=0.6u wp=1.2u
* about 90 fF of driver gates and wire
xwrite_bus WRITEN WEN VDD VSS weyrbl_inv wn=1.5u wp=3.0u

* gate the sense phase, 16 latch tails and 12 fF of wire
* SAEG rises from 10 to 90% in 0.48 ns at slow with these sizes, against 1.03 ns with 0.6/0.6 and
* 1.0/2.0, so the latches decide sooner after the window is taken.
xsense_n SAE READ SENSEN VDD VSS weyrbl_nand2 wn=1.2u wp=1.0u
xsense SENSEN SAEG VDD VSS weyrbl_inv wn=1.0u wp=4.0u

* precharge drive follows CLK, 16 PMOS of 1 um and 12 fF of wire
xprecharge_n CLK PRECHARGE VDD VSS weyrbl_inv wn=0.3u wp=0.6u
xprecharge PRECHARGE PCH_N VDD VSS weyrbl_inv wn=0.8u wp=1.6u

.ends weyrbl_control
