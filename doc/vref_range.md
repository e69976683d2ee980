# VREF range

The read bench was run at each corner with its 50 Ohm reference source stepped below VDD (`signoff sim -j 6 signoff/weyrbl.toml read --corner typical,slow,fast,sf,fs --at vref_below_vdd_mv=450,400,350,300,250,200,150,100 --out build/vref_range`, commit ebcd0f0). It simulates the extracted column, with the control, decoder, write drivers and VREF network on their schematics. Each figure is the worst over the bench's two rows, both data levels and both unselected patterns. The run came from the read path before the retention mode. On the present circuit VREF at VDD - 300 mV fails the 150 mV window at sf on the read of 0, so keep the reference between VDD - 250 mV and VDD - 150 mV, less what its source impedance costs.

In that run the sense window held at least 150 mV at every corner for VREF from VDD - 300 mV to VDD - 150 mV at the steps that were run. Linear interpolation of the worst window between steps put the lower edge near VDD - 303 mV and the upper edge near VDD - 147 mV. The largest worst window, 203.3 mV at slow, came at VDD - 200 mV.

## Sense window

| VREF | typical | slow | fast | sf | fs | Worst |
|---|---|---|---|---|---|---|
| VDD - 450 mV | 91.8 mV | 36.1 mV | 127.5 mV | 2.9 mV | 199.9 mV | 2.9 mV (sf) |
| VDD - 400 mV | 141.8 mV | 86.1 mV | 177.4 mV | 52.9 mV | 249.9 mV | 52.9 mV (sf) |
| VDD - 350 mV | 191.8 mV | 136.1 mV | 227.4 mV | 102.9 mV | 299.9 mV | 102.9 mV (sf) |
| VDD - 300 mV | 241.8 mV | 186.1 mV | 277.4 mV | 152.9 mV | 309.4 mV | 152.9 mV (sf) |
| VDD - 250 mV | 258.0 mV | 236.1 mV | 260.7 mV | 202.9 mV | 259.3 mV | 202.9 mV (sf) |
| VDD - 200 mV | 207.8 mV | 203.3 mV | 210.6 mV | 207.3 mV | 209.1 mV | 203.3 mV (slow) |
| VDD - 150 mV | 157.7 mV | 152.9 mV | 160.4 mV | 157.1 mV | 158.8 mV | 152.9 mV (slow) |
| VDD - 100 mV | 107.4 mV | 102.5 mV | 110.3 mV | 106.9 mV | 108.5 mV | 102.5 mV (slow) |

## Read access, RWL to latched data

| VREF | typical | slow | fast | sf | fs |
|---|---|---|---|---|---|
| VDD - 450 mV | 3.281 ns | 3.851 ns | 3.104 ns | 3.773 ns | 3.093 ns |
| VDD - 400 mV | 3.190 ns | 3.624 ns | 3.095 ns | 3.514 ns | 3.089 ns |
| VDD - 350 mV | 3.175 ns | 3.461 ns | 3.095 ns | 3.338 ns | 3.091 ns |
| VDD - 300 mV | 3.184 ns | 3.430 ns | 3.097 ns | 3.287 ns | 3.098 ns |
| VDD - 250 mV | 3.196 ns | 3.470 ns | 3.106 ns | 3.304 ns | 3.113 ns |
| VDD - 200 mV | 3.214 ns | 3.528 ns | 3.124 ns | 3.356 ns | 3.150 ns |
| VDD - 150 mV | 3.268 ns | 3.570 ns | 3.160 ns | 3.391 ns | 3.181 ns |
| VDD - 100 mV | 3.291 ns | 3.643 ns | 3.198 ns | 3.408 ns | 3.188 ns |
