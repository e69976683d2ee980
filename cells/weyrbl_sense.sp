* weyrbl_sense placeholder

.subckt weyrbl_sense INP INN SAEG Q VDD VSS
.ends weyrbl_sense
