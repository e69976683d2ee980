* two rows of a decoder, cut down for the model's sink lookup
.subckt weyrbl_decoder AQ0 RDEN RWL4 RWL5 RWLB4 RWLB5 VDD VSS
xread4 READN4 RWL4 VDD VSS weyrbl_inv wn=2.0u wp=4.0u
xsink4_g READN4 SINK4 VDD VSS weyrbl_inv wn=0.6u wp=1.8u
xsink4 SINK4 RWLB4 VDD VSS weyrbl_inv wn=6u wp=0.8u
xread5 READN5 RWL5 VDD VSS weyrbl_inv wn=2.0u wp=4.0u
xsink5_g READN5 SINK5 VDD VSS weyrbl_inv wn=0.6u wp=1.8u
xsink5 SINK5 RWLB5 VDD VSS weyrbl_inv wn=8u wp=1.0u
.ends weyrbl_decoder
