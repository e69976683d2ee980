* weyrbl read-bitline precharge

.subckt weyrbl_precharge RBL PCH_N VDD

* 1 um restores 30 fF from a full read-0 swing within 5 mV in well under 5 ns at ss
xp RBL PCH_N VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u

.ends weyrbl_precharge
