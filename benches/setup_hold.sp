* weyrbl input register setup and hold
.param edge0=30n edge1=30n edge2=30n edge3=30n edge4=30n edge5=30n edge6=30n edge7=30n
.csparam vhalf={vdd/2}

* macro cells
.include ../cells/weyrbl_inv.sp
.include ../cells/weyrbl_nand2.sp
.include ../cells/weyrbl_nand3.sp
.include ../cells/weyrbl_flop.sp
.include ../cells/weyrbl_write_driver.sp
.include ../cells/weyrbl_decoder.sp
.include ../cells/weyrbl_control.sp

* supplies, the bench logic on its own
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* clock through a kit buffer, as in the array harness
vclock clock_drive 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclock clock_drive clock_source 50
xclock clk clock_source vbench 0 sg13g2_buf_8

* inputs under test, each from a kit buffer
* The CLK edge at 5 ns loads the old value. Setup inputs then change once, at edgeN. Hold inputs
* take the new value at 15 ns and change back at edgeN, which must come too late to be captured.
vdata_a0 drive_a0 0 pwl(0 0 {edge0} 0 {edge0+100p} {vdd})
vdata_a1 drive_a1 0 pwl(0 {vdd} {edge1} {vdd} {edge1+100p} 0)
vdata_d0 drive_d0 0 pwl(0 0 {edge2} 0 {edge2+100p} {vdd})
vdata_d1 drive_d1 0 pwl(0 {vdd} {edge3} {vdd} {edge3+100p} 0)
vdata_a2 drive_a2 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 {edge4} 0 {edge4+100p} {vdd})
vdata_a3 drive_a3 0 pwl(0 0 15n 0 15.1n {vdd} {edge5} {vdd} {edge5+100p} 0)
vdata_d2 drive_d2 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 {edge6} 0 {edge6+100p} {vdd})
vdata_d3 drive_d3 0 pwl(0 0 15n 0 15.1n {vdd} {edge7} {vdd} {edge7+100p} 0)
rdata_a0 drive_a0 source_a0 50
rdata_a1 drive_a1 source_a1 50
rdata_a2 drive_a2 source_a2 50
rdata_a3 drive_a3 source_a3 50
rdata_d0 drive_d0 source_d0 50
rdata_d1 drive_d1 source_d1 50
rdata_d2 drive_d2 source_d2 50
rdata_d3 drive_d3 source_d3 50
xbuffer_a0 a0 source_a0 vbench 0 sg13g2_buf_1
xbuffer_a1 a1 source_a1 vbench 0 sg13g2_buf_1
xbuffer_a2 a2 source_a2 vbench 0 sg13g2_buf_1
xbuffer_a3 a3 source_a3 vbench 0 sg13g2_buf_1
xbuffer_d0 d0 source_d0 vbench 0 sg13g2_buf_1
xbuffer_d1 d1 source_d1 vbench 0 sg13g2_buf_1
xbuffer_d2 d2 source_d2 vbench 0 sg13g2_buf_1
xbuffer_d3 d3 source_d3 vbench 0 sg13g2_buf_1

* control and decoder as in the array, idle cycles
vsae sae 0 0
vre re 0 0
vwe we 0 0
xcontrol clk sae re we a0 a1 a2 a3 aq0 aq1 aq2 aq3 rden wren wen saeg pch_n vdd 0 weyrbl_control
xdecoder aq0 aq1 aq2 aq3 rden wren wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 0 vdd vdd vdd 0 weyrbl_decoder

* all sixteen write drivers, which load CLK and WEN as in the array
xdriver0 d0 clk wen 0 bl0 blb0 vdd 0 weyrbl_write_driver
xdriver1 d1 clk wen 0 bl1 blb1 vdd 0 weyrbl_write_driver
xdriver2 d2 clk wen 0 bl2 blb2 vdd 0 weyrbl_write_driver
xdriver3 d3 clk wen 0 bl3 blb3 vdd 0 weyrbl_write_driver
xdriver4 0 clk wen 0 bl4 blb4 vdd 0 weyrbl_write_driver
xdriver5 0 clk wen 0 bl5 blb5 vdd 0 weyrbl_write_driver
xdriver6 0 clk wen 0 bl6 blb6 vdd 0 weyrbl_write_driver
xdriver7 0 clk wen 0 bl7 blb7 vdd 0 weyrbl_write_driver
xdriver8 0 clk wen 0 bl8 blb8 vdd 0 weyrbl_write_driver
xdriver9 0 clk wen 0 bl9 blb9 vdd 0 weyrbl_write_driver
xdriver10 0 clk wen 0 bl10 blb10 vdd 0 weyrbl_write_driver
xdriver11 0 clk wen 0 bl11 blb11 vdd 0 weyrbl_write_driver
xdriver12 0 clk wen 0 bl12 blb12 vdd 0 weyrbl_write_driver
xdriver13 0 clk wen 0 bl13 blb13 vdd 0 weyrbl_write_driver
xdriver14 0 clk wen 0 bl14 blb14 vdd 0 weyrbl_write_driver
xdriver15 0 clk wen 0 bl15 blb15 vdd 0 weyrbl_write_driver

* array wire loads
xwire_clk clk 0 cparasitic c=12f
xwire_wen wen 0 cparasitic c=12f

* columns as lumped loads
* Each is the extracted column's line capacitance times sixteen, plus the cell gates or
* junctions on it, rounded. They load outputs that lie past the registers.
xrow_wl0 wl0 0 cparasitic c=75f
xrow_rwl0 rwl0 0 cparasitic c=95f
xrow_rwlb0 rwlb0 0 cparasitic c=55f
xrow_wl1 wl1 0 cparasitic c=75f
xrow_rwl1 rwl1 0 cparasitic c=95f
xrow_rwlb1 rwlb1 0 cparasitic c=55f
xrow_wl2 wl2 0 cparasitic c=75f
xrow_rwl2 rwl2 0 cparasitic c=95f
xrow_rwlb2 rwlb2 0 cparasitic c=55f
xrow_wl3 wl3 0 cparasitic c=75f
xrow_rwl3 rwl3 0 cparasitic c=95f
xrow_rwlb3 rwlb3 0 cparasitic c=55f
xrow_wl4 wl4 0 cparasitic c=75f
xrow_rwl4 rwl4 0 cparasitic c=95f
xrow_rwlb4 rwlb4 0 cparasitic c=55f
xrow_wl5 wl5 0 cparasitic c=75f
xrow_rwl5 rwl5 0 cparasitic c=95f
xrow_rwlb5 rwlb5 0 cparasitic c=55f
xrow_wl6 wl6 0 cparasitic c=75f
xrow_rwl6 rwl6 0 cparasitic c=95f
xrow_rwlb6 rwlb6 0 cparasitic c=55f
xrow_wl7 wl7 0 cparasitic c=75f
xrow_rwl7 rwl7 0 cparasitic c=95f
xrow_rwlb7 rwlb7 0 cparasitic c=55f
xrow_wl8 wl8 0 cparasitic c=75f
xrow_rwl8 rwl8 0 cparasitic c=95f
xrow_rwlb8 rwlb8 0 cparasitic c=55f
xrow_wl9 wl9 0 cparasitic c=75f
xrow_rwl9 rwl9 0 cparasitic c=95f
xrow_rwlb9 rwlb9 0 cparasitic c=55f
xrow_wl10 wl10 0 cparasitic c=75f
xrow_rwl10 rwl10 0 cparasitic c=95f
xrow_rwlb10 rwlb10 0 cparasitic c=55f
xrow_wl11 wl11 0 cparasitic c=75f
xrow_rwl11 rwl11 0 cparasitic c=95f
xrow_rwlb11 rwlb11 0 cparasitic c=55f
xrow_wl12 wl12 0 cparasitic c=75f
xrow_rwl12 rwl12 0 cparasitic c=95f
xrow_rwlb12 rwlb12 0 cparasitic c=55f
xrow_wl13 wl13 0 cparasitic c=75f
xrow_rwl13 rwl13 0 cparasitic c=95f
xrow_rwlb13 rwlb13 0 cparasitic c=55f
xrow_wl14 wl14 0 cparasitic c=75f
xrow_rwl14 rwl14 0 cparasitic c=95f
xrow_rwlb14 rwlb14 0 cparasitic c=55f
xrow_wl15 wl15 0 cparasitic c=75f
xrow_rwl15 rwl15 0 cparasitic c=95f
xrow_rwlb15 rwlb15 0 cparasitic c=55f
xcolumn_bl0 bl0 0 cparasitic c=10f
xcolumn_blb0 blb0 0 cparasitic c=15f
xcolumn_bl1 bl1 0 cparasitic c=10f
xcolumn_blb1 blb1 0 cparasitic c=15f
xcolumn_bl2 bl2 0 cparasitic c=10f
xcolumn_blb2 blb2 0 cparasitic c=15f
xcolumn_bl3 bl3 0 cparasitic c=10f
xcolumn_blb3 blb3 0 cparasitic c=15f
xcolumn_bl4 bl4 0 cparasitic c=10f
xcolumn_blb4 blb4 0 cparasitic c=15f
xcolumn_bl5 bl5 0 cparasitic c=10f
xcolumn_blb5 blb5 0 cparasitic c=15f
xcolumn_bl6 bl6 0 cparasitic c=10f
xcolumn_blb6 blb6 0 cparasitic c=15f
xcolumn_bl7 bl7 0 cparasitic c=10f
xcolumn_blb7 blb7 0 cparasitic c=15f
xcolumn_bl8 bl8 0 cparasitic c=10f
xcolumn_blb8 blb8 0 cparasitic c=15f
xcolumn_bl9 bl9 0 cparasitic c=10f
xcolumn_blb9 blb9 0 cparasitic c=15f
xcolumn_bl10 bl10 0 cparasitic c=10f
xcolumn_blb10 blb10 0 cparasitic c=15f
xcolumn_bl11 bl11 0 cparasitic c=10f
xcolumn_blb11 blb11 0 cparasitic c=15f
xcolumn_bl12 bl12 0 cparasitic c=10f
xcolumn_blb12 blb12 0 cparasitic c=15f
xcolumn_bl13 bl13 0 cparasitic c=10f
xcolumn_blb13 blb13 0 cparasitic c=15f
xcolumn_bl14 bl14 0 cparasitic c=10f
xcolumn_blb14 blb14 0 cparasitic c=15f
xcolumn_bl15 bl15 0 cparasitic c=10f
xcolumn_blb15 blb15 0 cparasitic c=15f
xcolumn_pch_n pch_n 0 cparasitic c=75f
xcolumn_saeg saeg 0 cparasitic c=185f

.control
set num_threads=1
let vsup = @vdd[dc]
save v(clk) v(a0) v(a1) v(a2) v(a3) v(d0) v(d1) v(d2) v(d3) v(aq0) v(aq1) v(aq2) v(aq3) v(xdriver0.dq) v(xdriver1.dq) v(xdriver2.dq) v(xdriver3.dq)

* cases, one register each: setup on a rising and a falling edge, then hold, address and data
set pins = ( a0 a1 d0 d1 a2 a3 d2 d3 )
set captures = ( aq0 aq1 xdriver0.dq xdriver1.dq aq2 aq3 xdriver2.dq xdriver3.dq )
set edges = ( rise fall rise fall rise fall rise fall )
set names = ( setup_address_rise_ns setup_address_fall_ns setup_data_rise_ns setup_data_fall_ns hold_address_rise_ns hold_address_fall_ns hold_data_rise_ns hold_data_fall_ns )
let before = vector(8)*0
let before[1] = 1
let before[3] = 1
let before[4] = 1
let before[6] = 1
let after = 1 - before

* search state, kept in the constant plot because each run opens a plot of its own
* A larger offset passes in every case. The data edge lies offset before CLK for setup
* and offset after CLK for hold.
let direction = vector(8)*0 - 1
let direction[4] = 1
let direction[5] = 1
let direction[6] = 1
let direction[7] = 1
let low = vector(8)*0 - 1n
let high = vector(8)*0 + 1n
let figure = vector(8)*0
let clock_edge = 25n

* step 0 must pass and step 1 must fail everywhere, then twelve halvings
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let trial = (low + high)/2
  if $step eq 0
    let trial = high
  end
  if $step eq 1
    let trial = low
  end
  foreach index 0 1 2 3 4 5 6 7
    let edge_time = clock_edge + direction[$index]*trial[$index]
    alterparam edge$index = $&edge_time
  end
  reset
  tran 10p 34n 0 10p
  set run_plot = $curplot

  * CLK edge under test at the macro pin
  * A failed measure keeps its old value, so every edge starts from -1 and is checked.
  let clock_rise = -1
  meas tran clock_rise when v(clk)=$&vhalf rise=1 from=20n
  if clock_rise lt 0
    echo "setup and hold bench: no CLK edge in step $step"
    quit 1
  end
  let sample = clock_rise + 8n

  * judge each register and time its data edge at the pin
  set passes = ( )
  set offsets = ( )
  foreach index 0 1 2 3 4 5 6 7
    let entry = $index + 1
    set position = "$&entry"
    set pin = $pins[$position]
    set capture = $captures[$position]

    * stop unless the first CLK edge loaded the old value
    meas tran level find v($capture) at=20n
    if abs(level - vsup*before[$index]) gt 0.2*vsup
      echo "setup and hold bench: $capture did not load its old value in step $step"
      quit 1
    end

    meas tran level find v($capture) at=$&sample
    let pass = abs(level - vsup*after[$index]) lt 0.2*vsup
    set passes = ( $passes "$&pass" )

    let data_edge = -1
    meas tran data_edge when v($pin)=$&vhalf $edges[$position]=1 from=20n
    if data_edge lt 0
      echo "setup and hold bench: no edge on $pin in step $step"
      quit 1
    end
    let offset = direction[$index]*(data_edge - clock_rise)
    set offsets = ( $offsets "$&offset" )
  end
  set clock_rise = "$&clock_rise"

  * narrow each interval
  setplot const
  let clock_edge = $clock_rise
  foreach index 0 1 2 3 4 5 6 7
    let number = $index + 1
    set position = "$&number"
    let verdict = $passes[$position]
    if $step eq 0 and verdict eq 0
      echo "setup and hold bench: $pins[$position] fails at the passing end of its interval"
      quit 1
    end
    if $step eq 1 and verdict eq 1
      echo "setup and hold bench: $pins[$position] passes at the failing end of its interval"
      quit 1
    end
    if verdict eq 1
      let high[$index] = trial[$index]
      let figure[$index] = $offsets[$position]
    else
      let low[$index] = trial[$index]
    end
  end
  destroy $run_plot
end

* figures of each case, then the worst of setup and of hold
foreach index 0 1 2 3 4 5 6 7
  let number = $index + 1
  set position = "$&number"
  let $names[$position] = figure[$index]*1e9
  print $names[$position]
end
let setup_ns = vecmax(figure[0,3])*1e9
let hold_ns = vecmax(figure[4,7])*1e9
print setup_ns
print hold_ns
.endc
.end
