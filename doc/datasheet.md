# weyrbl datasheet

weyrbl is a 16-word by 16-bit register SRAM for IHP SG13G2 with sg13_lv devices. It runs from one supply of 1.08 to 1.32 V over -40 to 105 C and is read at 50 MHz. Each row holds one word, so a read fires all sixteen columns and a write drives all sixteen bitline pairs.

Every figure below names the signoff run that made it, and all of them come from the schematic with estimated wire loads. The column has not been drawn yet, so no figure comes from an extracted layout.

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
| Read access, RWL to Q | TABLE_ACCESS | `read` |
| Input setup and hold | not characterised yet | |

## Margins and power

TABLE_FIGURES

## Hold leakage against temperature

TABLE_LEAKAGE

## BIST procedure

The March C- BIST controller is not built yet. It stands in `signoff/pending` with its rows.
