# weyrbl datasheet

weyrbl is a 16-word by 16-bit register SRAM for IHP SG13G2 with sg13_lv devices. It runs from one supply of 1.08 to 1.32 V over -40 to 105 C and is read at 50 MHz. Each row holds one word, so a read fires all sixteen columns and a write drives all sixteen bitline pairs.

The read column (sixteen bitcells, the precharge, the sense amplifier and the RBL balance capacitor) is drawn and extracted. Unless a figure says otherwise, it comes from the CI run of `signoff run signoff/weyrbl.toml` named in the README, in which the array benches simulate the extracted column with the control, decoder, write drivers and VREF network on their schematics. The snm and offset benches simulate the bitcell and the sense amplifier on their schematics, as the specification asks.

## Operation

A cycle is one read, one write or nothing. A, D, RE and WE are captured by positive-edge registers when CLK rises. The row and driver enables come from a delayed copy of CLK that rises after the registered address has settled through the predecoders, and every enable falls with CLK. While CLK is low every read bitline is precharged to VDD and every row line is idle.

In a read cycle, RWL of the addressed row rises and its RWLB falls. A cell storing 0 discharges RBL through its two stacked NMOS into RWLB, and a cell storing 1 leaves RBL at VDD. SAE rises 3.0 ns after CLK and is gated inside with the registered read enable, so the sense amplifiers fire only in a read cycle. Each compares its RBL with VREFI, and an SR latch holds Q until the next read.

In a write cycle, WL of the addressed row rises and each write driver pulls BL or BLB low from its registered data bit. Both bitlines stay at VDD in every other cycle.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | Clock, rising edge active |
| SAE | input | Sense phase, 3.0 ns after CLK rises, falls before CLK falls |
| RE, WE | input | Read and write enables, never both high |
| A[3:0] | input | Word address |
| D[15:0] | input | Write data |
| Q[15:0] | output | Read data, held until the next read |
| VREF | input | Reference, VDD - 250 mV, from a source of up to 80 kOhm (see Driving VREF) |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Timing

| Parameter | Value | Run |
|---|---|---|
| Clock period | 20 ns (50 MHz), 50% duty | all whole-array benches |
| SAE after CLK rises | 3.0 ns | all whole-array benches |
| Read access, RWL at its driver to Q | 3.20 ns at typical, 3.47 ns at slow, 3.11 ns at fast, 3.26 ns at sf, 3.14 ns at fs | `read`, extracted column, worst of row 5 and row 15 |
| Input setup and hold | not characterised yet | |

## Margins and power

| Figure | Value | Limit | Run |
|---|---|---|---|
| Sense window, least of the eight reads | 264 mV at typical, 259 mV at slow, 268 mV at fast, 263 mV at sf, 266 mV at fs | at least 150 mV | `read`, extracted column |
| Sense window with VREF from a 10 kOhm divider | 230 mV at fast to 243 mV at sf | at least 150 mV (the project's row) | `vref`, extracted column |
| Bitline shift between all-0 and all-1 unselected rows | 0.020 mV at fast, 1.31 mV at slow, 0.17 mV at typical | at most 15 mV at fast | `read`, extracted column |
| Sense amplifier offset sigma, 30 samples | 5.26 to 6.40 mV over the five corners | at most 10 mV | `offset`, schematic |
| Sense amplifier mean offset, 30 samples, other columns reading 1 | +20 to +28 mV over the five corners | none | `offset`, schematic |
| Hold SNM, least of 30 samples at slow and -40 C | 462 mV | at least 180 mV | `snm`, schematic |
| Read energy per word | 3.92 pJ at typical | at most 4 pJ | `energy`, extracted column |
| Hold leakage per bit | 0.93 nA at fast and 25 C, 15.1 nA at fast and 105 C | at most 1.5 nA at 25 C, 20 nA at 105 C (stretch) | `leakage`, extracted column |

The sense window is RBL - VREFI for a read of 1 and VREFI - RBL for a read of 0, 20 ps before SAEG rises, over all sixteen columns. Each figure of the read bench is the worst of row 5 and row 15, which it reads one after the other, the row farthest from the sense amplifiers, with opposite data. Row 15 is the row farthest from the sense amplifiers, and it gave the least window at every corner, while row 5 gave the longer access and the larger shift at most corners. The bitline shift is the largest RBL difference at that instant between a read with the other rows all at 0 and one with them all at 1. It stays in the microvolt range because an unselected cell's read stack has almost no voltage across its access device in either state.

The offset bench puts the sense amplifier on one RBL with its sixteen cells and on the array's VREFI network, shared with the sense amplifiers of the other fifteen columns. Its mean follows the data of those columns: at typical over 30 samples it is +24 mV when they all read 1 and -27 mV when they all read 0, with a sigma of 5.62 and 5.53 mV (`signoff sim signoff/weyrbl.toml offset --corner typical --at others=0,1`, schematic). The bench runs with the others at 1, the larger sigma. Both means lie well inside the sense window, which is measured before the decision.

## Driving VREF

VREF reaches the internal node VREFI through a 5 kOhm rppd resistor, and VREFI carries a MIM capacitor of about sixteen RBL capacitances, so VREFI floats during a decision and settles between reads. The kick of each read still moves VREFI, and a source of high impedance leaves part of it in place at the next read, with the sign of the last word. The `vref` bench drives VREF from a divider of kit rppd resistors off VDD, sized for VDD - 250 mV and a given Thevenin resistance, and reads an all-0 word, an all-1 word and the all-0 word again back to back.

| Thevenin resistance | typical | slow | fast | sf | fs | Run |
|---|---|---|---|---|---|---|
| 10 kOhm | 236 mV | 239 mV | 230 mV | 243 mV | 233 mV | row `vref_divider_window` in the CI run |
| 20 kOhm | 234 mV | 241 mV | 220 mV | 243 mV | 230 mV | `make vref-sweep` |
| 40 kOhm | 244 mV | 250 mV | 228 mV | 252 mV | 241 mV | `make vref-sweep` |
| 80 kOhm | 257 mV | 259 mV | 246 mV | 263 mV | 257 mV | `make vref-sweep` |

Each figure is the least sense window over the three reads and sixteen columns, on the extracted column. The window stays above 220 mV at every corner for every source up to 80 kOhm, the largest simulated, and from 20 kOhm on it grows with the resistance, since a source of high impedance lets VREFI follow the latches' kick as a floating bitline would. A stiff source gives the windows of the read bench, which drives VREF through 50 Ohm.

## Hold leakage against temperature

The hold current of the whole array, CLK low and half the cells at 0, divided by 256, from `signoff sim signoff/weyrbl.toml leakage`.

| Corner | Supply | -40 C | 25 C | 105 C | Netlist |
|---|---|---|---|---|---|
| fast | 1.32 V | | 0.93 nA | 15.1 nA | extracted column, CI run |
| typical | 1.20 V | 0.022 nA | 0.10 nA | 2.4 nA | schematic, before the column was drawn |
| fast | 1.32 V | | 0.86 nA | 14.0 nA | schematic, before the column was drawn |
| sf | 1.08 V | 0.016 nA | | | schematic, before the column was drawn |

The crossings add the schematic's figures at other points, from 0.0035 nA at slow and -40 C to 12.0 nA at fast, 1.08 V and 105 C (`doc/crossings.md`). The specification's row is 1.5 nA per bit at fast, 1.32 V and 25 C, and its stretch row is 20 nA per bit at 105 C. The extracted column and the larger RWL drivers raise the fast figures by about 8%.

## Area

The drawn column is 9.0 um wide and 69.07 um tall, 621.6 um2, which is 38.9 um2 for each of its sixteen bits (`signoff run signoff/weyrbl_column.toml`, figure `weyrbl_column.area_um2`). The sense amplifier sets the width, and the bitcell alone is 4.44 um by 2.73 um. Sixteen columns side by side make a 144 um by 69 um core. The control, decoder, write drivers and VREF network are not drawn, so the macro's area is not known yet.

![The drawn read column](img/weyrbl_column.png)

The picture is drawn by `make layout-png`.

## BIST procedure

The March C- BIST controller is not built yet. It stands in `signoff/pending` with its rows.
