# weyrbl datasheet

weyrbl is a 16-word by 16-bit register SRAM for IHP SG13G2 with sg13_lv devices. It runs from one supply of 1.08 to 1.32 V over -40 to 105 C and is read at 50 MHz. Each row holds one word, so a read fires all sixteen columns and a write drives all sixteen bitline pairs.

The read column (sixteen bitcells, the precharge, the sense amplifier and the RBL balance capacitor) is drawn and extracted. Unless a figure says otherwise, it comes from the CI run of `signoff run signoff/weyrbl.toml` named in the README, in which the array benches simulate the extracted column with the control, decoder, write drivers and VREF network on their schematics. The snm and offset benches simulate the bitcell and the sense amplifier on their schematics, as the specification asks.

## Operation

A cycle is one read, one write or nothing. A, D, RE and WE are captured by positive-edge registers when CLK rises. The row and driver enables come from a delayed copy of CLK that rises after the registered address has settled through the predecoders, and every enable falls with CLK, except the read row enable, which ends a timed pulse after it rises. While CLK is low every read bitline is precharged to VDD and every row line is idle.

In a read cycle, RWL of the addressed row rises and its RWLB falls. A cell storing 0 discharges RBL through its two stacked NMOS into RWLB, and a cell storing 1 leaves RBL at VDD. SAE rises 3.0 ns after CLK and is gated inside with the registered read enable, so the sense amplifiers fire only in a read cycle. Each compares its RBL with VREFI, and an SR latch holds Q until the next read. A timer in the control, two copies of a cell's read stack discharging a MIM capacitor, ends the row pulse once a bitline of a read of 0 has fallen about half-way, or SAEG ends it if it rises first. A latch, set by either and cleared while CLK is low, keeps RWL off for the rest of the cycle, so that bitline holds its level until SAEG samples it, and the precharge restores only the part of the swing that the sense amplifier needs. Because the timer's devices are the cells' own, the pulse stretches and shrinks with the read current over process, supply and temperature.

In a write cycle, WL of the addressed row rises and each write driver pulls BL or BLB low from its registered data bit. Both bitlines stay at VDD in every other cycle.

The periphery (control, decoder, write drivers and each column's sense amplifier and output latch) runs from VDDP, which a 120 um PMOS header at L = 0.3 um takes from VDD and 16 accumulation-mode PMOS of 100 um2 decouple. The cells, the RBL precharge and the last stage of each RWLB driver run from VDDA, behind a 6 um and a 60 um header. Sixteen NOR2 gates on VDD drive Q from each column's latch node and ISO. In normal operation ISO is low and every header is on, and the read bench sees VDDP and VDDA drop by at most 31 mV at slow (`read`, extracted column). The Retention mode section of the README gives the entry and exit sequence.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | Clock, rising edge active |
| SAE | input | Sense phase, 3.0 ns after CLK rises, falls before CLK falls |
| RE, WE | input | Read and write enables, never both high |
| A[3:0] | input | Word address |
| D[15:0] | input | Write data |
| Q[15:0] | output | Read data, held until the next read, 0 while ISO is high in a retention, undefined after a wake-up until the first read |
| VREF | input | Reference, VDD - 250 mV nominal, up to VDD - 150 mV from a stiff source (see Driving VREF) |
| RET | input | Retention request, changes only while CLK, SAE, RE and WE are low (see Retention mode) |
| RETCLR | input | Sets RETOK, a pulse of at least 5 ns while RET is low and no sequence runs |
| RETOK | output | High while no retention since the last RETCLR let a canary lose its state |
| VDD, VSS | supply | 1.08 to 1.32 V, VDD on in retention |

## Timing

| Parameter | typical | slow | fast | sf | fs | Run |
|---|---|---|---|---|---|---|
| Clock period | 20 ns (50 MHz), 50% duty | | | | | all whole-array benches |
| SAE after CLK rises | 3.0 ns | | | | | all whole-array benches |
| Clock to Q, CLK at the pin to Q, VDD/2 | 4.34 ns | 5.29 ns | 4.03 ns | 4.57 ns | 4.01 ns | `read`, extracted column |
| Read access, RWL at its driver to Q | 3.20 ns | 3.47 ns | 3.11 ns | 3.30 ns | 3.11 ns | `read`, extracted column |
| RWL pulse at its driver, VDD/2 to VDD/2 | 0.73 ns | 1.21 ns | 0.50 ns | 1.02 ns | 0.56 ns | `model` bench's read of the macro |
| RWL to the sense instant | 1.93 ns | 1.31 ns | 2.10 ns | 1.84 ns | 2.15 ns | `model` bench's read of the macro |
| Setup of A, D, RE, WE before CLK | 0.089 ns | 0.145 ns | 0.059 ns | 0.103 ns | 0.076 ns | `make setup-hold` on 7458612, schematic |
| Hold of A, D, RE, WE after CLK | -0.028 ns | -0.047 ns | -0.020 ns | -0.041 ns | -0.021 ns | `make setup-hold` on 7458612, schematic |

Clock to Q and read access are the worst over the sixteen bits and the eight reads of the `read` bench (rows 5 and 15, each level, both unselected patterns), from the CI run named in the README at the five corners. The row pulse ends before the sense instant at every corner, so a read of 0 is sampled from a bitline that has stopped falling. Q is valid in the read cycle, so a controller samples it at the next rising edge of CLK, 14.7 ns after the worst clock to Q. Q does not change before SAE rises.

SAE may come 0.5 ns before its nominal phase. At slow, where the read of 0 sets the window, the read bench gives 192 mV with SAE at 2.5 ns after CLK and 213 mV at 3.0 ns (`signoff sim signoff/weyrbl.toml read --corner slow --at sae_phase=2.5n,3n` on the netlists of commit 7458612, extracted column), and the project's row holds the window at 150 mV with SAE at 2.5 ns. Before the CLKD delay was shortened the same bench gave 75 mV at 2.5 ns. `make sae-phase` sweeps the phase from 2.0 to 4.0 ns at the five corners into `doc/sae_phase.md`; it takes about 200 CPU minutes and was not run on these netlists, so the earliest and latest phase at every corner are not yet given.

Setup and hold are taken between the 50% points of the data and of CLK at the pins, with each input driven by an sg13g2_buf_1 through 50 Ohm and the control, decoder and sixteen write drivers in place (`benches/setup_hold.sp`, column loads as wire-load stubs). A register passes when its output is within a fifth of the rail 8 ns after the edge. The bench bisects each case in twelve halvings after two bracketing runs, for A0 to A3 and D0 to D3 and both data edges, and the table gives the worst. RE and WE share the address registers' design and clock. The setup and hold figures come from the netlists of commit 7458612, with the retention mode in place and the shorter CLKD delay, and lie within 2 ps of the run before RWL was cut at SAEG. A negative hold time means that the data may change before CLK rises. The plan's budget for the hold time at fast is 0.1 ns, and the BIST's flow times its outputs against a setup of 1.0 ns and a hold of 0.1 ns, which cover every corner here.

## Margins and power

| Figure | Value | Limit | Run |
|---|---|---|---|
| Sense window, least of the eight reads | 257 mV at typical and 213 mV at slow, each from the `read` bench at that corner alone on the netlists of commit 7458612, with the retention mode (`signoff sim signoff/weyrbl.toml read --corner ...`). sf, fast and fs have not been run with the mode; at sf, the corner that sets the window, it lies below its earlier 203 mV | at least 150 mV | `read`, extracted column |
| Sense window with VREF from a 10 kOhm divider | 188.0 mV at sf (the `vref` bench at sf alone, benches of commit cd9393d, with the retention mode); 231.3, 224.4 and 227.1 mV at typical, fast and fs from the same benches; slow not run with the mode | at least 150 mV (the project's row) | `vref`, extracted column |
| Bitline shift between all-0 and all-1 unselected rows | 0.30 mV at fast, 0.27 mV at slow and typical | at most 15 mV at fast | `read`, extracted column |
| Sense amplifier offset sigma, 30 samples | 5.32 to 6.52 mV over the five corners | at most 10 mV | `offset`, schematic |
| Sense amplifier offset sigma from the kit's threshold mismatch and the model's sensitivities | 4.5 to 5.5 mV over the five corners | at most 10 mV (the project's row) | `model_offset`, schematic sense amplifier |
| Sense amplifier mean offset, 30 samples, other columns reading 1 | +20 to +27 mV over the five corners | none | `offset`, schematic |
| Hold SNM, least of 30 samples at slow and -40 C | 462 mV | at least 180 mV | `snm`, schematic |
| Read energy per word | 3.44 pJ at typical | at most 4 pJ, and the project's budget of 3.5 pJ | `energy`, extracted column |
| Hold leakage per bit | 1.08 nA at fast and 25 C, 15.4 nA at fast and 105 C (the `leakage` bench at fast on the netlists of commit 7458612, with the retention mode) | at most 1.5 nA at 25 C, 20 nA at 105 C (stretch) | `leakage`, extracted column |

The sense window of a read of 0 at the read bench's 100 ps step lies up to about 10 mV above its figure at finer steps (Simulator settings).

The sense window is RBL - VREFI for a read of 1 and VREFI - RBL for a read of 0, 20 ps before SAEG rises, over all sixteen columns. Each figure of the read bench is the worst of row 5 and row 15, which it reads one after the other, the row farthest from the sense amplifiers, with opposite data. Row 15 is the row farthest from the sense amplifiers. With the timed row pulse the least window comes from the read of 0 at slow and sf and from the read of 1 at the other corners, on either row. The bitline shift is the largest RBL difference at that instant between a read with the other rows all at 0 and one with them all at 1. It stays in the microvolt range because an unselected cell's read stack has almost no voltage across its access device in either state.

The offset bench puts the sense amplifier on one RBL with its sixteen cells and on the array's VREFI network, shared with the sense amplifiers of the other fifteen columns. Its mean follows the data of those columns: at typical over 30 samples it is +24 mV when they all read 1 and -27 mV when they all read 0, with a sigma of 5.62 and 5.53 mV (`signoff sim signoff/weyrbl.toml offset --corner typical --at others=0,1`, schematic). The bench runs with the others at 1, the larger sigma. Both means lie well inside the sense window, which is measured before the decision.

### Read energy by block

The energy bench reads an all-1 word and then an all-0 word and integrates VDD's current over each 20 ns cycle. With the retention mode in place the read of 0 sets the figure, 3.42 pJ at typical (`signoff sim signoff/weyrbl.toml energy --corner typical` on the netlists of commit 7458612, extracted column), against the specification's 4 pJ, the plan's 3.8 pJ for the macro with the mode and the project's row of 3.5 pJ. The mode thus added nothing measurable: the NOR2 that drives Q replaced the column's output inverter, the shorter CLKD chain and the larger SAEG driver roughly cancel, and the read of 1 came to 3.16 pJ.

The breakdown by supply branch now needs a meter in each branch of VDDP, VDDA and VDD inside the array, since the blocks no longer sit on supply pins of their own. `make energy-blocks` runs that copy of the array outside CI (it takes about twenty times as long as the plain array), and it was not run to the end on these netlists. The breakdown below comes from the CI run of commit 7764c44, before the mode, when each block of the array sat on a VDD source of its own (extracted column, the other blocks on their schematics), in pJ at typical.

| Block | Read of 1 | Read of 0 |
|---|---|---|
| Control (registers, delay chain, row timer, enables, SAEG and PCH_N drive) | 0.68 | 0.67 |
| Decoder (predecoders, RWL drivers, RWLB sinks) | 0.43 | 0.45 |
| Write drivers | 0.05 | 0.05 |
| Columns (sense amplifiers, Q outputs, RBL precharge) | 2.02 | 2.28 |
| Total from VDD | 3.18 | 3.44 |
| VREF network, from VREF | 0.0000 | 0.0002 |

Before the row pulse was timed, a read-0 bitline at typical reached about 45 mV before SAEG, and restoring it took the read of 0 to 3.72 pJ. The timer ends the row once the bitline has fallen about half-way, which saves about 0.33 pJ in the columns, while its capacitor, stacks and detector take about 0.07 pJ more in the control. A finer split of the read of 0, made on the circuit before RWL was cut at SAEG (3.92 pJ), put 1.48 pJ in the sense amplifiers with their outputs, 0.32 pJ in the SAEG driver and 0.19 pJ in the RWL drivers, and the write-enable bus does not switch in a read.

## Read margin against column height

The margin model (`model/margin.py`) predicts the read margin and its failure rate for columns of 16 to 128 cells. It integrates RBL from VDD, plus the charge that the precharge and row edges couple into it, under the read current of the selected cell and the leakage of the others, from the macro's row edge to the macro's sense instant, or to the end of the row pulse where that comes first. From then on RBL holds its level. The cell currents are taken against RBL voltage from a DC sweep of a whole word of sixteen cells on one RBL, whose read currents all return through a copy of the decoder's RWLB sink, so each cell sees the bounce that a word read of 0 puts on RWLB. The RBL capacitance is the drawn column's foot (precharge, sense input and balance capacitor) plus a share per cell, both from AC runs of the extracted column. The window of each level at the sense instant, less the worst of the two unselected patterns, then loses the sense amplifier's systematic offset for the worst data of the other columns and the VREFI error. What is left, against the root sum of the offset spread, the noise and the read current's spread, gives a Gaussian failure rate per bit, and over 16 bits a row per column height.

The `model` bench runs the read bench's own deck on the whole array with the extracted column at the corner, and takes three things from it: the time from RWL crossing VDD/2 to the sense instant, 20 ps before SAEG crosses a tenth of VDD, and to RWL's fall through VDD/2; PCH_N, RWL and RWLB of row 5, which are replayed into the block run that measures the charge of the edges, the delay before the read stack conducts and the delay with which it stops after RWL falls; and VREFI at the sense instant for each data level, since the sixteen latches of a word pull VREFI down on a read of 0 and up on a read of 1, with its spread over the reads as the VREFI error. The other terms come from block runs at the corner on the schematic bitcell, sense amplifier and decoder sink and on the extracted column. Spreads come from the kit's threshold mismatch coefficients and each device's size, with each device's sensitivity from a 10 mV gate step in a nominal run. The noise is an estimate from `.noise` with the latch held in its integration phase, over the bandwidth of an integrator of that phase's length. Before any of these terms, the model's RBL - VREFI at the sense instant is compared with RBL - VREFI of every column of the macro's own read, rows 5 and 15, both data levels and both unselected patterns (row `model_agreement`, at most 20 mV).

These figures come from the circuit before the retention mode.

| Term | typical | slow | fast | sf | fs |
|---|---|---|---|---|---|
| Agreement with the macro's read (mV) | 14.9 | 6.5 | 5.4 | 4.7 | 7.9 |
| Window of a 0, 16 cells, model / macro (mV) | 307 / 292 | 243 / 236 | 333 / 327 | 208 / 203 | 408 / 400 |
| Window of a 1, 16 cells, model / macro (mV) | 260 / 258 | 256 / 254 | 266 / 261 | 260 / 257 | 262 / 259 |
| RWL to the sense instant in the macro (ns) | 1.929 | 1.314 | 2.103 | 1.838 | 2.151 |
| RWL pulse in the macro (ns) | 0.725 | 1.208 | 0.502 | 1.018 | 0.560 |
| RBL capacitance, 16 cells (fF) | 47.5 | 49.6 | 43.9 | 47.6 | 47.4 |
| Read current at VREF (uA) | 48.2 | 25.7 | 67.4 | 29.6 | 73.2 |
| Read current sigma (%, threshold mismatch alone) | 3.6 | 4.5 | 2.5 | 5.2 | 3.0 |
| Offset sigma (mV) | 4.88 | 4.77 | 5.46 | 4.50 | 4.98 |
| Systematic offset, others at 0 / 1 (mV) | -26.5 / +24.3 | -17.6 / +20.3 | -32.3 / +22.1 | -21.7 / +25.4 | -33.8 / +27.4 |
| Input noise estimate (mV rms) | 0.48 | 0.56 | 0.61 | 0.39 | 0.40 |
| VREFI in the macro on a read of 0 / 1 (V) | 0.9494 / 0.9569 | 0.8294 / 0.8378 | 1.0690 / 1.0763 | 0.8295 / 0.8363 | 1.0690 / 1.0772 |
| VREFI error (mV) | 2.21 | 3.13 | 1.52 | 1.74 | 2.23 |
| Margin, 16 cells (mV) | 234 | 222 | 242 | 184 | 232 |
| Margin, 128 cells (mV) | -133 | -139 | -133 | -154 | -112 |
| log10 failure per bit, 128 cells | -0.0 | -0.0 | -0.0 | -0.0 | -0.0 |

| Cells on RBL at sf | Margin of a 0 (mV) | Margin of a 1 (mV) | log10 failure per bit | log10 failure per macro |
|---|---|---|---|---|
| 16 | 184 | 232 | -13.9 | -11.5 |
| 24 | 107 | 230 | -7.1 | -4.5 |
| 32 | 53 | 228 | -2.8 | -0.3 |
| 48 | -20 | 225 | -0.0 | 0.0 |
| 64 | -67 | 224 | -0.0 | 0.0 |
| 80 | -99 | 223 | -0.0 | 0.0 |
| 96 | -122 | 222 | -0.0 | 0.0 |
| 112 | -140 | 221 | -0.0 | 0.0 |
| 128 | -154 | 221 | -0.0 | 0.0 |

The spreads carry each device's threshold mismatch alone and no spread of the row timer, RWL driver and RWLB sink, which the bits of a word share, so these failure rates are optimistic and give no yield.

These figures come from the model, from the `model` bench of the CI run named in the README at the five corners (`make model-plots` runs the same bench and script). The agreement is 4.7 to 14.9 mV, and the model's window of each level lies within 15 mV of the macro's own at every corner. At typical the model stops a read of 0 about 10 mV below the macro even at reltol 1e-4, and the macro's read of 0 from row 5 moves by 10 to 25 mV from one run to another at reltol 1e-3 (see the simulator settings). The model's offset sigma, 4.5 to 5.5 mV, sits below the 5.3 to 6.5 mV of the offset row's 30 mismatch samples, because the gate steps carry the threshold mismatch alone and the samples also vary the current factor, width and length.

At 16 cells the read of 0 sets the margin at sf, 184 mV, and at slow, and the read of 1 at the other corners. The row pulse is timed for the drawn column of 16 cells, and a taller column holds the same pulse while its RBL capacitance grows with the cells, so its read of 0 stops higher. At sf, the worst corner, 53 mV are left at 32 cells (a failure rate of about 2e-3 per bit) and a column of 48 cells or more reads 0 wrongly. A taller column would need a larger timer capacitor, in proportion to its RBL capacitance, or a later sense instant and a pulse ended by SAEG alone, at the cost of the read energy.

![Predicted margin and failure rate against column height at sf](img/model_margin.png)

![The macro's read at slow, from the model bench](img/read_waveform.png)

The read waveform is the macro's own read at slow, column 0 of the whole array with the extracted column, from the `model` bench of the same CI run (`make read-waveform MODEL_RUN=...`). Both reads are drawn on the time of their own cycle, a read of 0 from row 5 and a read of 1 from row 15 of the same run. RWL rises 1.31 ns before the sense instant and falls 1.21 ns after it rose, and RBL of the read of 0 stops near 0.59 V, 236 mV under VREFI, where the sense amplifier samples it. Both bitlines sag after SAEG rises, as the latches kick them, and VREFI with them.

## Driving VREF

VREF reaches the internal node VREFI through a 5 kOhm rppd resistor, and VREFI carries a MIM capacitor of about sixteen RBL capacitances, so VREFI floats during a decision and settles between reads. The kick of each read still moves VREFI, and a source of high impedance leaves part of it in place at the next read, with the sign of the last word. The `vref` bench drives VREF from a divider of kit rppd resistors off VDD, sized for VDD - 250 mV and a given Thevenin resistance, and reads an all-0 word, an all-1 word and the all-0 word again back to back.

| Thevenin resistance | typical | slow | fast | sf | fs | Run |
|---|---|---|---|---|---|---|
| 10 kOhm | 232 mV | 236 mV | 225 mV | 212 mV | 227 mV | row `vref_divider_window` in the CI run |
| 20 kOhm | 234 mV | 241 mV | 220 mV | 243 mV | 230 mV | `make vref-sweep` |
| 40 kOhm | 244 mV | 250 mV | 228 mV | 252 mV | 241 mV | `make vref-sweep` |
| 80 kOhm | 257 mV | 259 mV | 246 mV | 263 mV | 257 mV | `make vref-sweep` |

Each figure is the least sense window over the three reads and sixteen columns, on the extracted column. The 10 kOhm row comes from the CI run named in the README, before the retention mode. Margins and power gives the 10 kOhm divider's figures with the mode. The 20 to 80 kOhm rows come from `make vref-sweep` on the circuit before RWL was cut at SAEG and the row pulse was timed, and were not run again. There the window stayed above 220 mV at every corner for every source up to 80 kOhm, the largest simulated, and from 20 kOhm on it grew with the resistance, since a source of high impedance lets VREFI follow the latches' kick as a floating bitline would. In the CI run named in the README, with the timed pulse, the 10 kOhm divider's least window lay up to 36 mV (at fast) below the read bench's with its stiff source, level with it at slow and 9 mV above it at sf, where the two benches read different words in a different order. A stiff source gives the windows of the read bench, which drives VREF through 50 Ohm.

### VREF level

The read bench was run at the five corners with VREF stepped from VDD - 450 mV to VDD - 100 mV in 50 mV steps from a 50 Ohm source (`make vref-range`, extracted column, on the netlists of commit ebcd0f0). The table comes from the read path before the retention mode. On the present circuit VREF at VDD - 300 mV fails the 150 mV window at sf on the read of 0, so keep your reference between VDD - 250 mV and VDD - 150 mV, less what its source impedance costs. The worst sense window over the bench's eight reads in that run was:

| VREF | typical | slow | fast | sf | fs |
|---|---|---|---|---|---|
| VDD - 450 mV | 91.8 mV | 36.1 mV | 127.5 mV | 2.9 mV | 199.9 mV |
| VDD - 400 mV | 141.8 mV | 86.1 mV | 177.4 mV | 52.9 mV | 249.9 mV |
| VDD - 350 mV | 191.8 mV | 136.1 mV | 227.4 mV | 102.9 mV | 299.9 mV |
| VDD - 300 mV | 241.8 mV | 186.1 mV | 277.4 mV | 152.9 mV | 309.4 mV |
| VDD - 250 mV | 258.0 mV | 236.1 mV | 260.7 mV | 202.9 mV | 259.3 mV |
| VDD - 200 mV | 207.8 mV | 203.3 mV | 210.6 mV | 207.3 mV | 209.1 mV |
| VDD - 150 mV | 157.7 mV | 152.9 mV | 160.4 mV | 157.1 mV | 158.8 mV |
| VDD - 100 mV | 107.4 mV | 102.5 mV | 110.3 mV | 106.9 mV | 108.5 mV |

In that run the read of 1 set the upper edge at every corner and the read of 0 at sf the lower edge, because the timed row pulse stopped RBL of a read of 0 there only about 0.45 V below VDD. Read access moved by at most 0.14 ns from VDD - 300 mV to VDD - 150 mV (slow). The full tables, with read access, are in `doc/vref_range.md`.

Before the row pulse was timed, the range was VDD - 420 mV to VDD - 143 mV (commit c8df9fe), since a read of 0 ran on towards VSS. The timer trades the lower part of that range for the read energy. In the table no other step gave a larger worst window at every corner: VDD - 200 mV gave 203 mV at its worst corner (slow) against 203 mV at VDD - 250 mV (sf), and by interpolation VDD - 225 mV would have given about 228 mV at sf and slow but less at the other corners, so the nominal stays at VDD - 250 mV.

## Hold leakage against temperature

The hold current of the whole array, CLK low and half the cells at 0, divided by 256, in nA per bit, from `make leakage-temp` (the `leakage` bench at each corner's own supply, extracted column). The sweep was run before RWL was cut at SAEG, the row pulse was timed and the retention mode was added, and was not run again, and the present circuit draws more at each point (1.08 nA against 0.929 nA at fast and 25 C, Margins and power).

| Corner | Supply | -40 C | 0 C | 25 C | 55 C | 85 C | 105 C |
|---|---|---|---|---|---|---|---|
| typical | 1.20 V | 0.0227 | 0.0486 | 0.111 | 0.364 | 1.20 | 2.55 |
| slow | 1.08 V | 0.00353 | 0.00547 | 0.00964 | 0.0304 | 0.119 | 0.296 |
| fast | 1.32 V | 0.150 | 0.396 | 0.929 | 2.72 | 7.83 | 15.1 |
| sf | 1.08 V | 0.0163 | 0.0489 | 0.129 | 0.439 | 1.42 | 3.01 |
| fs | 1.32 V | 0.0558 | 0.109 | 0.221 | 0.639 | 1.89 | 3.90 |

![Hold leakage per bit against temperature](img/leakage_temp.png)

The specification's row is 1.5 nA per bit at fast, 1.32 V and 25 C (0.93 nA in the table), and its stretch row 20 nA per bit at 105 C (15.1 nA in the table). In the table, above 25 C, the figure exceeds 1.5 nA at fast from about 40 C, at fs from about 70 C and at typical and sf from about 90 C, which the specification allows, since its row sits at 25 C. The leakage doubles about every 20 C at fast and every 18 C at typical. The crossings add other points, up to 12.0 nA at fast, 1.08 V and 105 C on the schematic (`doc/crossings.md`). The plot is drawn by `doc/plot_leakage.py`. In that run `signoff sim` ends non-zero, because the sweep holds the 25 C row to every temperature, and the target goes on to the plot, which fails on any point without a figure.

## Area

The drawn column is 9.0 um wide and 69.07 um tall, 621.6 um2, which is 38.9 um2 for each of its sixteen bits (`signoff run signoff/weyrbl_column.toml`, figure `weyrbl_column.area_um2`). The sense amplifier sets the width, and the bitcell alone is 4.44 um by 2.73 um. Sixteen columns side by side make a 144 um by 69 um core. The control, decoder, write drivers and VREF network are not drawn, so the macro's area is not known yet. The BIST controller, routed on its own in sg13g2_stdcell, takes a core of 14,922 um2 (`bist_flow` bench), about 1.5 times the 16 columns.

![The drawn read column](img/weyrbl_column.png)

The picture is drawn by `make layout-png`.

## BIST procedure

`rtl/weyrbl_bist.sv` is a March C- controller that sits in front of the macro's port. While it is idle it passes the system's A, D, RE and WE to the macro unchanged. Its outputs go to the macro's input registers and it samples Q at the clock edge after each read, so it runs on the macro's CLK with SAE as in normal operation.

| Port | Direction | Function |
|---|---|---|
| clk | input | The macro's CLK |
| rst_n | input | Asynchronous reset, active low, clears every register and output |
| start | input | A run starts on its rising edge while busy is low |
| sys_a, sys_d, sys_re, sys_we | input | The system's own port, passed to the macro while the BIST is idle |
| mem_q[15:0] | input | The macro's Q |
| mem_a, mem_d, mem_re, mem_we | output | To the macro's A, D, RE and WE |
| busy | output | High during a run, while the system port is blocked |
| done | output | High from the end of a run until the next start or reset |
| pass | output | With done, 1 if every read matched |
| fail_addr[3:0], fail_bits[15:0] | output | Address of the first failing read, and the XOR of the read and expected words there |

To test the macro, release the reset, keep SAE running and pulse start. A run takes 321 clock cycles, 16.1 us at 50 MHz: March C- {⇕(w0); ⇑(r0,w1); ⇑(r1,w0); ⇓(r0,w1); ⇓(r1,w0); ⇕(r0)}, 160 operations, once with a solid background (0000 and FFFF) and once with a checkerboard (5555 and AAAA, alternating by address), and one cycle to compare the last read. When done rises, read pass, and if it is 0, fail_addr and fail_bits. A new start clears the result and runs again.

The controller finds stuck-at and transition faults, idempotent and inversion coupling between neighbouring words in either address order, address decoder aliasing (such as A2 ignored, so that addresses 4 to 7 land on 0 to 3), and through the checkerboard background, shorts between neighbouring bits of a word. The cocotb bench in `tb/` runs it in Icarus against a cycle-level model of the array with the macro's read timing, once clean and once with each of those faults, and checks the operation sequence against March C-. A test in Icarus checks that no output is unknown after reset.

| Figure | Value | Run |
|---|---|---|
| Failed cocotb tests | 0 of 13 | `bist` bench |
| Unknown outputs after reset | 0 | `bist_reset` bench |
| Cells after synthesis in sg13g2_stdcell | 301, 42 of them flip-flops | `bist_flow` bench |
| Core area | 14,922 um2 at 36% utilisation | `bist_flow` bench |
| Router violations | 0 | `bist_flow` bench |
| Worst setup slack, 20 ns, 5% derate | 10.41 ns at slow, 11.36 ns at fast | `bist_flow` bench |
| Worst hold slack, 5% derate | 0.41 ns at slow, 0.17 ns at fast | `bist_flow` bench |

The flow (`flow/build_bist.py`) times the macro side with the timing of this datasheet: A, D, RE and WE must arrive 1.0 ns before CLK rises and hold 0.1 ns after it, and Q is taken as valid 8.0 ns after CLK rises and changing no earlier than 1.0 ns after it.

![The routed BIST controller](img/weyrbl_bist.png)

The picture is drawn by `flow/plot_layout.py` from the flow's GDS.
