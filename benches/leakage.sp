* weyrbl whole-array hold leakage
.param clock_on=0
.include array_harness.inc
.include stimulus/leakage.ic

* reference from a stiff 50 Ohm source
vref vref_source 0 {vdd-0.25}
rref vref_source vref 50

* inputs idle, clock held low
vnext_re next_re 0 0
vnext_we next_we 0 0
vnext_a0 next_a0 0 0
vnext_a1 next_a1 0 0
vnext_a2 next_a2 0 0
vnext_a3 next_a3 0 0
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
save i(vdd) v(xarr.xcol0.xcell0_q) v(xarr.xcol15.xcell15_q) v(xarr.xcol8.xcell6_q) v(xarr.xcol1.xcell0_q) v(xarr.xcol15.xcell0_q) v(xarr.xcol8.xcell7_q)
tran 2n 1u 0 50n
rusage time

* nodes that .ic sets, for the shared check
set ic_bench = leakage
set ic_plots = ( tran1 )
set ic_time = 10n
set ic_nodes = ( xarr.xcol0.xcell0_q xarr.xcol15.xcell15_q xarr.xcol8.xcell6_q xarr.xcol1.xcell0_q xarr.xcol15.xcell0_q xarr.xcol8.xcell7_q )
set ic_levels = ( 0 0 0 vsup vsup vsup )
.endc
.include ic_check.inc
.control

* settled current over the last two windows
meas tran current_early avg i(vdd) from=0.6u to=0.8u
meas tran current_late avg i(vdd) from=0.8u to=1u
let drift = abs(current_late - current_early)/abs(current_late)
print drift

* print nothing unless the current has settled within 2 percent
if drift gt 0.02
  echo "leakage bench: hold current still moving, no figure"
  quit 1
else
  let leakage_per_bit_na = -current_late/256*1e9
  print leakage_per_bit_na
end
.endc
.end
