* weyrbl model, read current against a threshold step on each read-path device
.include header.spice
.include cells.spice
.include stepped.spice

* selected cell storing 0, RBL at the reference level
vdd vdd 0 {vdd}
vrwl rwl 0 {vdd}
vrwlb rwlb 0 0
vrbl rbl 0 {vdd-0.25}
xcell 0 rwl rwlb vdd vdd rbl vdd 0 weyrbl_bitcell_stepped

* hold the storage nodes at their rails, where a static cell with no write sits
vhold_q xcell.q 0 0
vhold_qb xcell.qb 0 {vdd}

.control
set num_threads=1
let vsup = @vdd[dc]
set devices = ( DEVICES )
set step = STEP

* the first pass steps the first device by nothing, which gives the nominal current
set pass = 0
foreach device $devices
  if $pass eq 0
    set amount = 0
  else
    set amount = $step
  end
  alter @v.xcell.vstep_{$device}[dc] = $amount
  op
  let current = -i(vrbl)
  echo "current $pass $device $amount $&current"
  alter @v.xcell.vstep_{$device}[dc] = 0
  let pass = $pass + 1
  set pass = "$&pass"
end
quit 0
.endc
.end
