* weyrbl read column (written by make_netlists.py)

.subckt weyrbl_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 BL BLB PCH_N SAEG VREFI QB VDDA VDDP VSS

* bitcells
xcell0 WL0 RWL0 RWLB0 BL BLB RBL VDDA VSS weyrbl_bitcell
xcell1 WL1 RWL1 RWLB1 BL BLB RBL VDDA VSS weyrbl_bitcell
xcell2 WL2 RWL2 RWLB2 BL BLB RBL VDDA VSS weyrbl_bitcell
xcell3 WL3 RWL3 RWLB3 BL BLB RBL VDDA VSS weyrbl_bitcell
xcell4 WL4 RWL4 RWLB4 BL BLB RBL VDDA VSS weyrbl_bitcell
xcell5 WL5 RWL5 RWLB5 BL BLB RBL VDDA VSS weyrbl_bitcell
xcell6 WL6 RWL6 RWLB6 BL BLB RBL VDDA VSS weyrbl_bitcell
xcell7 WL7 RWL7 RWLB7 BL BLB RBL VDDA VSS weyrbl_bitcell
xcell8 WL8 RWL8 RWLB8 BL BLB RBL VDDA VSS weyrbl_bitcell
xcell9 WL9 RWL9 RWLB9 BL BLB RBL VDDA VSS weyrbl_bitcell
xcell10 WL10 RWL10 RWLB10 BL BLB RBL VDDA VSS weyrbl_bitcell
xcell11 WL11 RWL11 RWLB11 BL BLB RBL VDDA VSS weyrbl_bitcell
xcell12 WL12 RWL12 RWLB12 BL BLB RBL VDDA VSS weyrbl_bitcell
xcell13 WL13 RWL13 RWLB13 BL BLB RBL VDDA VSS weyrbl_bitcell
xcell14 WL14 RWL14 RWLB14 BL BLB RBL VDDA VSS weyrbl_bitcell
xcell15 WL15 RWL15 RWLB15 BL BLB RBL VDDA VSS weyrbl_bitcell

* precharge and sense
* The precharge stays on VDDA with the cells, so that RBL sits at VDDA in retention and no read port
* leaks into it. The sense amplifier and its latch go down with VDDP.
xprecharge RBL PCH_N VDDA weyrbl_precharge
xsense RBL VREFI SAEG QB VDDP VSS weyrbl_sense

* bitline capacitor, the same MIM that VREFI carries, so both latch inputs take the same kickback
xbalance RBL VSS cap_cmim w=3.6u l=3.6u

.ends weyrbl_column
