* part of a sense amplifier netlist
.subckt weyrbl_sense INP INN SAEG Q VDD VSS
xtail TAIL SAEG VSS VSS sg13_lv_nmos w=0.5u l=0.6u ng=1
xinp MIDP INP TAIL VSS sg13_lv_nmos w=5.0u l=0.4u ng=1
xinn MIDN INN TAIL VSS sg13_lv_nmos w=5.0u l=0.4u ng=1
xout_p Q QBI VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
.ends weyrbl_sense
