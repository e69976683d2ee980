* weyrbl retention current
.param clock_on=0 stored=0
.include energy_harness.inc
.include stimulus/retention_leakage.inc
.param ret_start={vdd}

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

* VDDA forced and swept, cells at 0 or at VDDA, the other latches in their retention state
vlevel level 0 dc {vdd}
bforce xarr.vdda 0 i=0.05*(v(xarr.vdda)-v(level))
vhold_dc hold_dc 0 1

.control
set num_threads=1
let vsup = @vdd[dc]

* every cell at 0, then at 1
* The retention state is a DC one: VDDA settles where the clamp's current meets the array's,
* microseconds at fast and 105 C but up to a second in the cold, and VDDP where the periphery
* header's leakage meets the periphery's. The sweep finds VDDA's balance, where the forcing conductance
* carries nothing, and reads every current there.
set worst = 0
foreach stored 0 1
  alterparam stored=$stored
  reset
  let vsup = @vdd[dc]
  let top = vsup - 0.02
  let bottom = vsup - 0.6
  dc vlevel $&top $&bottom -0.01

  * VDDA stands above LEVEL while the clamp gives more than the array takes
  let offset = v(xarr.vdda) - v(level)
  let balance = 0
  meas dc balance when offset=0 cross=1
  if balance le 0
    echo "retention leakage bench: no balance of the clamp against the array with every cell at $stored"
    quit 1
  end

  * currents at the balance, a failed find keeping its placeholder
  let total = 1e30
  meas dc total find i(vdd) when offset=0 cross=1
  foreach meter cells canaries rwlb always_on control decoder drivers sense
    let $meter = 1e30
    meas dc $meter find i(v.xarr.vmeter_$meter) when offset=0 cross=1
    if abs($meter) gt 1e20
      echo "retention leakage bench: no $meter current at the balance"
      quit 1
    end
  end
  let vddp = 1e30
  let rwlb_level = 1e30
  meas dc vddp find v(xarr.vddp) when offset=0 cross=1
  meas dc rwlb_level find v(xarr.rwlb0) when offset=0 cross=1
  if abs(total) gt 1e20 or abs(vddp) gt 1e20 or abs(rwlb_level) gt 1e20
    echo "retention leakage bench: no VDD current, VDDP or RWLB at the balance"
    quit 1
  end

  * per bit, the periphery being what flows through its header into VDDP, and the clamp's share
  * what the clamp and the array headers give VDDA, all of it at the balance
  let total_na = -total/256*1e9
  let cells_na = (cells + canaries)/256*1e9
  let rwlb_na = rwlb/256*1e9
  let always_on_na = always_on/256*1e9
  let periphery_na = total_na - always_on_na - cells_na - rwlb_na
  let clamp_na = cells_na + rwlb_na
  let cells_at = $stored
  print cells_at total_na cells_na rwlb_na periphery_na always_on_na clamp_na balance vddp rwlb_level
  if total_na gt $worst
    set worst = "$&total_na"
    set keep = "$curplot"
  end
end

* the worse of the two
setplot $keep
let retention_per_bit_na = total_na
let cells_share_na = cells_na
let rwlb_share_na = rwlb_na
let periphery_share_na = periphery_na
let always_on_share_na = always_on_na
let clamp_current_na = clamp_na
let vdda_retention_v = balance
let vddp_v = vddp
let rwlb_v = rwlb_level
print retention_per_bit_na
print cells_share_na rwlb_share_na periphery_share_na always_on_share_na clamp_current_na
print vdda_retention_v vddp_v rwlb_v
.endc
.end
