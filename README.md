# weyrbl

weyrbl is a 256-bit register SRAM, 16 words by 16 bits, for the always-on domain of a power-management chip. It holds the sequencer table and the fault log, and the controller reads it at 50 MHz. It is built at transistor level on IHP SG13G2 with sg13_lv devices, for a supply of 1.08 to 1.32 V and -40 to 105 C.

Its bitcell is a 10T cell with a data-independent read port. A 6T core drives a four-transistor read buffer: an RWL-gated access NMOS from the read bitline (RBL) to a middle node, a QB-gated NMOS from that node to the row's RWLB line, and a series PMOS pair, gated by RWL and QB, from VDD to the middle node. In hold, RWLB sits at VDD and the middle node is held near VDD whatever the cell stores, so the unselected cells load RBL alike for either data value and no static path exists. Each column compares its RBL with an internal reference VREFI in a StrongARM latch. The row's read pulse is timed in the control by two copies of the cell's read stack, so a bitline that reads 0 stops about half-way down at every corner instead of at VSS, and its restore costs half as much.

For deep standby the macro has a retention mode. On RET it isolates its outputs, gates off the periphery's supply (VDDP) and leaves the cells on VDDA, which a diode-connected PMOS clamp then holds 0.14 to 0.44 V below VDD, where the clamp's current meets the array's leakage. Four canary cells, built from the bitcell's devices but skewed to fail first, record whether VDDA ever fell low enough to lose data, and RETOK reports it after the wake-up.

```
 CLK SAE RE WE A[3:0]            D[15:0]                      VREF
  |   |   |  |   |                  |                           |
 +v---v---v--v---v---+     +--------v----------------+    +-----v------+
 | weyrbl_control    |WEN  | weyrbl_write_driver x16 |    | rppd + MIM |
 | input registers,  +---->| data register, BL/BLB   |    | VREFI      |
 | enables, row timer|     +--------+----------------+    +-----+------+
 +--+----------+-----+              | BL, BLB                   |
    | AQ, RDEN | PCH_N, SAEG        |                           |
 +--v-------+  +--------------->+---v----------------------+    |
 | weyrbl_  | WL, RWL, RWLB x16 | weyrbl_column x16        |<---+
 | decoder  +------------------>| cells, precharge (VDDA)  |
 +----------+                   | sense and latch (VDDP)   |
                                +------------+-------------+
  periphery above on VDDP                    | QB[15:0]
                                +------------v-------------+
 RET ---+   RETCLR   ISO        | weyrbl_isolation         |
        |     |    +----------->| 16 x NOR2 on VDD         +--> Q[15:0]
 +------v-----+----+--+         +--------------------------+
 | weyrbl_retention   | GATE_P, GATE_A1, GATE_A2
 | sequencer on VDD   +------------------------+
 +------+-------------+                        |
        | PRESET, SAMPLE            +----------v---------------+
 +------v-------------+             | weyrbl_power             |
 | weyrbl_monitor     +--> RETOK    | VDD -> VDDP header,      |
 | canaries on VDDA,  |             | VDD -> VDDA headers,     |
 | RETOK latch on VDD |             | clamp, decoupling        |
 +--------------------+             +--------------------------+
```

## Results

The table below comes from the CI run of commit 7764c44, before the retention mode was added; no CI run with the mode has passed yet (see the CI time under Using the project); the mode's figures come from the single-bench runs named in the Retention mode section, on the netlists of commit 7458612, which carry the mode. The table is the `spec/table.md` that `signoff run signoff/weyrbl.toml` wrote in the run of `.ci/run` on a fresh clone of commit 7764c44 with an empty HOME. Both configurations ended SIGNOFF PASS, every planted fault was caught, and the run took 2073 s of wall time on 8 cores. Every row of the specification is met, and so are the project's own rows, among them the read energy budget of 3.5 pJ (3.44 pJ), which the timed row pulse reached.

signoff's kind "models" prints "met on the schematic" for every simulated figure, but each run's `cells.spice` holds the column's extraction wherever a bench instances the column. The read column is drawn (`layout/weyrbl_column.py`), passes the kit's KLayout DRC and a netgen LVS match, and its extraction replaces its schematic in every array bench. The rows marked extracted, read energy, hold leakage and the model's agreement therefore come from the extracted column, with the control, decoder, write drivers and VREF network on their schematics. The hold SNM and offset rows come from the bitcell and the sense amplifier on their schematics, as the specification asks. The BIST rows come from Icarus and the OpenROAD flow, the model rows from `model/margin.py` on block runs and the macro's own read at each corner, and the layout rule row from `layout/rules.py` on the column's GDS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|------|---|---|---|---|
| Checkerboard and its inverse through the whole array, bit errors | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| A written pattern and its inverse read back at every corner, bit errors | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Read access, RWL to latched data (extracted) | at most 6 | 3.4695 | ns | slow | 3.1061 | 3.4695 | met on the schematic |
| Sense window, each level from the reference at the sense instant, worst unselected data (extracted) | at least 150 | 202.87 | mV | sf | 202.87 | 260.66 | met on the schematic |
| Bitline shift at the sense instant between the two unselected-data patterns (extracted) | at most 15 | 0.2967 | mV | fast | 0.2967 | 0.2967 | met on the schematic |
| BIST routed in sg13g2_stdcell, router violations | at most 0 | 0 |  | typical | 0 | 0 | met |
| BIST worst setup slack over the slow and fast corners, 5% derate | at least 0 | 10.412 | ns | typical | 10.412 | 10.412 | met |
| BIST worst hold slack over the slow and fast corners, 5% derate | at least 0 | 0.1727 | ns | typical | 0.1727 | 0.1727 | met |
| BIST clock period that the slack rows are timed at | at most 20 | 20 | ns | typical | 20 | 20 | met |
| On-chip variation derate that the slack rows are timed with | at least 5 | 5 | % | typical | 5 | 5 | met |
| March BIST against the cycle-level array stub, failed tests | at most 0 | 0 |  | typical | 0 | 0 | met |
| BIST reset test in Icarus, unknown outputs after reset | at most 0 | 0 |  | typical | 0 | 0 | met |
| Read-margin model against the extracted column at the sense instant | at most 20 | 14.941 | mV | typical | 4.7412 | 14.941 | met on the schematic |
| Read energy per 16-bit word at typical (schematic) | at most 4 | 3.4434 | pJ | typical | 3.4434 | 3.4434 | met on the schematic |
| Hold leakage per bit, the whole array's hold current over 256, at fast, 1.32 V, 25 C (schematic) | at most 1.5 | 0.91528 | nA | fast temp=25 | 0.91528 | 0.91528 | met on the schematic |
| Hold SNM, least over the mismatch samples, at 1.08 V, slow, -40 C (schematic) | at least 180 | 461.66 | mV | slow temp=-40 sample 26 | 461.66 | 494.23 | met on the schematic |
| Sense amplifier offset sigma (schematic mismatch) | at most 10 | 6.5179 | mV | fast, sigma of 30 samples | 5.3225 | 6.5179 | met on the schematic |
| Read access, RWL to latched data (extracted), stretch | at most 4 | 3.4695 | ns | slow | 3.1061 | 3.4695 | met on the schematic (stretch) |
| Hold leakage per bit, the whole array's hold current over 256, at fast, 1.32 V, 105 C (schematic), stretch | at most 20 | 14.873 | nA | fast | 14.873 | 14.873 | met on the schematic (stretch) |
| A written pattern and its inverse read back at fast, 1.08 V and 105 C, bit errors | at most 0 | 0 |  | fast vdd=1.08 | 0 | 0 | met on the schematic |
| Read energy per 16-bit word at typical, the project's budget under the 4 pJ row (extracted) | at most 3.5 | 3.4434 | pJ | typical | 3.4434 | 3.4434 | met on the schematic |
| Sense window with VREF from a 10 kOhm rppd divider, opposite words read back to back (extracted) | at least 150 | 212.31 | mV | sf | 212.31 | 235.56 | met on the schematic |
| Sense amplifier offset sigma from the kit's threshold mismatch and the model's sensitivities (model) | at most 10 | 5.4615 | mV | fast | 4.4981 | 5.4615 | met on the schematic |
| LU.b and wide-metal spacing, measured by the project's own script on the column GDS, violations | at most 0 | 0 |  | typical | 0 | 0 | met |

With the retention mode in place, these rows were run one bench at a time on the netlists of commit 7458612 (`signoff sim signoff/weyrbl.toml BENCH --corner ...`), with the column extracted and the other blocks on their schematics:

| Row | Limit | Figure | Where |
|---|---|---|---|
| Sense window, worst of the eight reads | at least 150 mV | 257 mV | typical |
| Sense window | at least 150 mV | 213 mV | slow |
| Sense window with SAE at 2.5 ns, 0.5 ns early (project row) | at least 150 mV | 192 mV (75 mV before the CLKD chain was shortened) | slow |
| Drop of VDDP and VDDA during the reads (project row) | at most 50 mV | 31 mV | slow |
| Read access, RWL to Q | at most 6 ns (4 ns stretch) | 3.27 ns at typical, 3.57 ns at slow | typical, slow |
| Pattern read-back, bit errors | 0 | 0 | slow, and slow at 1.08 V |
| Read energy per word | at most 4 pJ (3.5 pJ project row) | 3.42 pJ | typical |
| Hold leakage per bit | at most 1.5 nA (20 nA stretch) | 1.08 nA at 25 C, 15.4 nA at 105 C | fast |
| Model agreement with the macro's read | at most 20 mV | 11.8 mV | typical |
| RETOK after a lossy retention and RET low for 30 ns or 3 ns (project row) | 0 | 0 | typical, `monitor` |
| RETOK after RETCLR and a clean retention (project row) | 1 | 1 | typical, `monitor` |
| Retention current per bit (project rows, open) | at most 0.2 nA and 3.5 nA | 0.243 nA and 3.70 nA | fast at 25 C and 105 C |

The planted faults were caught in the same run: `bitcell_pullup_gate` by the hold SNM row, `sense_pair_width` by the model's offset row, `bist_march_order` by the BIST bench and `column_precharge_via` by the column's LVS. The column's own configuration (DRC, LVS and the extracted column read at fast and 105 C, bitline shift 0.014 mV) ran beside the macro's.

The drawn column is 9.0 um by 69.07 um, 621.6 um2, or 38.9 um2 a bit. What stays estimated is outside the column: 2 fF on each row line and 3 fF on SAEG and PCH_N for the stubs from the decoder and the control to the first column, 5 fF on VREFI from its resistor, 12 fF on CLK and WEN to the write drivers, and the wiring inside the control, decoder and write drivers, which carry junction areas but no wire loads. The offset bench keeps its 6 fF estimate on RBL.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | Clock. A, D, RE and WE are captured on its rising edge, and every row line and bitline driver is off while it is low. |
| SAE | input | Sense phase of the system clock, rising 3.0 ns after CLK and falling before CLK falls. Gated inside with the registered read enable. |
| RE | input | Read enable, captured at the rising edge of CLK. |
| WE | input | Write enable, captured at the rising edge of CLK. |
| A[3:0] | input | Word address. |
| D[15:0] | input | Write data. |
| Q[15:0] | output | Read data. Q is valid in the read cycle and holds until the next read, so writes and idle cycles leave it unchanged. Q reads 0 from RET rising to the end of the wake-up, and is undefined after it until the first read. |
| VREF | input | Read reference, VDD - 250 mV nominal, up to VDD - 150 mV. At VDD - 300 mV the sense window fails 150 mV at sf. It reaches VREFI through a 5 kOhm rppd resistor and a MIM capacitor (see the datasheet for the source impedance). |
| RET | input | High requests retention. It may change only while CLK, SAE, RE and WE are low, at least one cycle after the last access. An edge that arrives while a sequence runs waits for it to end. |
| RETCLR | input | A high pulse sets RETOK, once the controller has written the data that it needs. Only while RET is low and no sequence runs. |
| RETOK | output | High if no retention since the last RETCLR let a canary lose its state, so the stored data can be trusted. Each wake-up can only clear it. Undefined after power-up until the first RETCLR. |
| VDD, VSS | supply | 1.08 to 1.32 V. VDD stays on in retention. |

## Timing

A cycle is one read, one write or nothing, and the benches run it at 50 MHz. Drive A, D, RE and WE from rising-edge flip-flops on CLK, as the benches do with sg13g2_dfrbpq_1. RE and WE must not both be high.

| Event | Time after CLK rises | Run |
|---|---|---|
| SAE rises | 3.0 ns | bench clock |
| RWL rises at its driver | 1.43 ns at slow, 0.73 ns at fast | a read of row 5 with the two-stage CLKD chain, before the mode's blocks were added, extracted column |
| RWL falls at the end of its timed pulse | 0.73 ns after it rises, 1.21 ns at slow | model bench's read of the macro, extracted column |
| Q valid | 4.34 ns, 5.29 ns at slow (read access from RWL 3.20 ns, 3.47 ns at slow) | read, extracted column |
| SAE falls, before CLK falls | 9.1 ns | bench clock |
| CLK falls, precharge on | 10 ns | bench clock |

A, D, RE and WE need at most 0.145 ns of setup (slow) and no hold time at any corner (-0.020 ns at fast), from `make setup-hold` on the schematic netlists of commit 7458612. The datasheet (`doc/datasheet.md`) gives every corner, the margin model, leakage against temperature and the BIST procedure.

## Retention mode

RET high starts the entry. The sequencer, a small asynchronous state machine on VDD with long-channel delay lines, raises ISO, which forces Q to 0 and clamps every row line and bitline to VSS, writes the canaries into their weak state with a PRESET pulse while VDDA is still at VDD, and then turns both headers off. VDDP then floats down, and VDDA settles where the clamp's current meets the array's leakage. RET low starts the wake-up: the periphery header turns on at once, the array header in two steps (a 6 um device, then the 60 um one), SAMPLE reads the canaries into the RETOK latch once VDDA is back at VDD, and ISO falls last. A RET edge that comes while a sequence runs is taken when it ends, and PRESET can only follow the last SAMPLE.

| Step | typical | slow | fast | Run |
|---|---|---|---|---|
| RET rises to ISO high | 0.61 ns | 0.94 ns | 0.46 ns | `monitor` bench, schematic |
| RET rises to the end of PRESET | 1.71 ns | 2.72 ns | 1.43 ns | `monitor` bench, schematic |
| RET rises to both headers off | 4.76 ns | 7.42 ns | 4.09 ns | `monitor` bench, schematic |
| RET falls to the periphery header on | 1.05 ns | 1.64 ns | 0.85 ns | `monitor` bench, schematic |
| RET falls to the small and the main array header on | 2.66 ns, 11.2 ns | 4.17 ns, 17.8 ns | 2.26 ns, 9.3 ns | `monitor` bench, schematic |
| RET falls to SAMPLE | 36.7 ns | 52.5 ns | 27.0 ns | `monitor` bench, schematic |
| RET falls to ISO low, the end of the wake-up | 41.0 ns | 59.5 ns | 30.6 ns | `monitor` bench, schematic |

Hold RET high for at least the entry's whole sequence and low for at least the wake-up's, 60 ns each at slow, and start the first access no earlier than 100 ns after RET falls. A shorter RET pulse is not lost: the sequencer finishes the sequence in progress and then follows RET. Q reads 0 from ISO's rise until ISO falls and is undefined after that until the first read, because the output latches lose their state with VDDP. RETOK holds its value through a retention and is cleared by the wake-up's SAMPLE if a canary lost its state, so read it after the wake-up. Pulse RETCLR for at least 5 ns, as the benches do, while RET is low and no sequence runs.

| Figure | typical | fast, 1.32 V, 25 C | fast, 1.32 V, 105 C | Run |
|---|---|---|---|---|
| VDDA in retention, the clamp against the array | 0.928 V | 1.026 V | 0.908 V | DC balance in the `retention` (typical) and `retention_leakage` (fast) benches |
| Retention current per bit (plan's budget) | | 0.243 nA (0.2) | 3.70 nA (3.5) | `retention_leakage` bench |
| Hold current per bit, RET low, for comparison | | 1.08 nA | 15.4 nA | `leakage` bench |

The canaries trip at 0.18 V (sf) to 0.32 V (fs) of VDDA in nominal runs, above the bitcell's own data-retention voltage of 0.06 to 0.15 V with its bitlines at 0, and below the 0.6 V floor of the retention level. Their guard bands under mismatch are not yet set, and both retention current rows stay open (`signoff/pending`). The whole-array retention bench (`make retention`, configuration `benches/weyrbl_retention.toml`, outside CI) writes rows 0, 5, 10 and 15 through the port, pulses RETCLR, enters retention, lets VDDA go at its DC balance of 0.928 V, holds it for 2 us, wakes up and reads the four rows back. Its run at typical on the netlists of commit c523191 (extracted column, 2748 s of analysis beside eight other simulations) read every bit back (0 bit errors in 4 words), with RETOK 1, VDDA within 0.62 mV of its balance through the 2 us, and ISO low 40.95 ns after RET fell. That run still drove CLK through the kit's sg13g2_buf_8, which the harness has since dropped (doc/failures.md); the bench was not run again on the new harness. The `monitor` bench shows the sequencer and monitor alone through a lossy and a clean retention at typical.

## Using the project

The project needs `signoff`, the sign-off command installed on this machine, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. While items stand in `signoff/pending`, a run ends SIGNOFF OPEN at best. It also needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` for the BIST controller, Python 3.11, GNU make, git and patch. `.ci/run` installs the Python packages of `requirements.txt` (cocotb among them) and any missing Debian packages, and stops if a tool is missing.

Both commands below set up a fresh machine first. To run the main job, the checkerboard through the whole array at typical, which prints its bit errors:

    .ci/run main

To run the tests that CI runs (the pytest tests, then `signoff run` on every configuration in `signoff/`, the column's beside the macro's):

    .ci/run

Once set up, `make main` runs the main job again, `make bench BENCH=read CORNER=slow` runs one bench at one corner, and `make tables` rebuilds the sizing tables described in `design/README.md`. `make layout` writes the column's GDS to `build/layout/`, `make layout-rules` measures LU.b and the wide-metal spacing rules on it with the project's own script, and `make layout-png` redraws the picture in `doc/img/`. These targets run outside CI and record their results in `doc/`:

| Target | What it runs | Recorded in |
|---|---|---|
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges | `doc/crossings.md` |
| `make vref-sweep` | the VREF divider bench over its Thevenin resistance | datasheet, Driving VREF |
| `make model-plots` | the margin model at the five corners, its plots and table | datasheet, Read margin against column height |
| `make read-waveform` | the plot of the macro's read at slow from a model run (`MODEL_RUN`) | datasheet, Read margin against column height |
| `make vref-range` | the read bench at the five corners with VREF from VDD - 450 mV to VDD - 100 mV in 50 mV steps, and the range over which the sense window holds 150 mV | `doc/vref_range.md`, datasheet, Driving VREF |
| `make sae-phase` | the read bench at the five corners with SAE from 2.0 to 4.0 ns after CLK, and the earliest and latest phase at which the sense window holds 150 mV | `doc/sae_phase.md`, datasheet, Timing |
| `make energy-blocks` | the energy bench with a meter in every supply branch of the array (control, decoder, write drivers and sense amplifiers on VDDP, cells, canaries and RWLB stages on VDDA, always-on blocks), configuration `benches/weyrbl_breakdown.toml` | datasheet, Read energy by block |
| `make setup-hold` | the bisection of the input registers' setup and hold times | datasheet, Timing |
| `make leakage-temp` | the leakage bench from -40 to 105 C at the five corners, its plot and table | datasheet, Hold leakage against temperature |

The array benches set and check cell nodes by the extracted column's flat names (`xarr.xcol0.xcell5_q`), so run them on the extraction, not with `--schematic`.

Every bench that CI runs, but the pattern bench, now runs at reltol 1e-3, where the earlier runs used 1e-4, with the read-back bits and the read, offset and vref figures within 1% of the earlier settings on the same netlists. `doc/simulator_settings.md` gives the checkerboard's profile by phase, the settings tried and those checks. The table gives each bench's analysis time, summed over its corners and samples by `benches/cpu_time.py`, which CI prints. It is the simulations' own time, which equals CPU time while each run has a core, and grows when more simulations than cores run.

| Bench, analysis minutes | CI run of eabb1b2 (reltol 1e-4) | CI run of 2b15a51 (reltol 1e-3) | CI run of d8cc957 (timed row pulse) | CI run of 7764c44 (offset steps of 30 ps) | CI run of 929d96d (with the mode, failed) | CI run of c523191 (with the mode, failed) |
|---|---|---|---|---|---|---|
| checkerboard | 48 | 21.1 in its own run at 500 ps, 23.2 in the CI run of ea0028b | 22.8 | 23.7 | 19.5 | 22.7, stopped at 586 ns |
| pattern, six runs | about 89 | 38.8 | 39.3 | 43.4 | 74.8 | 82.4, sf stopped at 185 ns |
| offset, 150 samples | about 70 | 92.0 | 62.7 | 43.7 | 100.1 | 96.0 |
| read, five corners | at least 15 | 38.6 | 40.0 | 41.6 | 143.3, six runs | 162.9, six runs, slow failed |
| vref, five corners | about 38 | 15.3 | 12.4 | 13.1 | 49.8, two runs, three out of time | 34.3 |
| model, five corners, with the macro's own read | about 10 | 43.8 | 43.8 | 42.5 | 120.6 | 137.6, slow failed |
| energy | | 3.4 | 3.5 | 3.6 | 8.9 | 9.1 |
| leakage, two runs | | 1.5 | 1.5 | 1.5 | 5.7 | 3.5 |
| all benches | about 293 | 256.8 | 226.0 | 213.1 | 523.6 | 549.3 |

The figures of eabb1b2 are those recorded for that run as whole-bench totals. Its per-corner logs were not kept, and its read figure counts only part of the bench. The run of 2b15a51 shared the machine with three checkerboard runs in its last 19 minutes, which inflates its offset, vref and model figures. The runs of d8cc957 and 7764c44 had the machine to themselves. They took 2153 s and 2073 s (35.9 and 34.6 minutes) of wall time and 251 and 239 minutes of CPU time, so the 8 cores were busy for 87 to 88% of them. Their figures differ only in the offset rows, since 7764c44 changed the offset bench's step and nothing else that a bench simulates. A run of 5157b52, which changed documents only, took 1992 s, so the wall time varies by a minute or two from run to run.

Before the retention mode, CI stayed above the specification's aim of 30 minutes, within 40. With the mode no CI run has passed yet. The project's CI run of 929d96d ended SIGNOFF FAIL after 6223 s, and a `.ci/run` of c523191 on a fresh clone here ended SIGNOFF FAIL after 5971 s, with the whole-array retention bench running beside it all the while. Both failed on runs that the bench's clock drive and the VREF bench's divider node stopped, and the second also on the read's operating point at slow (`doc/failures.md`); the monitor bench and the retention current rows (each about a minute) add little. Their times are far above the bound of 35 minutes: on this machine the same read deck of commit cb06b99, before the mode, took 258 s a run against about 125 s in the CI run of 7764c44, failed runs spend their time before they stop, and more simulations ran than there are cores. A `.ci/run` of commit 8a5eb0b was stopped 18 minutes in, when its pattern bench at slow stopped at the clock pin. The present benches (CLK with 200 ps edges into 100 fF, the pattern bench at reltol 1e-4) have not been through CI here. Their runs at the corners where CI had stopped are in `doc/failures.md`: the pattern bench at all six of its runs (0 bit errors, 26 to 31 minutes of analysis each beside ten other simulations), the checkerboard at typical (32 words, 0 bit errors), the read bench at typical and at slow with their early-SAE runs, the model bench at slow, the VREF bench at typical, fast, sf and fs, the energy bench (3.421 pJ) and the leakage bench met their rows. The pattern bench alone now takes about 175 CPU minutes, so CI with the mode would take well over an hour on this machine. The configurations' rows start in the order of the limits file, so the project's own rows start last: in the run of 7764c44 the pattern bench at fast and 1.08 V started 26.6 minutes in and ended 6 minutes later, after every other simulation. `doc/failures.md` records the attempts.

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | One SPICE subcircuit per block, hand-written, and `make_netlists.py`, which types out the regular column and array netlists |
| `layout/` | The gdstk scripts that draw the bitcell, the sense amplifier and the read column, their drawing helpers, and `rules.py`, the project's own LU.b and wide-metal spacing check |
| `benches/` | ngspice decks, the shared whole-array harness and its metered copy for the energy bench, the shared check of the nodes that `.ic` sets, the stimulus generator, the post scripts that count read errors and measure the SNM, the VREF range table and the CPU time report |
| `model/` | The read-margin model (`margin.py`), the command that makes its block runs (`blocks.py`) with their decks, and its plots |
| `rtl/` | The March C- BIST controller in SystemVerilog |
| `tb/` | The cocotb bench of the BIST against a cycle-level model of the array, and its reset test |
| `flow/` | The build of the BIST controller through the stock OpenROAD flow in sg13g2_stdcell, and its timing script |
| `design/` | gm/ID and delay table scripts |
| `signoff/` | The configurations of the macro and of the drawn column, the locked limits and the list of what is still open (`signoff/pending`) |
| `crossings/` | The configuration of the two passives crossings, which CI does not run |
| `tests/` | pytest tests of the measurement, stimulus, netlist generator, model, VREF range, CPU time, flow report and layout rule scripts, their inputs in `tests/cases/`, and the planted circuit, layout and logic faults |
| `doc/` | Datasheet, design review table, design failures, simulator settings, the VREF range table and plots |
