* two rows of a decoder and the RWLB footer, cut down for the model's sink lookup
.subckt weyrbl_decoder AQ0 RDEN RWL4 RWL5 RWLB4 RWLB5 ISO ISO_N VDDP VDDA VSS
xread4 READN4 RWL4 VDDP VSS weyrbl_inv wn=2.0u wp=4.0u
xsink4_g READN4 SINK4 VDDP VSS weyrbl_inv wn=0.6u wp=1.8u
xsink4_n RWLB4 SINK4 FOOT VSS sg13_lv_nmos w=6u l=0.13u ng=1
xsink4_p RWLB4 SINK4 VDDA VDDA sg13_lv_pmos w=0.8u l=0.13u ng=1
xread5 READN5 RWL5 VDDP VSS weyrbl_inv wn=2.0u wp=4.0u
xsink5_g READN5 SINK5 VDDP VSS weyrbl_inv wn=0.6u wp=1.8u
xsink5_n RWLB5 SINK5 FOOT VSS sg13_lv_nmos w=8u l=0.13u ng=1
xsink5_p RWLB5 SINK5 VDDA VDDA sg13_lv_pmos w=1.0u l=0.13u ng=1
xsink5_hold SINK5 ISO VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
xfooter FOOT ISO_N VSS VSS sg13_lv_nmos w=30u l=0.13u ng=3
.ends weyrbl_decoder
