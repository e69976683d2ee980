# VREF range

The read bench was run at each corner with its 50 Ohm reference source stepped below VDD (`signoff sim -j 8 signoff/weyrbl.toml read --corner typical,slow,fast,sf,fs --at vref_below_vdd_mv=450,400,350,300,250,200,150,100 --out build/vref_range`, commit c8df9fe). It simulates the extracted column, with the control, decoder, write drivers and VREF network on their schematics. Each figure is the worst over the bench's two rows, both data levels and both unselected patterns.

The sense window holds at least 150 mV at every corner for VREF from VDD - 400 mV to VDD - 150 mV at the steps that were run. Linear interpolation of the worst window between steps puts the lower edge near VDD - 421 mV and the upper edge near VDD - 143 mV. The largest worst window, 271.1 mV at slow, comes at VDD - 300 mV.

## Sense window

| VREF | typical | slow | fast | sf | fs | Worst |
|---|---|---|---|---|---|---|
| VDD - 450 mV | 464.0 mV | 121.1 mV | 467.2 mV | 461.8 mV | 466.0 mV | 121.1 mV (slow) |
| VDD - 400 mV | 413.8 mV | 171.1 mV | 417.1 mV | 412.9 mV | 415.8 mV | 171.1 mV (slow) |
| VDD - 350 mV | 363.6 mV | 221.1 mV | 367.1 mV | 362.7 mV | 365.6 mV | 221.1 mV (slow) |
| VDD - 300 mV | 313.4 mV | 271.1 mV | 316.9 mV | 312.5 mV | 315.4 mV | 271.1 mV (slow) |
| VDD - 250 mV | 263.3 mV | 258.1 mV | 266.8 mV | 262.3 mV | 265.2 mV | 258.1 mV (slow) |
| VDD - 200 mV | 213.0 mV | 207.7 mV | 216.7 mV | 212.2 mV | 214.9 mV | 207.7 mV (slow) |
| VDD - 150 mV | 162.8 mV | 157.3 mV | 166.5 mV | 161.9 mV | 164.6 mV | 157.3 mV (slow) |
| VDD - 100 mV | 112.5 mV | 106.9 mV | 116.4 mV | 111.6 mV | 114.3 mV | 106.9 mV (slow) |

## Read access, RWL to latched data

| VREF | typical | slow | fast | sf | fs |
|---|---|---|---|---|---|
| VDD - 450 mV | 3.193 ns | 3.654 ns | 3.075 ns | 3.592 ns | 3.080 ns |
| VDD - 400 mV | 3.164 ns | 3.493 ns | 3.083 ns | 3.411 ns | 3.107 ns |
| VDD - 350 mV | 3.173 ns | 3.405 ns | 3.090 ns | 3.286 ns | 3.118 ns |
| VDD - 300 mV | 3.180 ns | 3.449 ns | 3.098 ns | 3.295 ns | 3.131 ns |
| VDD - 250 mV | 3.191 ns | 3.491 ns | 3.107 ns | 3.312 ns | 3.135 ns |
| VDD - 200 mV | 3.232 ns | 3.546 ns | 3.132 ns | 3.367 ns | 3.142 ns |
| VDD - 150 mV | 3.271 ns | 3.591 ns | 3.177 ns | 3.399 ns | 3.159 ns |
| VDD - 100 mV | 3.285 ns | 3.661 ns | 3.191 ns | 3.415 ns | 3.214 ns |
