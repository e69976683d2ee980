* weyrbl write driver

.subckt weyrbl_write_driver D CLK WEN BL BLB VDD VSS

* register clock, one small inverter per driver keeps the hold time short
xclockb CLK CLKB VDD VSS weyrbl_inv wn=0.3u wp=0.6u

* data register
xregister D CLK CLKB DQ DQN VDD VSS weyrbl_flop

* bit-line drivers, both high unless WEN is asserted
* two 1 um NMOS in series are about 2.5 pass gates of 0.2 um, so the 0 side falls well below the cell trip point at sf
xbit WEN DQN BL VDD VSS weyrbl_nand2 wn=1.0u wp=0.6u
xbitb WEN DQ BLB VDD VSS weyrbl_nand2 wn=1.0u wp=0.6u

.ends weyrbl_write_driver
