* weyrbl_control placeholder

.subckt weyrbl_control CLK SAE RE WE A0 A1 A2 A3 AQ0 AQ1 AQ2 AQ3 RDEN WREN WEN SAEG PCH_N VDD VSS
.ends weyrbl_control
