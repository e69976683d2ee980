* weyrbl read access, sense window and bitline shift
.param stored=0 unselected=0
.csparam vhalf={vdd/2}
.csparam vsaeg={0.1*vdd}
.param clock_on=1
.param vref_below_vdd_mv=250
.include array_harness.inc
.include stimulus/read.ic

* reference from a stiff 50 Ohm source, vref_below_vdd_mv under VDD
vref vref_source 0 {vdd - vref_below_vdd_mv/1000}
rref vref_source vref 50

* read row 5, then row 15, the row farthest from the sense amplifiers, from the second clock edge on
vnext_re next_re 0 {vdd}
vnext_we next_we 0 0
vnext_a0 next_a0 0 {vdd}
vnext_a1 next_a1 0 pwl(0 0 15n 0 15.1n {vdd})
vnext_a2 next_a2 0 {vdd}
vnext_a3 next_a3 0 pwl(0 0 15n 0 15.1n {vdd})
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
save v(xarr.rwl5) v(xarr.rwl15) v(xarr.saeg) v(xarr.vrefi) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xarr.xcol0.rbl) v(xarr.xcol1.rbl) v(xarr.xcol2.rbl) v(xarr.xcol3.rbl) v(xarr.xcol4.rbl) v(xarr.xcol5.rbl) v(xarr.xcol6.rbl) v(xarr.xcol7.rbl)
+ v(xarr.xcol8.rbl) v(xarr.xcol9.rbl) v(xarr.xcol10.rbl) v(xarr.xcol11.rbl) v(xarr.xcol12.rbl) v(xarr.xcol13.rbl) v(xarr.xcol14.rbl) v(xarr.xcol15.rbl)
+ v(xarr.xcol0.xcell5_q) v(xarr.xcol1.xcell5_q) v(xarr.xcol2.xcell5_q) v(xarr.xcol3.xcell5_q) v(xarr.xcol4.xcell5_q) v(xarr.xcol5.xcell5_q) v(xarr.xcol6.xcell5_q) v(xarr.xcol7.xcell5_q)
+ v(xarr.xcol8.xcell5_q) v(xarr.xcol9.xcell5_q) v(xarr.xcol10.xcell5_q) v(xarr.xcol11.xcell5_q) v(xarr.xcol12.xcell5_q) v(xarr.xcol13.xcell5_q) v(xarr.xcol14.xcell5_q) v(xarr.xcol15.xcell5_q)
+ v(xarr.xcol0.xcell15_q) v(xarr.xcol1.xcell15_q) v(xarr.xcol2.xcell15_q) v(xarr.xcol3.xcell15_q) v(xarr.xcol4.xcell15_q) v(xarr.xcol5.xcell15_q) v(xarr.xcol6.xcell15_q) v(xarr.xcol7.xcell15_q)
+ v(xarr.xcol8.xcell15_q) v(xarr.xcol9.xcell15_q) v(xarr.xcol10.xcell15_q) v(xarr.xcol11.xcell15_q) v(xarr.xcol12.xcell15_q) v(xarr.xcol13.xcell15_q) v(xarr.xcol14.xcell15_q) v(xarr.xcol15.xcell15_q)
+ v(xarr.xcol0.xcell0_q) v(xarr.xcol7.xcell10_q) v(xarr.xcol15.xcell3_q) v(xarr.xcol0.xsense_qi) v(xarr.xcol15.xsense_qi)
+ v(clk) v(xarr.vddp) v(xarr.vdda)

* four runs of two reads each, leaving the plots tran1 to tran4
* Row 5 holds the stored word and row 15 its inverse, so Q toggles at both reads.
foreach stored 0 1
  foreach unselected 0 1
    alterparam stored=$stored
    alterparam unselected=$unselected
    reset
    tran 20p 56n 0 100p
    rusage time

    * levels that .ic set in this run
    let stored_level = vsup*$stored
    let inverse_level = vsup*(1 - $stored)
    let unselected_level = vsup*$unselected
  end
end

* nodes that .ic sets, for the shared check
set ic_bench = read
set ic_plots = ( tran1 tran2 tran3 tran4 )
set ic_time = 1n
set ic_nodes = ( )
set ic_levels = ( )
foreach node xarr.xcol0.xcell5_q xarr.xcol1.xcell5_q xarr.xcol2.xcell5_q xarr.xcol3.xcell5_q xarr.xcol4.xcell5_q xarr.xcol5.xcell5_q xarr.xcol6.xcell5_q xarr.xcol7.xcell5_q xarr.xcol8.xcell5_q xarr.xcol9.xcell5_q xarr.xcol10.xcell5_q xarr.xcol11.xcell5_q xarr.xcol12.xcell5_q xarr.xcol13.xcell5_q xarr.xcol14.xcell5_q xarr.xcol15.xcell5_q
  set ic_nodes = ( $ic_nodes $node )
  set ic_levels = ( $ic_levels stored_level )
end
foreach node xarr.xcol0.xcell15_q xarr.xcol1.xcell15_q xarr.xcol2.xcell15_q xarr.xcol3.xcell15_q xarr.xcol4.xcell15_q xarr.xcol5.xcell15_q xarr.xcol6.xcell15_q xarr.xcol7.xcell15_q xarr.xcol8.xcell15_q xarr.xcol9.xcell15_q xarr.xcol10.xcell15_q xarr.xcol11.xcell15_q xarr.xcol12.xcell15_q xarr.xcol13.xcell15_q xarr.xcol14.xcell15_q xarr.xcol15.xcell15_q xarr.xcol0.xsense_qi xarr.xcol15.xsense_qi
  set ic_nodes = ( $ic_nodes $node )
  set ic_levels = ( $ic_levels inverse_level )
end
foreach node xarr.xcol0.xcell0_q xarr.xcol7.xcell10_q xarr.xcol15.xcell3_q
  set ic_nodes = ( $ic_nodes $node )
  set ic_levels = ( $ic_levels unselected_level )
end
.endc
.include ic_check.inc
.control
* worst figures over the four runs, and the worst of each row
* Read 1 is row 5 and read 2 is row 15. The running figures are control variables, because
* vectors do not outlive a change of plot.
set access = 0
set window = 1
set shift = 0
set clock_to_q = 0

* largest drop of the gated supplies below VDD through both reads of every run
set drop = 0
foreach run 1 2 3 4
  setplot tran$run
  meas tran vddp_low min v(xarr.vddp) from=20n
  meas tran vdda_low min v(xarr.vdda) from=20n
  let run_drop = vsup - vddp_low
  if vsup - vdda_low gt run_drop
    let run_drop = vsup - vdda_low
  end
  if run_drop gt $drop
    set drop = "$&run_drop"
  end
end
let supply_drop_mv = $drop*1e3
print supply_drop_mv
foreach read 1 2
  set row_access = 0
  set row_window = 1
  set row_shift = 0
  foreach stored 0 1
    foreach unselected 0 1
      let index = 2*$stored + $unselected + 1
      set run = "$&index"
      let index = 2*$stored + 1
      set other = "$&index"
      setplot tran$run
      let value = ($read eq 1)*$stored + ($read eq 2)*(1 - $stored)

      * access from RWL at its driver to Q
      if $read eq 1
        meas tran rwl_rise when v(xarr.rwl5)=$&vhalf rise=1 from=20n
      else
        meas tran rwl_rise when v(xarr.rwl15)=$&vhalf rise=1 from=40n
      end

      * CLK edge at the macro pin that starts this read
      * A failed measure keeps its old value, so each edge starts from -1 and is checked.
      let clock_rise = -1
      if $read eq 1
        meas tran clock_rise when v(clk)=$&vhalf rise=1 from=20n
      else
        meas tran clock_rise when v(clk)=$&vhalf rise=1 from=40n
      end
      if clock_rise lt 0
        echo "read bench: no CLK edge for read $read in run $run"
        quit 1
      end

      foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let q_edge = -1
        meas tran q_edge when v(q$column)=$&vhalf cross=$read from=20n
        let delay = q_edge - rwl_rise
        if delay gt $row_access
          set row_access = "$&delay"
        end

        * clock to Q, only from an edge inside this read's cycle
        let clock_delay = q_edge - clock_rise
        if q_edge lt 0 or clock_delay le 0 or clock_delay ge 20n
          echo "read bench: q$column does not toggle in read $read of run $run"
          quit 1
        end
        if clock_delay gt $clock_to_q
          set clock_to_q = "$&clock_delay"
        end
      end

      * window from RBL against VREFI just before SAEG rises
      meas tran sense_start when v(xarr.saeg)=$&vsaeg rise=$read from=20n
      let sense_at = sense_start - 20p
      meas tran vrefi find v(xarr.vrefi) at=$&sense_at
      foreach bitline xarr.xcol0.rbl xarr.xcol1.rbl xarr.xcol2.rbl xarr.xcol3.rbl xarr.xcol4.rbl xarr.xcol5.rbl xarr.xcol6.rbl xarr.xcol7.rbl xarr.xcol8.rbl xarr.xcol9.rbl xarr.xcol10.rbl xarr.xcol11.rbl xarr.xcol12.rbl xarr.xcol13.rbl xarr.xcol14.rbl xarr.xcol15.rbl
        meas tran rbl find v($bitline) at=$&sense_at
        let margin = (2*value - 1)*(rbl - vrefi)
        if margin lt $row_window
          set row_window = "$&margin"
        end

        * shift against the same bitline read with the other rows at 0
        if $unselected eq 1
          set rbl = "$&rbl"
          setplot tran$other
          meas tran other_start when v(xarr.saeg)=$&vsaeg rise=$read from=20n
          let other_at = other_start - 20p
          meas tran rbl_zero find v($bitline) at=$&other_at
          let difference = abs($rbl - rbl_zero)
          if difference gt $row_shift
            set row_shift = "$&difference"
          end
          setplot tran$run
        end
      end
    end
  end

  * figures of this row
  let row = 5 + 10*($read eq 2)
  set row = "$&row"
  let read_access_ns_row$row = $row_access*1e9
  let sense_window_mv_row$row = $row_window*1e3
  let bitline_shift_mv_row$row = $row_shift*1e3
  print read_access_ns_row$row sense_window_mv_row$row bitline_shift_mv_row$row
  if $row_access gt $access
    set access = $row_access
  end
  if $row_window lt $window
    set window = $row_window
  end
  if $row_shift gt $shift
    set shift = $row_shift
  end
end

let read_access_ns = $access*1e9
let sense_window_mv = $window*1e3
let bitline_shift_mv = $shift*1e3
print read_access_ns
print sense_window_mv
print bitline_shift_mv
let clock_to_q_ns = $clock_to_q*1e9
print clock_to_q_ns
.endc
.end
