* weyrbl model, charge that the control edges couple into RBL
.include header.spice
.include cells.spice

* supplies, the bench logic on its own
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* PCH_N, RWL and RWLB of row 5 as the macro's read drove them, RWL crossing VDD/2 at 3 ns
* The edges are replayed from the whole array at the corner, because the row line's load and the
* decoder's two paths set them, and no driver of one cell would.
.include row_edges.spice

* RBL held at VDD, one precharge and one cell storing 1, which draws no read current
vrbl rbl 0 {vdd}
xprecharge rbl pch_n vdd weyrbl_precharge
xcell 0 rwl rwlb vdd vdd rbl vdd 0 weyrbl_bitcell
.ic v(xcell.q)={vdd} v(xcell.qb)=0

* a second cell on the same row storing 0, its RBL held at VDD, for the turn-on of its read current
vread read 0 {vdd}
xreading 0 rwl rwlb vdd vdd read vdd 0 weyrbl_bitcell
.ic v(xreading.q)=0 v(xreading.qb)={vdd}

.control
set num_threads=1
let vsup = @vdd[dc]
tran 5p 5n 0 20p

* stop unless the cell holds 1
meas tran level find v(xcell.q) at=0.5n
if level lt 0.8*vsup
  echo "coupling bench: the cell is not at 1"
  quit 1
end

* charge into the held RBL over each edge, less the steady current before and after the row edge
* The row edge starts where RWL leaves ground, since at fast the replayed RWL already rises
* before 2.9 ns and a steady current taken there carried its edge.
let current = i(vrbl)
let quiet = 0.05*vsup
let row_start = -1
meas tran row_start when v(rwl)=$&quiet rise=1
if row_start lt 1n
  echo "coupling bench: RWL does not leave ground after the precharge edge"
  quit 1
end
meas tran idle_current find current at=0.5n
meas tran row_steady find current at=4.9n
meas tran precharge_charge integ current from=0.5n to=$&row_start
meas tran row_charge integ current from=$&row_start to=4.9n
let precharge_coulomb = precharge_charge - (row_start - 0.5n)*idle_current
let row_coulomb = row_charge - (4.9n - row_start)*row_steady
echo "coupling $&precharge_coulomb $&row_coulomb"

* delay from RWL rising to the instant from which the final read current would give the same charge
* The final current is taken 100 ps after RWL settles, before the word's falling bitlines ease
* the replayed RWLB bounce.
let half = vsup/2
let settle = 0.98*vsup
let row_at = -1
let settled_at = -1
meas tran row_at when v(rwl)=$&half rise=1
meas tran settled_at when v(rwl)=$&settle rise=1
if row_at lt 0 or settled_at lt 0 or settled_at gt 4.8n
  echo "coupling bench: RWL does not rise and settle"
  quit 1
end
let final_at = settled_at + 0.1n
let read_current = -i(vread)
meas tran read_final find read_current at=$&final_at
meas tran read_charge integ read_current from=2.9n to=$&final_at
let stack_delay = final_at - read_charge/read_final - row_at
echo "stack $&stack_delay"

* delay from RWL falling to the instant at which the final read current would stop to give the
* whole pulse's charge
let fall_at = -1
meas tran fall_at when v(rwl)=$&half fall=1
if fall_at lt settled_at
  echo "coupling bench: RWL does not fall within the replayed edges"
  quit 1
end
meas tran pulse_charge integ read_current from=2.9n to=4.9n
let stop_delay = row_at + stack_delay + pulse_charge/read_final - fall_at
echo "stop $&stop_delay"
quit 0
.endc
.end
