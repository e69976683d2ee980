* weyrbl isolation NOR2

.subckt weyrbl_nor2 A B Y VDD VSS

* pull-up stack, B on the rail side
* B holds the full VDD off in retention, so its PMOS is 0.3 um long. On the rail side it keeps STACK at
* VDD between reads, and in retention it keeps VDD off the A device's gate oxide, whose tunnel current
* would otherwise flow into the unpowered latch node (0.10 nA at ff, 1.32 V, 105 C). At 1 um Q rises
* about 100 ps later than from the column's old output inverter at ss, 1.08 V, 105 C.
xpb STACK B VDD VDD sg13_lv_pmos w=1.0u l=0.3u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
xpa Y A STACK VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u

* pull-down
* B pulls Q and STACK to 0 within 0.46 ns of ISO at ss, 1.08 V, 105 C. It is no wider, because its gate
* leaks into ISO in retention.
xna Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u
xnb Y B VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=1.36e-13 as=1.36e-13 pd=1.48u ps=1.48u

.ends weyrbl_nor2
