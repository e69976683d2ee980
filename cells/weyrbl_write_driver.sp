* weyrbl_write_driver placeholder

.subckt weyrbl_write_driver D CLK WEN BL BLB VDD VSS
.ends weyrbl_write_driver
