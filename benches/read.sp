* weyrbl read access, sense window and bitline shift
.param stored=0 unselected=0
.csparam vhalf={vdd/2}
.csparam vsaeg={0.1*vdd}
.param clock_on=1
.include array_harness.inc
.include stimulus/read.ic

* read row 5 from the second clock edge on
vnext_re next_re 0 {vdd}
vnext_we next_we 0 0
vnext_a0 next_a0 0 {vdd}
vnext_a1 next_a1 0 0
vnext_a2 next_a2 0 {vdd}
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
save v(xarr.rwl5) v(xarr.saeg) v(xarr.vrefi) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xarr.xcol0.rbl) v(xarr.xcol1.rbl) v(xarr.xcol2.rbl) v(xarr.xcol3.rbl) v(xarr.xcol4.rbl) v(xarr.xcol5.rbl) v(xarr.xcol6.rbl) v(xarr.xcol7.rbl)
+ v(xarr.xcol8.rbl) v(xarr.xcol9.rbl) v(xarr.xcol10.rbl) v(xarr.xcol11.rbl) v(xarr.xcol12.rbl) v(xarr.xcol13.rbl) v(xarr.xcol14.rbl) v(xarr.xcol15.rbl)

* four reads of row 5, one run each, leaving plots tran1 to tran4
foreach stored 0 1
  foreach unselected 0 1
    alterparam stored=$stored
    alterparam unselected=$unselected
    reset
    tran 20p 36n 0 100p
    rusage time
  end
end

* worst figures over the four runs
* Plots outlive the reloads, vectors in them do not, so the running worst values are control variables.
set access = 0
set window = 1
set shift = 0
foreach stored 0 1
  foreach unselected 0 1
    let index = 2*$stored + $unselected + 1
    set run = "$&index"
    let index = 2*$stored + 1
    set other = "$&index"
    setplot tran$run

    * access from RWL at its driver to Q
    meas tran rwl_rise when v(xarr.rwl5)=$&vhalf rise=1 from=20n
    foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      meas tran q_edge when v(q$column)=$&vhalf cross=1 from=20n
      let delay = q_edge - rwl_rise
      if delay gt $access
        set access = "$&delay"
      end
    end

    * window from RBL against VREFI just before SAEG rises
    meas tran sense_start when v(xarr.saeg)=$&vsaeg rise=1 from=20n
    let sense_at = sense_start - 20p
    meas tran vrefi find v(xarr.vrefi) at=$&sense_at
    foreach bitline xarr.xcol0.rbl xarr.xcol1.rbl xarr.xcol2.rbl xarr.xcol3.rbl xarr.xcol4.rbl xarr.xcol5.rbl xarr.xcol6.rbl xarr.xcol7.rbl xarr.xcol8.rbl xarr.xcol9.rbl xarr.xcol10.rbl xarr.xcol11.rbl xarr.xcol12.rbl xarr.xcol13.rbl xarr.xcol14.rbl xarr.xcol15.rbl
      meas tran rbl find v($bitline) at=$&sense_at
      let margin = (2*$stored - 1)*(rbl - vrefi)
      if margin lt $window
        set window = "$&margin"
      end

      * shift against the same bitline read with the other rows at 0
      if $unselected eq 1
        set rbl = "$&rbl"
        setplot tran$other
        meas tran other_start when v(xarr.saeg)=$&vsaeg rise=1 from=20n
        let other_at = other_start - 20p
        meas tran rbl_zero find v($bitline) at=$&other_at
        let difference = abs($rbl - rbl_zero)
        if difference gt $shift
          set shift = "$&difference"
        end
        setplot tran$run
      end
    end
  end
end

let read_access_ns = $access*1e9
let sense_window_mv = $window*1e3
let bitline_shift_mv = $shift*1e3
print read_access_ns
print sense_window_mv
print bitline_shift_mv
.endc
.end
