* weyrbl sense window with VREF from a resistive divider
.param reference_ohms=10k
.csparam vsaeg={0.1*vdd}
.param clock_on=1
.include array_harness.inc
.include stimulus/energy.ic

* reference from a divider of kit rppd resistors off VDD
* Each length gives the divider its Thevenin resistance and VDD - 0.25 V at its tap, from about
* 260 Ohm a square and 35 Ohm at each head of a 1 um wide rppd.
xdivider_top vdd vref 0 rppd w=1u l={(reference_ohms*vdd/(vdd - 0.25) - 70)/258.5*1e-6}
xdivider_bottom vref 0 0 rppd w=1u l={(reference_ohms*vdd/0.25 - 70)/258.5*1e-6}
* 20 fF of pin and trace on VREF, as on the clock pin. With only the rppd heads' attofarads on it,
* the node between the divider and the macro's own rppd made the transient's first steps take
* about 25 Newton iterations each: the first 0.2 ns took 60 s, and whole runs 25 to 40 minutes.
* Behind the macro's rppd, VREFI carries its 0.5 pF MIM, so the pin's 20 fF moves its kickback by
* little.
xvref_pin vref 0 cparasitic c=20f

* read row 3 (all 0), row 12 (all 1) and row 3 back to back from the second clock edge on
vnext_re next_re 0 {vdd}
vnext_we next_we 0 0
vnext_a0 next_a0 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 35n 0 35.1n {vdd})
vnext_a1 next_a1 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 35n 0 35.1n {vdd})
vnext_a2 next_a2 0 pwl(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0)
vnext_a3 next_a3 0 pwl(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0)
vnext_d0 next_d0 0 0
vnext_d1 next_d1 0 0
vnext_d2 next_d2 0 0
vnext_d3 next_d3 0 0
vnext_d4 next_d4 0 0
vnext_d5 next_d5 0 0
vnext_d6 next_d6 0 0
vnext_d7 next_d7 0 0
vnext_d8 next_d8 0 0
vnext_d9 next_d9 0 0
vnext_d10 next_d10 0 0
vnext_d11 next_d11 0 0
vnext_d12 next_d12 0 0
vnext_d13 next_d13 0 0
vnext_d14 next_d14 0 0
vnext_d15 next_d15 0 0

.control
set num_threads=1
let vsup = @vdd[dc]
save v(vref) v(xarr.saeg) v(xarr.vrefi)
+ v(xarr.xcol0.rbl) v(xarr.xcol1.rbl) v(xarr.xcol2.rbl) v(xarr.xcol3.rbl) v(xarr.xcol4.rbl) v(xarr.xcol5.rbl) v(xarr.xcol6.rbl) v(xarr.xcol7.rbl)
+ v(xarr.xcol8.rbl) v(xarr.xcol9.rbl) v(xarr.xcol10.rbl) v(xarr.xcol11.rbl) v(xarr.xcol12.rbl) v(xarr.xcol13.rbl) v(xarr.xcol14.rbl) v(xarr.xcol15.rbl)
+ v(xarr.xcol0.xcell3_q) v(xarr.xcol8.xcell3_q) v(xarr.xcol15.xcell3_q) v(xarr.xcol0.xcell12_q) v(xarr.xcol8.xcell12_q) v(xarr.xcol15.xcell12_q)
tran 20p 85n 0 100p
rusage time

* nodes that .ic sets, for the shared check
set ic_bench = vref
set ic_plots = ( tran1 )
set ic_time = 1n
set ic_nodes = ( xarr.xcol0.xcell3_q xarr.xcol8.xcell3_q xarr.xcol15.xcell3_q xarr.xcol0.xcell12_q xarr.xcol8.xcell12_q xarr.xcol15.xcell12_q )
set ic_levels = ( 0 0 0 vsup vsup vsup )
.endc
.include ic_check.inc
.control

* the divider's own level, settled before the first read
meas tran vref_level find v(vref) at=20n
let vref_below_vdd_mv = (vsup - vref_level)*1e3
print vref_below_vdd_mv

* window of each read from RBL against VREFI just before SAEG rises
* Reads 1 and 3 return 0 and read 2 returns 1.
set window = 1
foreach read 1 2 3
  meas tran sense_start when v(xarr.saeg)=$&vsaeg rise=$read from=20n
  let sense_at = sense_start - 20p
  meas tran vrefi find v(xarr.vrefi) at=$&sense_at
  let sign = 2*($read eq 2) - 1
  set read_window = 1
  foreach bitline xarr.xcol0.rbl xarr.xcol1.rbl xarr.xcol2.rbl xarr.xcol3.rbl xarr.xcol4.rbl xarr.xcol5.rbl xarr.xcol6.rbl xarr.xcol7.rbl xarr.xcol8.rbl xarr.xcol9.rbl xarr.xcol10.rbl xarr.xcol11.rbl xarr.xcol12.rbl xarr.xcol13.rbl xarr.xcol14.rbl xarr.xcol15.rbl
    meas tran rbl find v($bitline) at=$&sense_at
    let margin = sign*(rbl - vrefi)
    if margin lt $read_window
      set read_window = "$&margin"
    end
  end
  let read_window_mv = $read_window*1e3
  echo "read $read: VREFI $&vrefi V, least window $&read_window_mv mV"
  if $read_window lt $window
    set window = $read_window
  end
end

let sense_window_mv = $window*1e3
print sense_window_mv
.endc
.end
