* weyrbl column read against its unselected data
.param stored=0 unselected=0
.csparam vsaeg={0.1*vdd}
.include ../cells/weyrbl_bitcell.sp
.include ../cells/weyrbl_precharge.sp
.include ../cells/weyrbl_sense.sp
.include ../cells/weyrbl_column.sp
.include stimulus/column.ic

* supplies, the bench logic on its own
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* precharge until 5 ns, row 5 from 6 ns, sense phase from 8 ns, through kit cells
vprecharge precharge_source 0 pwl(0 0 5n 0 5.1n {vdd})
xprecharge_drive pch_n precharge_source vbench 0 sg13g2_buf_4
vrow row_source 0 pwl(0 0 6n 0 6.1n {vdd})
xrow_drive rwl5 row_source vbench 0 sg13g2_buf_4
xsink_drive rwlb5 rwl5 vbench 0 sg13g2_inv_8
vsae sae_source 0 pwl(0 0 8n 0 8.1n {vdd})
xsae_drive saeg sae_source vbench 0 sg13g2_buf_2

* reference, 50 Ohm into one column's share of the array's network
* Sixteen times the resistor and a sixteenth of the capacitor keep the array's 2 ns and the
* array's balance of kickback between RBL and VREFI.
vref vref_source 0 {vdd-0.25}
rref vref_source vref 50
xreference_r vref vrefi 0 rppd w=1u l=296u
xreference_c vrefi 0 cap_cmim w=4.375u l=4.375u

* column on one supply, unselected rows idle, write port off
xdut 0 0 0 0 0 rwl5 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 rwl5 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd rwlb5 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd pch_n saeg vrefi qb vdd vdd 0 weyrbl_column

* one gate load on QB, whose output is the bit read
xload q qb vbench 0 sg13g2_inv_1

.control
set num_threads=1
let vsup = @vdd[dc]
save v(xdut.rbl) v(vrefi) v(saeg) v(q) v(xdut.xcell5.q) v(xdut.xcell0.q) v(xdut.xcell15.q)

* four reads, one run each, leaving the plots tran1 to tran4
foreach stored 0 1
  foreach unselected 0 1
    alterparam stored=$stored
    alterparam unselected=$unselected
    reset
    tran 10p 12n 0 50p
    rusage time

    * levels that .ic set in this run
    let stored_level = vsup*$stored
    let unselected_level = vsup*$unselected
  end
end

* nodes that .ic sets, for the shared check
set ic_bench = column
set ic_plots = ( tran1 tran2 tran3 tran4 )
set ic_time = 1n
set ic_nodes = ( xdut.xcell5.q xdut.xcell0.q xdut.xcell15.q )
set ic_levels = ( stored_level unselected_level unselected_level )
.endc
.include ic_check.inc
.control

* check that each read returned the stored bit
foreach stored 0 1
  foreach unselected 0 1
    let index = 2*$stored + $unselected + 1
    set run = "$&index"
    setplot tran$run
    meas tran q_read find v(q) at=11.5n
    if abs(q_read - $stored*vsup) gt 0.2*vsup
      echo "column bench: read $stored with unselected $unselected returned the wrong bit"
      quit 1
    end
  end
end

* window and shift at the sense instant
set window = 1
set shift = 0
foreach stored 0 1
  foreach unselected 0 1
    let index = 2*$stored + $unselected + 1
    set run = "$&index"
    setplot tran$run
    meas tran sense_start when v(saeg)=$&vsaeg rise=1
    let sense_at = sense_start - 20p
    meas tran rbl find v(xdut.rbl) at=$&sense_at
    meas tran vrefi find v(vrefi) at=$&sense_at
    let margin = (2*$stored - 1)*(rbl - vrefi)
    if margin lt $window
      set window = "$&margin"
    end
    if $unselected eq 1
      set rbl = "$&rbl"
      let index = 2*$stored + 1
      set other = "$&index"
      setplot tran$other
      meas tran other_start when v(saeg)=$&vsaeg rise=1
      let other_at = other_start - 20p
      meas tran rbl_zero find v(xdut.rbl) at=$&other_at
      let difference = abs($rbl - rbl_zero)
      if difference gt $shift
        set shift = "$&difference"
      end
    end
  end
end

let sense_window_mv = $window*1e3
let bitline_shift_mv = $shift*1e3
print sense_window_mv
print bitline_shift_mv
.endc
.end
