* weyrbl model, sense amplifier offset against a threshold step on each device
.include header.spice
.include cells.spice
.include stepped.spice

* supplies, the bench logic on its own
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* one sense phase through a kit buffer
vsae sae_source 0 pulse(0 {vdd} 1n 50p 50p 3n 20n)
xsae saeg sae_source vbench 0 sg13g2_buf_4
xwire_saeg saeg 0 cparasitic c=12f

* both inputs through one column's share of the reference network, the same on either side
vpositive positive_source 0 {vdd-0.25}
xpositive_r positive_source inp 0 rppd w=1u l=296u
xpositive_c inp 0 cap_cmim w=4.375u l=4.375u
vnegative negative_source 0 {vdd-0.25}
xnegative_r negative_source inn 0 rppd w=1u l=296u
xnegative_c inn 0 cap_cmim w=4.375u l=4.375u

* stepped copy of the sense amplifier, QB through the isolation NOR into a one-gate load
xdut inp inn saeg qb vdd 0 weyrbl_sense_stepped
xisolation qb 0 q vdd 0 weyrbl_nor2
xload qn q vbench 0 sg13g2_inv_1
.ic v(xdut.qi)=0 v(qb)={vdd}

.control
set num_threads=1
let vsup = @vdd[dc]
set devices = ( DEVICES )
set step = STEP

* integration time of the nominal amplifier, from SAEG to the first MID node at VDD/2
let level = vsup - 0.25 + 0.01
alter vpositive dc = $&level
tran 10p 3n
let half = vsup/2
meas tran saeg_at when v(saeg)=$&half rise=1
meas tran mid_at when v(xdut.midp)=$&half fall=1
let integration = mid_at - saeg_at
echo "integration $&integration"

* bisect the trip point, first with no step, then with each device stepped alone
* The first pass steps the first device by nothing, which gives the nominal trip point.
set pass = 0
foreach device $devices
  if $pass eq 0
    set amount = 0
  else
    set amount = $step
  end
  alter @v.xdut.vstep_{$device}[dc] = $amount
  set low = -0.03
  set high = 0.03
  set trial = 0
  while $trial lt 11
    let middle = ($low + $high)/2
    set middle = "$&middle"
    let level = vsup - 0.25 + $middle
    alter vpositive dc = $&level
    tran 10p 3n
    meas tran q_end find v(q) at=2.9n
    if q_end gt 0.5*vsup
      set high = "$middle"
    else
      set low = "$middle"
    end
    let trial = $trial + 1
    set trial = "$&trial"
  end
  if $low eq -0.03
    echo "sense offset: $device below the search range"
    quit 1
  end
  if $high eq 0.03
    echo "sense offset: $device above the search range"
    quit 1
  end
  let trip = ($low + $high)/2
  echo "trip $pass $device $amount $&trip"
  alter @v.xdut.vstep_{$device}[dc] = 0
  let pass = $pass + 1
  set pass = "$&pass"
end
quit 0
.endc
.end
