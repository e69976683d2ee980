# weyrbl

weyrbl is a 256-bit register SRAM, 16 words by 16 bits, for the always-on domain of a power-management chip. It holds the sequencer table and the fault log, and the controller reads it at 50 MHz. It is built at transistor level on IHP SG13G2 with sg13_lv devices, for a supply of 1.08 to 1.32 V and -40 to 105 C.

Its bitcell is a 10T cell with a data-independent read port. A 6T core drives a four-transistor read buffer: an RWL-gated access NMOS from the read bitline (RBL) to a middle node, a QB-gated NMOS from that node to the row's RWLB line, and a series PMOS pair, gated by RWL and QB, from VDD to the middle node. In hold, RWLB sits at VDD and the middle node is held near VDD whatever the cell stores, so the unselected cells load RBL alike for either data value and no static path exists. Each column compares its RBL with an internal reference VREFI in a StrongARM latch.

```
 CLK SAE RE WE A[3:0]            D[15:0]                      VREF
  |   |   |  |   |                  |                           |
 +v---v---v--v---v---+     +--------v----------------+    +-----v------+
 | weyrbl_control    |WEN  | weyrbl_write_driver x16 |    | rppd + MIM |
 | input registers,  +---->| data register, BL/BLB   |    | VREFI      |
 | delayed enables   |     +--------+----------------+    +-----+------+
 +--+----------+-----+              | BL, BLB                   |
    | AQ, RDEN | PCH_N, SAEG        |                           |
 +--v-------+  +--------------->+---v----------------------+    |
 | weyrbl_  | WL, RWL, RWLB x16 | weyrbl_column x16        |<---+
 | decoder  +------------------>| 16 x weyrbl_bitcell      |
 +----------+                   | weyrbl_precharge on RBL  |
                                | weyrbl_sense and latch   +--> Q[15:0]
                                +--------------------------+
```

## Results

The table is the `spec/table.md` that `signoff run signoff/weyrbl.toml` wrote in the CI run of `.ci/run` on a fresh clone. Every figure comes from the schematic with estimated wire loads, at the corner that the Where column names, and the three rows marked extracted are held to the schematic until the column is drawn. The rows that are not measured belong to the BIST controller and the margin model, which are not built yet and stand in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Checkerboard and its inverse through the whole array, bit errors | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| A written pattern and its inverse read back at every corner, bit errors | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Read access, RWL to latched data (extracted) | at most 6 | 2.8877 | ns | fs | 2.8403 | 2.8877 | met on the schematic |
| Sense window, each level from the reference at the sense instant, worst unselected data (extracted) | at least 150 | 268.78 | mV | slow | 268.78 | 277.08 | met on the schematic |
| Bitline shift at the sense instant between the two unselected-data patterns (extracted) | at most 15 | 0.005 | mV | fast | 0.005 | 0.005 | met on the schematic |
| BIST routed in sg13g2_stdcell, router violations | at most 0 |  |  |  |  |  | not measured |
| BIST worst setup slack over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| BIST worst hold slack over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| BIST clock period that the slack rows are timed at | at most 20 |  | ns |  |  |  | not measured |
| On-chip variation derate that the slack rows are timed with | at least 5 |  | % |  |  |  | not measured |
| March BIST against the cycle-level array stub, failed tests | at most 0 |  |  |  |  |  | not measured |
| BIST reset test in Icarus, unknown outputs after reset | at most 0 |  |  |  |  |  | not measured |
| Read-margin model against the extracted column at the sense instant | at most 20 |  | mV |  |  |  | not measured |
| Read energy per 16-bit word at typical (schematic) | at most 4 | 2.9548 | pJ | typical | 2.9548 | 2.9548 | met on the schematic |
| Hold leakage per bit, the whole array's hold current over 256, at fast, 1.32 V, 25 C (schematic) | at most 1.5 | 0.86348 | nA | fast temp=25 | 0.86348 | 0.86348 | met on the schematic |
| Hold SNM, least over the mismatch samples, at 1.08 V, slow, -40 C (schematic) | at least 180 | 461.66 | mV | slow temp=-40 sample 26 | 461.66 | 494.23 | met on the schematic |
| Sense amplifier offset sigma (schematic mismatch) | at most 10 | 6.4044 | mV | fast, sigma of 30 samples | 5.0875 | 6.4044 | met on the schematic |
| Read access, RWL to latched data (extracted), stretch | at most 4 | 2.8877 | ns | fs | 2.8403 | 2.8877 | met on the schematic (stretch) |
| Hold leakage per bit, the whole array's hold current over 256, at fast, 1.32 V, 105 C (schematic), stretch | at most 20 | 14.036 | nA | fast | 14.036 | 14.036 | met on the schematic (stretch) |

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | Clock. A, D, RE and WE are captured on its rising edge, and every row line and bitline driver is off while it is low. |
| SAE | input | Sense phase of the system clock, rising 3.0 ns after CLK and falling before CLK falls. Gated inside with the registered read enable. |
| RE | input | Read enable, captured at the rising edge of CLK. |
| WE | input | Write enable, captured at the rising edge of CLK. |
| A[3:0] | input | Word address. |
| D[15:0] | input | Write data. |
| Q[15:0] | output | Read data. Q is valid in the read cycle and holds until the next read, so writes and idle cycles leave it unchanged. |
| VREF | input | Read reference, 250 mV below VDD. It reaches VREFI through a 5 kOhm rppd resistor, so any source impedance serves. |
| VDD, VSS | supply | 1.08 to 1.32 V. |

## Timing

A cycle is one read, one write or nothing, and the benches run it at 50 MHz. Drive A, D, RE and WE from rising-edge flip-flops on CLK, as the benches do with sg13g2_dfrbpq_1. RE and WE must not both be high.

| Event | Time after CLK rises | Run |
|---|---|---|
| SAE rises | 3.0 ns | bench clock |
| RWL rises at its driver | about 1.1 ns | read, typical, schematic |
| Q valid | about 4.0 ns (read access from RWL 2.86 ns) | read, typical, schematic |
| SAE falls, before CLK falls | 9.1 ns | bench clock |
| CLK falls, precharge on | 10 ns | bench clock |

The setup and hold times of the input registers have not been characterised yet. The registers sit one inverter behind the CLK pin, and the benches launch the inputs from standard-cell flip-flops on the same edge.

## Using the project

The project needs `signoff`, the sign-off command installed on this machine, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. While items stand in `signoff/pending`, a run ends SIGNOFF OPEN at best. It also needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11, GNU make, git and patch. `.ci/run` installs the Python packages of `requirements.txt` and any missing Debian packages.

Both commands below set up a fresh machine first. To run the main job, the checkerboard through the whole array at typical, which prints its bit errors:

    .ci/run main

To run the tests that CI runs (the pytest tests, then `signoff run` on every configuration in `signoff/`):

    .ci/run

Once set up, `make main` runs the main job again, `make bench BENCH=read CORNER=slow` runs one bench at one corner, and `make tables` rebuilds the sizing tables described in `design/README.md`.

On 8 cores the CI run of `.ci/run` took 1156 s (19.3 minutes) of wall time. Its longest simulation, the checkerboard at typical, took 18.9 CPU minutes, within the plan's budget of 20.

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | One SPICE subcircuit per block, hand-written, and `make_netlists.py`, which types out the regular column and array netlists |
| `benches/` | ngspice decks, the shared whole-array harness, the stimulus generator and the post scripts that count read errors and measure the SNM |
| `design/` | gm/ID and delay table scripts |
| `signoff/` | The configuration, the locked limits and the list of what is still open (`signoff/pending`) |
| `tests/` | pytest tests of the measurement and stimulus scripts, and the planted circuit fault |
| `doc/` | Datasheet, design review table, design failures and plots |
