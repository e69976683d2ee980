* weyrbl model, RBL capacitance of the extracted column
.include header.spice
.include cells.spice

* column in hold, precharge and sense phase off
vdd vdd 0 {vdd}
vpch pch_n 0 {vdd}
vsaeg saeg 0 0
vref vrefi 0 {vdd-0.25}
xdut 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd pch_n saeg vrefi qb vdd vdd 0 weyrbl_column
vcolumn xdut.rbl 0 dc {vdd} ac 1

* the blocks at the column's foot alone, on the schematic
xprecharge foot pch_n vdd weyrbl_precharge
xsense foot vrefi saeg qbfoot vdd 0 weyrbl_sense
xbalance foot 0 cap_cmim w=3.6u l=3.6u
vfoot foot 0 dc {vdd} ac 1

* one cell storing 0, selected and unselected, for what a selected cell adds
vrow_on row_on 0 {vdd}
xselected 0 row_on 0 vdd vdd selected vdd 0 weyrbl_bitcell
vselected selected 0 dc {vdd} ac 1
xidle 0 0 vdd vdd vdd idle vdd 0 weyrbl_bitcell
vidle idle 0 dc {vdd} ac 1
.nodeset v(xselected.q)=0 v(xselected.qb)={vdd} v(xidle.q)=0 v(xidle.qb)={vdd}

.control
set num_threads=1
let vsup = @vdd[dc]
let frequency = 1e6

* capacitance at eight RBL levels from 10% of VDD to VDD
let index = 0
while index lt 8
  let bias = vsup*(0.1 + 0.9*index/7)
  alter vcolumn dc = $&bias
  alter vfoot dc = $&bias
  alter vselected dc = $&bias
  alter vidle dc = $&bias
  ac lin 1 $&frequency $&frequency
  let column = -imag(i(vcolumn))/(2*pi*frequency)
  let foot = -imag(i(vfoot))/(2*pi*frequency)
  let selected = imag(i(vidle) - i(vselected))/(2*pi*frequency)
  echo "capacitance $&bias $&column $&foot $&selected"
  let index = index + 1
end
quit 0
.endc
.end
