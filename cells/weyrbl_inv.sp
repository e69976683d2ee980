* weyrbl inverter

.subckt weyrbl_inv A Y VDD VSS wn=0.3u wp=0.6u lengthn=0.13u lengthp=0.13u
xn Y A VSS VSS sg13_lv_nmos w={wn} l={lengthn} ng=1 ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
xp Y A VDD VDD sg13_lv_pmos w={wp} l={lengthp} ng=1 ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
.ends weyrbl_inv
