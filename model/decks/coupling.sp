* weyrbl model, charge that the control edges couple into RBL
.include header.spice
.include cells.spice

* supplies, the bench logic on its own
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* precharge off at 1 ns, row 5 on at 3 ns, through the kit cells of the column read
vprecharge precharge_source 0 pwl(0 0 1n 0 1.1n {vdd})
xprecharge_drive pch_n precharge_source vbench 0 sg13g2_buf_4
vrow row_source 0 pwl(0 0 3n 0 3.1n {vdd})
xrow_drive rwl row_source vbench 0 sg13g2_buf_4
xsink_drive rwlb rwl vbench 0 sg13g2_inv_8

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

* charge into the held RBL over each edge, less the steady current after it
let current = i(vrbl)
meas tran precharge_steady find current at=2.9n
meas tran precharge_charge integ current from=0.9n to=2.9n
meas tran row_steady find current at=4.9n
meas tran row_charge integ current from=2.9n to=4.9n
let precharge_coulomb = precharge_charge - 2n*precharge_steady
let row_coulomb = row_charge - 2n*row_steady
echo "coupling $&precharge_coulomb $&row_coulomb"

* delay from RWL rising to the instant from which the final read current would give the same charge
let half = vsup/2
meas tran row_at when v(rwl)=$&half rise=1
let read_current = -i(vread)
meas tran read_final find read_current at=4.9n
meas tran read_charge integ read_current from=2.9n to=4.9n
let stack_delay = 4.9n - read_charge/read_final - row_at
echo "stack $&stack_delay"
quit 0
.endc
.end
