* weyrbl read energy by supply branch
.csparam vhalf={vdd/2}
.param clock_on=1
.include energy_harness.inc
.include stimulus/energy.ic

* reference from a stiff 50 Ohm source
vref vref_source 0 {vdd-0.25}
rref vref_source vref 50

* read row 3, row 12, then row 3 again from the second clock edge on
vnext_re next_re 0 pwl(0 {vdd} 55n {vdd} 55.1n 0)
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
save i(vdd) i(v.xarr.vmeter_control) i(v.xarr.vmeter_decoder) i(v.xarr.vmeter_drivers) i(v.xarr.vmeter_sense) i(v.xarr.vmeter_rwlb) i(v.xarr.vmeter_cells) i(v.xarr.vmeter_canaries) i(v.xarr.vmeter_always_on) i(vref) v(vdd) v(vref_source) v(q0) v(q15) v(xarr.xcol0.xcell3_q) v(xarr.xcol8.xcell3_q) v(xarr.xcol15.xcell3_q) v(xarr.xcol0.xcell12_q) v(xarr.xcol8.xcell12_q) v(xarr.xcol15.xcell12_q) v(xarr.xcol0.xcell0_q) v(xarr.xcol1.xcell0_q)
tran 20p 85n 0 50p
rusage time

* nodes that .ic sets, for the shared check
set ic_bench = energy
set ic_plots = ( tran1 )
set ic_time = 1n
set ic_nodes = ( xarr.xcol0.xcell3_q xarr.xcol8.xcell3_q xarr.xcol15.xcell3_q xarr.xcol0.xcell0_q xarr.xcol0.xcell12_q xarr.xcol8.xcell12_q xarr.xcol15.xcell12_q xarr.xcol1.xcell0_q )
set ic_levels = ( 0 0 0 0 vsup vsup vsup vsup )
.endc
.include ic_check.inc
.control

* check that both reads toggled Q
* A measure that finds no edge voids the run, so a read that fails gives no figure.
meas tran rise_q0 when v(q0)=$&vhalf rise=1 from=45n to=65n
meas tran fall_q0 when v(q0)=$&vhalf fall=1 from=65n to=85n
meas tran rise_q15 when v(q15)=$&vhalf rise=1 from=45n to=65n
meas tran fall_q15 when v(q15)=$&vhalf fall=1 from=65n to=85n

* VDD charge of the macro and of each supply branch over both read cycles
* The power block's own share (VDDP decoupling, headers and clamp) is what the branches leave of VDD.
* The zero-volt meters in the array's supply branches cost about twenty times the CPU time of a
* timepoint of the plain array, so this bench runs outside CI and the energy bench holds the row.
* A measure that fails keeps the 1e30 placeholder and stops the run.
meas tran supply avg v(vdd) from=45n to=85n
meas tran reference_level avg v(vref_source) from=45n to=85n
let one_vdd = 1e30
let zero_vdd = 1e30
let one_vref = 1e30
let zero_vref = 1e30
meas tran one_vdd integ i(vdd) from=45n to=65n
meas tran zero_vdd integ i(vdd) from=65n to=85n
meas tran one_vref integ i(vref) from=45n to=65n
meas tran zero_vref integ i(vref) from=65n to=85n
let one_power = one_vdd
let zero_power = zero_vdd
foreach meter control decoder drivers sense rwlb cells canaries always_on
  let one_$meter = 1e30
  let zero_$meter = 1e30
  meas tran one_$meter integ i(v.xarr.vmeter_$meter) from=45n to=65n
  meas tran zero_$meter integ i(v.xarr.vmeter_$meter) from=65n to=85n
  if abs(one_$meter) gt 1e20 or abs(zero_$meter) gt 1e20
    echo "energy blocks bench: no charge through the $meter meter"
    quit 1
  end
  let one_power = one_power + one_$meter
  let zero_power = zero_power + zero_$meter
end
if abs(one_vdd) gt 1e20 or abs(zero_vdd) gt 1e20 or abs(one_vref) gt 1e20 or abs(zero_vref) gt 1e20
  echo "energy blocks bench: no charge from VDD or VREF"
  quit 1
end

* the meters read the branch current into each block, VDD's source the current out of it
let energy_one = -one_vdd*supply*1e12
let energy_zero = -zero_vdd*supply*1e12
print energy_one energy_zero

* worse of the two reads, and its branches
let worse = energy_zero gt energy_one
let read_energy_pj = worse*energy_zero + (1 - worse)*energy_one
foreach meter control decoder drivers sense rwlb cells canaries always_on
  let ${meter}_energy_pj = (worse*zero_$meter + (1 - worse)*one_$meter)*supply*1e12
end
let power_energy_pj = read_energy_pj - (control_energy_pj + decoder_energy_pj + drivers_energy_pj + sense_energy_pj + rwlb_energy_pj + cells_energy_pj + canaries_energy_pj + always_on_energy_pj)
let vref_energy_pj = -(worse*zero_vref + (1 - worse)*one_vref)*reference_level*1e12
print read_energy_pj
print control_energy_pj decoder_energy_pj drivers_energy_pj sense_energy_pj rwlb_energy_pj cells_energy_pj canaries_energy_pj always_on_energy_pj power_energy_pj vref_energy_pj
.endc
.end
