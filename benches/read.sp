* weyrbl read access, sense window and bitline shift
.param stored=0 unselected=0
.csparam vhalf={vdd/2}
.csparam vsaeg={0.1*vdd}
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

* worst figures over the four reads
setplot const
let access = 0
let window = 1e3
let shift = 0
let reference = vector(32)
let missed = 0

foreach stored 0 1
  foreach unselected 0 1
    alterparam stored=$stored
    alterparam unselected=$unselected
    reset
    tran 20p 40n 0 50p
    rusage time

    * access from RWL at its driver to the last Q of the word
    * A measure that misses keeps the value set before it, so -1 marks a missed event.
    let rwl_rise = -1
    let sense_start = -1
    meas tran rwl_rise when v(xarr.rwl5)=$&vhalf rise=1 from=20n
    meas tran sense_start when v(xarr.saeg)=$&vsaeg rise=1 from=20n
    if rwl_rise < 0 | sense_start < 0
      let const.missed = const.missed + 1
    end
    let sense_at = sense_start - 20p
    foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let q_edge = -1
      meas tran q_edge when v(q$column)=$&vhalf cross=1 from=20n
      if q_edge < 0
        let const.missed = const.missed + 1
      end
      let delay = q_edge - rwl_rise
      if delay > const.access
        let const.access = delay
      end

      * window just before SAEG, taken from RBL against VREFI
      meas tran rbl find v(xarr.xcol$column.rbl) at=$&sense_at
      meas tran vrefi find v(xarr.vrefi) at=$&sense_at
      let margin = (2*$stored - 1)*(rbl - vrefi)
      if margin < const.window
        let const.window = margin
      end

      * shift between the two unselected patterns
      let slot = 16*$stored + $column
      if $unselected = 0
        let const.reference[slot] = rbl
      else
        let difference = abs(rbl - const.reference[slot])
        if difference > const.shift
          let const.shift = difference
        end
      end
    end
  end
end

* print nothing when an event was missed, so the rows read as not measured
if const.missed > 0
  echo "read bench: $&const.missed events not found, no figures"
else
  let read_access_ns = const.access*1e9
  let sense_window_mv = const.window*1e3
  let bitline_shift_mv = const.shift*1e3
  print read_access_ns
  print sense_window_mv
  print bitline_shift_mv
end
.endc
.end
