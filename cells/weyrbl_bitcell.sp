* weyrbl 10T bitcell

.subckt weyrbl_bitcell WL RWL RWLB BL BLB RBL VDD VSS

* storage inverters, cell ratio 0.30/0.20 = 1.5 for read-disturb margin when WL lingers
xpul Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xpdl Q QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u
xpur QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=5.1e-14 pd=0.98u ps=0.98u
xpdr QB Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u

* write access, narrow enough that the pull-up ratio stays below 0.4 at sf
xpgl BL WL Q VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=6.8e-14 as=6.8e-14 pd=1.08u ps=1.08u
xpgr BLB WL QB VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 ad=6.8e-14 as=6.8e-14 pd=1.08u ps=1.08u

* read buffer, stack of two gives about 26 uA at ss, 1.08 V, 105 C
xra RBL RWL MID VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=1.02e-13 as=6.6e-14 pd=1.28u ps=0.74u
xrn MID QB RWLB VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 ad=6.6e-14 as=1.02e-13 pd=0.74u ps=1.28u

* hold pull-up of the middle node, minimum size since it only fights leakage
xrpw PMID RWL VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=3.3e-14 as=5.1e-14 pd=0.59u ps=0.98u
xrpq MID QB PMID VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=5.1e-14 as=3.3e-14 pd=0.98u ps=0.59u

.ends weyrbl_bitcell
