* weyrbl write driver

.subckt weyrbl_write_driver D CLK WEN ISO BL BLB VDD VSS

* register clock, one small inverter per driver keeps the hold time short
xclockb CLK CLKB VDD VSS weyrbl_inv wn=0.3u wp=0.6u

* data register
xregister D CLK CLKB DQ DQN VDD VSS weyrbl_flop

* bit-line drivers, both high unless WEN is asserted
* two 1 um NMOS in series are about 2.5 pass gates of 0.2 um, so the 0 side falls well below the cell trip point at sf
xbit_n1 BL DQN BIT_MID VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
xbit_n2 BIT_MID WEN VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
xbit_p1 BL WEN PULLUP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u
xbit_p2 BL DQN PULLUP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u
xbitb_n1 BLB DQ BITB_MID VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
xbitb_n2 BITB_MID WEN VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
xbitb_p1 BLB WEN PULLUP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u
xbitb_p2 BLB DQ PULLUP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u

* pull-up cut while ISO is high
* Both bitlines idle high, so without it the ISO clamps below would fight the pull-ups from the
* start of entry until VDDP collapses, and again from the wake-up until ISO falls: 81 uA a bitline
* at typical, about 120 pJ for 32 bitlines over the 40 ns of a wake-up. It slows the restore of a
* bitline after a write from 0.52 to 0.77 ns at slow (60 fF of bitline).
xpullup PULLUP ISO VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=4.08e-13 as=4.08e-13 pd=3.08u ps=3.08u

* bitlines held at 0 in retention
* Minimum size: they hold only leakage, and at fast and 25 C each draws 6 pA of gate current from ISO.
xhold BL ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xholdb BLB ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u

.ends weyrbl_write_driver
