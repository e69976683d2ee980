* weyrbl NAND2

.subckt weyrbl_nand2 A B Y VDD VSS wn=0.6u wp=0.5u
xna Y B MID VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
xnb MID A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
xpa Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
xpb Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
.ends weyrbl_nand2
