# weyrbl datasheet

weyrbl is a 16-word by 16-bit register SRAM for IHP SG13G2 with sg13_lv devices. It runs from one supply of 1.08 to 1.32 V over -40 to 105 C and is read at 50 MHz. Each row holds one word, so a read fires all sixteen columns and a write drives all sixteen bitline pairs.

Every figure below comes from `signoff sim signoff/weyrbl.toml BENCH --corner CORNER` on the schematic with estimated wire loads, and the table names the bench. The column has not been drawn yet, so no figure comes from an extracted layout.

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
| VREF | input | Reference, VDD - 250 mV, any source impedance up to 50 Ohm was simulated |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Timing

| Parameter | Value | Run |
|---|---|---|
| Clock period | 20 ns (50 MHz), 50% duty | all whole-array benches |
| SAE after CLK rises | 3.0 ns | all whole-array benches |
| Read access, RWL at its driver to Q | 2.86 ns at typical, 2.84 ns at slow, 2.86 ns at fast | `read`, worst of four reads |
| Input setup and hold | not characterised yet | |

## Margins and power

| Figure | Value | Limit | Run |
|---|---|---|---|
| Sense window, least of the four reads | 273 mV at typical, 269 mV at slow, 277 mV at fast | at least 150 mV | `read` |
| Bitline shift between all-0 and all-1 unselected rows | 0.025 mV at typical, 0.18 mV at slow, 0.005 mV at fast | at most 15 mV at fast | `read` |
| Sense amplifier offset sigma, 30 samples | 5.1 to 6.4 mV over the five corners | at most 10 mV | `offset` |
| Sense amplifier mean offset, 30 samples | -2.3 to +1.5 mV over the five corners | none | `offset` |
| Hold SNM, least of 30 samples at slow and -40 C | 462 mV | at least 180 mV | `snm` |
| Read energy per word | 2.95 pJ at typical | at most 4 pJ | `energy` |

The sense window is RBL - VREFI for a read of 1 and VREFI - RBL for a read of 0, 20 ps before SAEG rises. The bitline shift is the largest RBL difference, at that instant, between a read with the other fifteen rows all at 0 and one with them all at 1. It stays in the microvolt range because an unselected cell's read stack has almost no voltage across its access device in either state. A row of sixteen read-0 cells pulls VREFI down by up to 20 mV through the gate capacitance of the latch inputs before the decision, and the window above includes it.

## Hold leakage against temperature

The hold current of the whole array, CLK low and half the cells at 0, divided by 256, from `signoff sim signoff/weyrbl.toml leakage`.

| Corner | Supply | -40 C | 25 C | 105 C |
|---|---|---|---|---|
| typical | 1.20 V | 0.022 nA | 0.10 nA | 2.4 nA |
| fast | 1.32 V | | 0.86 nA | 14.0 nA |
| sf | 1.08 V | 0.016 nA | | |

The specification's row is 1.5 nA per bit at fast, 1.32 V and 25 C, and its stretch row is 20 nA per bit at 105 C.

## BIST procedure

The March C- BIST controller is not built yet. It stands in `signoff/pending` with its rows.
