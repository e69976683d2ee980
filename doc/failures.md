# Design failures

Each entry gives what failed, its cause and the fix. Figures come from the schematic at the typical corner unless an entry says otherwise.

## The offset bench loaded VREFI with sixteen resistors

The first offset bench built one sixteenth of the VREF network as sixteen rppd resistors in series with one sixteenth of the MIM capacitor. The resistors' own substrate capacitance then loaded the reference input with about 30 fF, sixteen times the area of the real network, and the bench reported an offset far outside its search range. The bench now carries the array's own network (one rppd and the full MIM capacitor), and a current-controlled source of gain 15 draws the kickback of the other fifteen latches from VREFI.

## Kickback on RBL was twice that on VREFI

With about 10 fF of junction and wire on RBL against about 28 fF per column on VREFI, the latches pulled RBL down by 0.37 V and VREFI by 0.17 V when SAEG rose. The comparison then saw a systematic offset of more than 40 mV, and a read of 1 resolved as 0 at every input difference of the old search range. Each column now carries a 3.6 um by 3.6 um MIM capacitor on RBL, and the VREFI capacitor was shrunk to 15 um by 15 um, so both latch inputs see the same capacitance made of the same device and the kickback cancels over the capacitor corners. The input pair was first halved to cut the kickback itself, but the offset sizing below made it larger again, and the balance of the two capacitors now carries the cancellation.

## Offset sigma above the row with a minimum-length latch

The first three sizings of the sense amplifier missed the offset row at typical (30 mismatch samples): 16.6 mV with a 2.4/0.5 um input pair and 1/0.13 um latch devices, 18.9 mV with a 1.2/0.5 um pair, and 12.7 mV with the latch NMOS at 2/0.4 um and the latch PMOS at 1/0.4 um. Runs with mismatch on one group of devices at a time gave 9.8 mV from the input pair and 9.8 mV from the latch NMOS. The kickback leaves the input pair near threshold, so its gain before the latch regenerates is low and the latch NMOS mismatch reaches the input almost undivided. The 2/0.13 um tail also ran the pair at about 0.7 mA, where its gm/ID is about 3 per volt.

The fix runs the pair at about 40 uA each from a 0.5/0.6 um tail, with a 5/0.4 um pair (2 um2) and 2.5/0.4 um latch NMOS. At typical the offset sigma fell to 5.55 mV over 30 samples (`signoff sim ... offset --corner typical`), with 3.8 mV from the pair and 2.7 mV from the latch NMOS in runs with one group mismatched at a time.

## Offset depended on the previous read

With SETB and RESETB on the upper device of each NAND stack of the output latch, the load on the latch outputs depended on the bit held from the previous read. The nominal offset was +16 mV after a 0 and -53 mV after a 1 in the first sizing, and 15 mV apart after the resizing above. SETB and RESETB now drive the lower device of each stack, next to VSS, and the two offsets lie within 0.7 mV of each other at typical and 1.6 mV at every corner. The VREFI capacitor was then set to 17.5 um by 17.5 um, which brings the nominal offset within 1.6 mV of zero at every corner.

## Bitcells at their metastable point in the offset bench

The bitcells that load RBL in the offset bench had no initial state, and the operating point put both storage nodes at 0.57 V, which half turns on the read stack. The bench now sets half the cells to 0 and half to 1 with `.ic`.

## ngspice control-language traps

Three faults in the first decks came from the control language, not the circuit. `<` and `>` in `let` and `if` are taken as file redirections, so comparisons use `lt` and `gt`. `alterparam` followed by `reset` reloads the circuit and discards every vector, including those in the `const` plot, so a search keeps its bounds in control variables and the read bench takes its figures from the plots `tran1` to `tran4`, which survive the reload. `$column.rbl` is read as one variable name, so the read bench loops over the bitline names themselves.

## Whole-array runs too slow for CI

A 45 ns slice of the whole array took 118 s at reltol 1e-4 with a 100 ps step and the default sparse solver, which put the checkerboard near an hour. KLU cut the time for the same slice by a factor of 2.2, and the checkerboard and pattern decks, which judge only bit values, run at reltol 1e-3 with a step of up to 1 ns. Against a 105 ns run at reltol 1e-4 and a 50 ps step, RBL and VREFI moved by at most 2 mV.

## Trapezoidal integration flipped an unselected cell

The first checkerboard ran with trapezoidal integration at reltol 1e-3 and a step of up to 1 ns, and read 55 wrong bits while the pattern bench, with gear integration, read none. A rerun of the first 470 ns with both methods showed a cell of row 2 flipping at 426 ns, while WL2 stayed at 0 V and the selected row 0 was written, with time steps of about 190 ps across the bitline edge. With gear integration and the same step the cell held. A cell cannot be written through an off pass gate, so the flip was numerical, and both whole-array write benches now use gear integration.

## Offset bench too slow for thirty samples at five corners

The first offset bench ramped the input difference over 160 decisions in one 3.2 us transient and took about 90 s of CPU a sample, and a bisection that reloaded the circuit for each trial still took 37 s. The bench now starts the bitline through a switch that opens before the decision, so a trial only alters a source, and runs nine trials of 3.6 ns over a range of 30 mV either side. It takes 7 to 11 s a sample, and its results lie within 0.24 mV of the reloading bench on 32 samples at five corners.

## The offset bench's reference input floated

The first offset bench with real sense amplifiers on VREFI for the other fifteen columns gave an offset past the end of its search range, first ±30 mV and then ±120 mV, in every sample. The stand-in current source had been removed together with the 0 V source that joined the device's reference input to VREFI, so that input floated. The device's INN now sits on VREFI directly, and the search covers ±120 mV in eleven trials.

## Mean offset follows the other columns' data

With real sense amplifiers on VREFI, the mean offset at typical is -27 mV when the other fifteen columns read 0 and +24 mV when they read 1 (30 samples each), where the current-source stand-in kept it within 2 mV of zero. A latch whose bitline is near ground draws its whole tail through its VREFI input, so it kicks VREFI harder than a balanced latch, and one whose bitline is at VDD kicks it less. The sigma stays at 5.5 to 5.6 mV. Nothing was changed in the circuit, because the sense window is measured before the decision and is more than 230 mV larger than the shift, and the shift is named in the datasheet beside the offset row.

## MIM plate missed the VSS strap

When the sense amplifier was redrawn taller, its input moved 1.56 um to the left, and the column script placed the RBL balance capacitor over the via stack that feeds its top plate. Its bottom plate then ended 5 nm short of the VSS strap's via stack, and the script stopped on its own check of that overlap. The capacitor is now placed far enough right to cover the strap whatever the input's position.

## Whole-array runs stopped on 'timestep too small'

The pattern and checkerboard decks judge bit values alone, and ran at reltol 1e-3 for speed while every other bench keeps the configuration's 1e-4. The pattern bench at the fast corner with 1.08 V and 105 C, a crossing of the ranges, stopped 0.45 ns after the first clock edge on 'timestep too small' at a node inside the bench's own clock buffer (sg13g2_buf_8). Once the column's extraction replaced its schematic, the checkerboard at typical stopped the same way 0.35 ns after that edge, and with the step held to 200 ps the pattern bench at fast stopped at 229 ns on WEN, the write-enable bus. Trials from the same netlists then passed or failed at those instants from one small change of settings to the next: a maximum step of 100 ps, 200 ps or 500 ps, reltol at 2e-4, a 1 TOhm shunt or a gmin of 1e-11 S on every node, or the sparse solver in place of KLU got past one failure, and the same change, or two of them together, stopped another run elsewhere (the pattern bench at slow with the sparse solver stopped at 2.6 ns). No setting at reltol 1e-3 held everywhere, and back at the configuration's 1e-4 the pattern bench at slow still stopped at 2.6 ns, before the first clock edge, at the clock buffer's inner node, and with the clock buffer fed through 50 Ohm, at its input. Both nodes were quiet then, while the bench flops came out of reset, and in a run that went through the buffer's input stayed within a few tenths of a microvolt of 0 V. With the voltage tolerance at 10 uV in place of 1 uV, the first 40 ns of the pattern bench at all five corners and at fast with 1.08 V, and of the checkerboard at typical, went through. The harness now feeds the clock, the sense phase and the bench flops' reset through 50 Ohm each, as a board would, and the pattern and checkerboard decks keep the configuration's reltol of 1e-4 and KLU with a voltage tolerance of 10 uV and the step held to 200 ps and 500 ps. The crossing is kept as the row `pattern_fast_low_supply`.

## Sense window of 95 mV at slow on the extracted column

The first CI run on the extracted column gave a sense window of 95 mV at the slow corner, where the schematic had given 269 mV, while typical stayed at 264 mV. RWL reached VDD/2 only 1.0 ns before SAEG rose. The extracted row line carries about 4.8 fF in each column, 77 fF over sixteen, much of it to RWLB, which falls beside it as RWL rises, where the schematic had assumed 10 fF of wire. The 0.6/1.2 um RWL inverter then rose too slowly at ss, 1.08 V and 105 C. With 2/4 um it reaches VDD/2 0.32 ns earlier, and a read of 0 leaves RBL 346 mV under VREFI at the sense instant in a single read at slow (`read` deck cut to one run).

## Checkerboard past its CPU budget

With the column extracted, reltol back at 1e-4 and the step held to 500 ps, the checkerboard at typical took 51.2 CPU minutes in CI, where the plan budgets 20 and the schematic checkerboard at reltol 1e-3 had taken 18.9. It stays within its bench's limit of 80 minutes, and CI took 52 minutes of wall time on 8 cores, inside the 60-minute bound but past the 30-minute aim. No cheaper setting has been found that also runs every corner to the end. With the model, the BIST and the flow added, the CI runs of ad335c0 and c7799ea took 53.9 and 44.6 CPU minutes for the checkerboard and 56 and 48 minutes of wall time, which the checkerboard still sets, since every other run fits beside it on the remaining seven cores.

## Systematic offset in the first drawn sense amplifier

The first sense amplifier layout that passed DRC and LVS added about 3 mV of systematic offset in its extraction against the schematic, read with a bisection bench of 16 steps outside signoff on the sense amplifier alone at typical. Its two halves were wired differently, so MIDP and MIDN, and SETB and RESETB, carried unequal coupling. The wiring was redrawn as an exact mirror image about the cell's centre, with the three crossings that cannot be mirrored each run between shield tracks, and the extraction's couplings of each pair now agree within 0.01 fF. The extracted offset then lay within 0.5 mV of zero at typical, at ss with 1.08 V and 105 C, and at ff with 1.32 V and -40 C, after a read of 0 and after a read of 1.

## First model read of 0 was 36 mV fast at slow

The first margin model started RBL's discharge at the instant RWL crossed VDD/2, with the cell's current taken against an ideal RWLB at ground. Against the extracted column it agreed within 3 mV on reads of 1 but reached the sense instant 36 mV lower on reads of 0 at slow, 20 mV at sf and 11 mV at the other corners. Plotted beside the column's RBL, the model ran ahead by about 0.1 ns from the start and its slope was 3% steeper all the way down. RWLB falls through its own driver after RWL rises, and the column's RWLB carries that driver's bounce, which the ideal ground left out. The model now takes the read current of one cell through the same kit cells that drive the column read, and starts the discharge at the instant from which the final read current would pass the charge that a cell on a held RBL passes after the row edge, both from block runs at the corner. The largest difference fell to 6 to 9 mV at slow, sf and typical.

## Bitcell sweep lost its state at -40 C

Once the row lines came from kit cells, the model's DC sweep of one bitcell set its stored value by a nodeset alone, and at sf and -40 C the operating point went through gmin stepping and settled with the cell flipped, which the deck's own check caught. The storage nodes are now held at their rails by sources for the sweep, which is where a static cell with no write sits.

## Sensitivity runs that stepped nothing

The first sensitivity deck skipped its threshold step on every device, so each device seemed to move the offset by nothing. It compared device names with `ne`, which ngspice's control language evaluates as numbers, so every name equalled the word 'nominal'. The deck now counts its passes and steps by number, and every device's sensitivity is printed with the trip point it came from.

## A looser charge tolerance flipped checkerboard bits

With reltol at 1e-3, a charge tolerance of 1e-13 C in place of ngspice's 1e-14 C cut the first 475 ns of the checkerboard at typical from 3,347 to 2,056 timepoints and from 14,308 to 11,846 Newton iterations, and the read bench at slow stayed within 0.7% of its figures at reltol 1e-4. The whole checkerboard then read 268 wrong bits (29 of its 32 words), and the pattern bench at fast with 1.08 V read 12. The tolerance sets the charge error that each step may leave on a node, reltol times the larger of the node's charge and chgtol, which on a storage node of about 1 fF is 0.1 V at 1e-13 C. The configuration keeps ngspice's default.

## The model was compared with its own column timing

The first model drove row 5 of one column from a kit buffer 2 ns before the sense phase, where the macro at slow gives the cell only 1.32 ns from RWL crossing VDD/2 at its driver to the sense instant, through about 80 fF of extracted row line. Its read-0 window at slow was 714 mV against the macro's 342 mV, and the agreement row passed only because the model was compared with that same column deck. The model now takes the row edge, the sense instant and VREFI from the macro's own read of the whole array, made in the same bench, and is compared with it.

## A word's read currents share one RWLB sink

With the macro's timing in place, the model at typical still missed the macro's read by 18.4 mV. A word read of 0 draws sixteen read currents through the row's one RWLB sink, which lifts RWLB by 60 mV at typical, 47 mV at slow and 91 mV at fast, while the model's DC sweep of one cell held RWLB at ground. The sweep now runs a whole word of sixteen cells on one RBL through a copy of the decoder's sink, sized from the netlist, and the agreement came to 4.5 mV.

## Stack delay taken from kit-driven edges

The delay before the read stack conducts and the charge that the edges couple into RBL were measured with row and precharge edges from kit buffers, so the model ran about 15 ps ahead of the macro. The block run now replays PCH_N, RWL and RWLB of row 5 from the macro's read.

## Precharge charge of the wrong sign at fast

With the replayed edges, the model at fast disagreed with the macro by 40.9 mV. The block run took its steady current at 2.9 ns, where the replayed RWL of the fast corner was already rising, so the charge of the precharge edge came out at -0.85 fC in place of +0.98 fC. The steady window now closes before the row edge.

## Zero-volt ammeters stopped the energy bench's operating point

The first breakdown of the read energy put four 0 V sources between VDD and the supplies of the control, decoder, write drivers and columns. The operating point then failed through gmin and source stepping on a singular matrix at a cell's middle node, where the undivided circuit converged. Each block now takes its own `{vdd}` source, and the four currents add up to the undivided read within 7 aJ (3.921072 pJ against 3.921079 pJ).

## Read energy stays above 3.5 pJ

The project's budget of 3.5 pJ a read at typical, which leaves the retention mode room inside the plan's 3.8 pJ, is not met. Broken down on the extracted column at typical, the read of 0 took 3.92 pJ: 1.48 pJ in the sixteen sense amplifiers with their Q outputs, 1.35 pJ restoring the read bitlines, 0.57 pJ in the control (0.32 pJ of it driving SAEG) and 0.47 pJ in the decoder. Four changes were tried, each with the energy bench at typical and the read bench at slow:

| Attempt | Read energy at typical | Outcome |
|---|---|---|
| SAEG driver of 2/4 um in place of 1/2 um | 0.03 pJ more | dropped |
| RWL driver of 1/2 um, RWLB sink of 4 um, sink gate stage of 0.3/0.9 um | 0.035 pJ less | only the gate stage kept (0.02 pJ), the others cut into the window at slow |
| RWL switched off once SAEG has risen, until CLK falls | 3.72 pJ, 0.20 pJ less | kept |
| Both kept changes together | 3.70 pJ | window 258.4 mV and access 3.51 ns at slow |

The bitline of a read of 0 reaches 45 mV about 1.7 ns after RWL rises at typical, before SAEG, so cutting the row at SAEG cannot shorten its swing there, and the loads outside the columns already take little more than their charging energy. Only a row pulse timed to end before the bitline bottoms out at typical, and after the sense instant at slow, can cut the restore further. In a lumped run of the control and decoder, three long-channel inverters of L = 0.8 um started from the read enable gave an RWL pulse of 1.00 ns at typical and 1.61 ns at slow, against 1.32 ns from RWL to the sense instant at slow. That pulse is not built, and the row stands in `signoff/pending` at 3.70 pJ.

The pulse was then built, first from that chain and then from a copy of the read stack (the next note), and the read came to 3.44 pJ at typical with every window at least 202 mV.

## An inverter-chain row timer ran ahead of the cells at sf

The first row pulse came from three inverters whose two NMOS edges were 0.75 um long, started by RDEN and closing the row latch through a third input of its set gate. The read came to 3.37 pJ at typical, but the sense window fell to 155 mV at slow and 91 mV at sf, where the pulse ended with RBL of a read of 0 only 0.36 V below VDD. In a lumped run of the control and decoder the chain's pulse grew by 1.62 times from typical to slow and by 1.2 times to sf, while the bitline's drop at the row's fall went from 0.52 V at typical to 0.44 V at slow and 0.37 V at sf. The cells' short-channel read stack at 1.08 V and -40 C loses more current than long-channel inverters do, and no sizing of the chain changed that ratio by more than 2%. The timer is now a copy of two read stacks of the bitcell's own devices, which discharge a 4 um by 4 um MIM capacitor into an inverter, so the pulse follows the cells' current. The drop at the row's fall then spans 0.48 V at sf to 0.70 V at fs in the lumped run, the sense window is 202 mV at sf and 239 mV at slow, and the read takes 3.44 pJ at typical, 0.07 pJ more than with the chain, about 0.03 pJ of it in the timer itself and the rest in the longer pulse at typical (energy and read benches, extracted column).

## Checkerboard stopped at the clock source with steps of 1 ns

The checkerboard at reltol 1e-3 with steps of up to 1 ns read every bit right on the netlists of eabb1b2, but once RWL was cut at SAEG the CI run of 2b15a51 stopped it at 126 ns on 'timestep too small' at the node between the bench's 50 Ohm clock source and its clock buffer. The same deck with steps of up to 500 ps and of up to 200 ps ran to the end on the new netlists with 0 bit errors (21.1 and 23.9 CPU minutes), and the deck now takes 500 ps, the step that had also passed on the old netlists.

## The model ran its bitline on past the row's fall

With the timed row pulse, the model's agreement with the macro's read rose to 33 mV at slow and 60 mV at fs, every corner past the 20 mV row. The model stopped the read current at the instant RWL fell through VDD/2 at its driver, so it discharged RBL for 27 to 75 ps longer than the macro, whose access device is almost off by then, since its source sits near RWLB. The coupling block run now also measures a stop delay from the replayed pulse, the instant at which the final read current would have to stop to pass the whole pulse's charge, and the model ends the discharge there. Recomputed from the same block runs, the agreement came to 2.3 to 6.9 mV at the five corners.

## The clock source stopped the pattern bench again

In the first CI run with the timed row pulse (commit 3f36500), the pattern bench at slow stopped at 66.2 ns on 'timestep too small' at the node between the bench's 50 Ohm clock source and its clock buffer, while the bus, clock and cell nodes were quiet, so the row failed for want of a figure. Rerun from that run's own deck, the first 120 ns stopped at the same instant, stopped at 2.7 ns with steps of up to 200 ps, and stopped at 66.2 ns at the buffer's inner node with an absolute current tolerance of 10 pA. With 20 fF or 50 fF on the node, for the pin and trace that a real clock drives, both runs went through. The harness now carries 20 fF of the kit's parasitic capacitor there, which delays CLK by about 1 ps.

## CI past its 30-minute aim

The specification aims CI at 30 minutes on 8 cores. Three attempts since the CI runs of 48 to 56 minutes have brought it to about 35 minutes, and none reached 30:

| Attempt | CI run | Wall time | Outcome |
|---|---|---|---|
| reltol 1e-3 and steps of up to 500 ps for the whole-array benches (see the simulator settings) | ea0028b | 2217 s | checkerboard from about 50 to 23 CPU minutes |
| the column's configuration beside the macro's, the timed row pulse in place | d8cc957 | 2153 s | 251 CPU minutes, cores busy for 88% of the run |
| the offset bench's trials with steps of up to 30 ps, 42% fewer iterations | 7764c44 | 2073 s | offset bench from 62.7 to 43.7 CPU minutes, but the last row started only 30 s earlier |

What is left is set by the order in which signoff starts the rows. It starts them in the order of the limits file, the longest first, and the project's own rows after them, so the pattern bench at fast and 1.08 V, a 6-minute run, starts only once the 150 offset samples have started, about 27 minutes into the run, and ends after every other simulation. The macro's rows take about 213 CPU minutes of analysis, of which the read bench and the model's read of the macro, the same deck, take about 80, so 8 cores cannot bring the run much below 30 minutes without a cheaper whole-array read.


## The read of 0 at slow had no margin on SAE's phase

With SAE 0.5 ns before its nominal phase, at 2.5 ns after CLK, the landed macro (commit cb06b99) read with a sense window of 75 mV at slow (`signoff sim signoff/weyrbl.toml read --corner slow --at sae_phase=2.5n`, extracted column). At slow the delay chain put CLKD 1.09 ns after CLK while the predecoders had settled at 0.56 ns, RWL crossed VDD/2 at 1.82 ns, and SAEG took 1.03 ns from 10% to 90%. The chain now has two stages of 0.6 um instead of four of 0.5 um, which brings CLKD to 0.70 ns at slow and 0.39 ns at fast, 0.13 and 0.14 ns after the predecoders settle, and RWL to 1.43 ns at slow. The SAEG driver grew from a 0.6/0.6 um NAND and a 1.0/2.0 um inverter to 1.2/1.0 um and 1.0/4.0 um, which cuts its rise to 0.48 ns. In a single read of row 5 on the same netlists with the changed control, column 0's window at slow was 237 mV with SAE at its nominal phase and 226 mV with it 0.5 ns early.

## The canaries trip well below the aimed level

The canaries were aimed at a trip of 0.45 to 0.50 V of VDDA at every corner, between the bitcell's data-retention voltage and the 0.6 V floor of the retention level. The cut in `cells/weyrbl_monitor.sp`, the bitcell's devices with a 4 um long pull-up on the preset side (its n-well on VDD) and an off NMOS leaking from that node, trips at 0.27 V at typical, 0.26 V at slow, 0.31 V at fast, 0.18 V at sf and 0.32 V at fs (10 mV steps of VDDA, each held 1 ms, 20 ms at the cold corners, schematic). The bitcell's own retention voltage with its bitlines at 0 is 0.06 to 0.15 V at the same corners, so the canaries fail first, but with less room than aimed. The currents that decide the trip are leakage, which grows with temperature, so no sizing found held the trip level over the corners: long pull-ups reached 0.36 to 0.48 V at the warm corners but only 0.25 V at sf, and their channel charge pulled the preset node down while the headers restored VDDA, so such a canary flipped during a clean wake-up at typical. The trip level is therefore still open, together with the canaries' guard bands under mismatch.

## Longer NMOS leak more in this kit

The plan asks for every always-on device that holds an off state in retention to be at least 0.3 um long. For sg13_lv NMOS the kit's models give the opposite of the usual trend: 0.84 nA per um off current at L = 0.3 um against 0.17 nA per um at 0.13 um (fast, 1.32 V, 25 C), and 38 against 7.2 nA per um at 105 C. The rule is applied to the PMOS of the sequencer, the monitor, the isolation gates and the headers, and the NMOS stay at 0.13 um.

## A wide single-finger device leaked too little

A 120 um periphery header drawn as one finger leaked 6.2 nA at fast and 105 C in the kit's model, against 106 nA as twelve fingers of 10 um. The headers and footers are fingered so that their leakage follows the devices' width.

## The bitline clamps fought the write drivers' pull-ups

With ISO-gated NMOS holding BL and BLB at 0, the NAND pull-ups of the write drivers, which keep both bitlines high between writes, would drive against them from the start of entry until VDDP has collapsed, and again through the wake-up until ISO falls: 81 uA a bitline at typical, about 120 pJ over a 40 ns wake-up for 32 bitlines. A 1.2 um PMOS gated by ISO now sits in series with the pull-ups of each driver. It slows the restore of a bitline after a write from 0.52 to 0.77 ns at slow.

## The whole array's DC solution in retention was not the retention state

The retention level and current come from DC sweeps with VDDA forced. In the first such sweep the cells were set with `.nodeset`, and the operating point at fast and 105 C, reached only through gmin stepping, had every cell storing 1 whatever the nodesets gave, while the sequencer's RET latch sat at 0.61 V, between its states, with the periphery header on and 126 uA flowing. A transient started from that point crawled (under 20 ns in seven minutes). The DC benches now close switches for the DC analysis alone that hold each cell's Q at its data, each canary at its preset state, the RET latch at RET and the RETOK latch high (`benches/stimulus/retention_leakage.inc` and `retention_dc.inc`, typed out by `benches/make_stimulus.py`). Held so, the retention bench's balance at typical came to 0.937 V against 0.940 V without the holds, and the per-block figures of the retention current came out at the balance.

## Retention current above both rows

The plan budgets the retention current at 3.5 nA a bit at fast, 1.32 V and 105 C and at 0.2 nA at 25 C, split into the cells (2.7 and 0.13 nA), the RWLB stages (0.1 and 0.01 nA), the periphery through its header (0.5 and 0.04 nA) and the always-on blocks (0.2 and 0.02 nA). The retention leakage bench, at the DC balance of the clamp against the array with every cell at 0 and then at 1, gives (schematic blocks, extracted column):

| Attempt | fast, 105 C | fast, 25 C |
|---|---|---|
| the first cut, 30 um RWLB footer, latches held by switches to their levels | 3.66 nA | 0.239 nA |
| two 60 um footers in series | 3.66 nA | 0.239 nA |
| the first cut, every latch held by a conductance to VSS on its 0 node | 3.70 nA | 0.243 nA |

The second attempt cut nothing, because the sixteen sinks' own subthreshold slope sets their leakage once their common source has risen by about 0.1 V, so a weaker footer only lifts that node a little more. It was undone, since its gate drew four times the current of the single footer in normal operation. The third row is the same circuit as the first with holds that leave every cell as the circuit holds it; the first holds had left the cells at 1 drawing half the current of the cells at 0, which the circuit's symmetry does not allow. At 105 C the cells take 2.75 nA at a VDDA of 0.91 V, the RWLB sinks 0.22 nA, the periphery header 0.40 nA and the always-on blocks 0.27 nA. At 25 C the cells take 0.18 nA at 1.03 V, and 0.05 nA of it is the sense amplifiers' input pairs, whose gates sit at RBL, held at VDDA by the precharge, while their channels lie at the unpowered VDDP, so about 1 V across the oxide draws a tunnelling current. A longer periphery header or two in series leak the same for the same on-resistance (0.88 nA per um at L = 0.3 um and 0.56 nA per um at 0.5 um, fast and 105 C), so the header's share follows the read's supply drop, 31 mV at slow against 50 mV. `design/header_length.py` gives the ratio of a PMOS's on current at slow and 105 C to its off current at fast and 105 C: about 8,600 at 0.3 and 0.4 um, 8,400 at 0.5 um and 7,700 at 0.8 um, so no length buys the header's share down at the same drop. Both rows stay open.

## Zero-volt meters in the supply branches slowed the energy bench twentyfold

With the headers in place the array's blocks no longer sit on supply pins of their own, so the energy bench's copy of the array first metered each branch of VDDP, VDDA and VDD with a zero-volt source inside the subcircuit. The bench then ran out of its 15 minutes at typical. Two nanoseconds of it took 211 timepoints and 380 s, against 49 timepoints and 4.7 s with the meters replaced by 1 mOhm resistors. The energy bench, which holds the read energy rows, now runs on the macro itself, and the breakdown by supply branch runs outside CI (`make energy-blocks`). The retention current bench keeps the meters, since its DC sweeps are not slowed by them.

## The retention bench stopped at the clock source

The retention bench stops CLK and SAE for the retention, so its harness takes them from PWL sources instead of pulses. At reltol 1e-3 its runs stopped on 'timestep too small' at the node between the 50 Ohm clock source and the clock buffer during the writes, at 86 ns with steps of up to 1 ns, and at 25 and 100 ns with steps of up to 500 ps. At reltol 1e-4 with steps of up to 500 ps the writes go through. The quiet 2 us of the retention then take about 4000 steps, which a larger bound did not cut: with steps of up to 2 ns and 5 ns the writes ran slower than at 500 ps. Two runs at typical, on a machine shared with other simulations, wrote the rows, found VDDA's balance at 0.928 V and entered the retention, then ran out of their 40 minutes inside the 2 us, which a third run crossed at about 0.45 s of analysis a nanosecond. The bench therefore runs outside CI (`make retention`), and its rows stay open until a run reaches the read-back.

## CI with the retention mode has no clean timing yet

The first `.ci/run` with the mode in place (commit 7458612) was stopped after 20 minutes to take the whole-array retention bench out of CI, but its macro configuration's signoff run went on in the background, and the second run (commit e4d9be0) shared the machine with it for its first 28 minutes. In that second run the checkerboard ran to its end with its phases printed and took 2073 s of analysis, and the read bench took over 23 minutes of analysis per corner with 13 simulations on 8 cores, against about 8 minutes in the run of 7764c44. It had not finished 45 minutes in, so CI's time with the mode, its bench CPU times and the verdict of both configurations are still to be measured on a machine to itself.

## CI of 929d96d failed after 6223 s

The project's CI run of commit 929d96d ended SIGNOFF FAIL after 6223 s of wall time and 523.6 CPU minutes of analysis, against 2073 s and 213 minutes for commit 7764c44 before the mode. Its time table shows the causes: the VREF bench gave analysis time for two of its five runs, 25 minutes each, and the other three ran out of their 40 minutes; the model bench's run at typical took 27.5 of its 30 minutes; and the read bench took 24 minutes a corner. Two things were found in runs of the benches' own decks afterwards (doc/simulator_settings.md):

- The node between the VREF bench's rppd divider and the macro's own rppd had no capacitance but the resistors' heads, and the transient's first steps took about 25 Newton iterations each. The bench's run at typical, 5.4 minutes on the netlists of commit cb06b99 before the mode, took over 30. The node and the macro's VREF network are the same in both; why the mode's netlists made the run's start this hard was not found. The node now carries 20 fF of pin and trace, which brought the first 0.2 ns from 60 s to 1.5 s.
- Each whole-array run that starts from `.ic` spent about 60% of its analysis on the transient's operating point, whose cost grows with the number of `.ic` nodes. The stimulus now sets only each latch's stored node, which cuts that operating point from 169 s to 110 s at typical.

This machine also ran the same read deck of commit cb06b99, before the mode, at 258 s a run where the CI run of 7764c44 took about 125 s, so the benches' minutes from earlier runs do not carry over from one machine to the next. The model bench's bound is now 50 minutes.

## The bench's clock buffer stopped runs, and the local CI of c523191 failed

A `.ci/run` of commit c523191 on a fresh clone with an empty HOME ended SIGNOFF FAIL after 5971 s (the whole-array retention bench ran beside it for all of that time). Besides the two open retention current rows, its spec check held these errors:

- the checkerboard at typical stopped on 'timestep too small' at `clock_source`, the input of the bench's sg13g2_buf_8 that drove CLK, at 586.17 ns; the deck resumed after it and printed every phase, but ngspice's error voids the run;
- the pattern bench at sf stopped the same way at 185.45 ns;
- the read bench at slow, in its plain and early-SAE runs and in the model's macro read, failed the transient's operating point: dynamic and true gmin stepping and source stepping all failed, with trouble at the buffer's inner node `xclock.net1`.

The checkerboard and pattern decks and their netlists were the same as in commit e4d9be0, so the first two errors were most likely in the project's CI run of 929d96d as well. Both failures fall 0.5 to 1.2 ns after a rising clock edge. The third came with the stimulus that sets only each latch's stored node: with `.ic` on both nodes the same operating point converged (365 s), with the buffer in place and `.ic` on the stored node it did not, and with the buffer gone it converged in less time (207 s for the operating point and 3 ns). The pattern deck at sf run by ngspice alone stopped at the same 185.451 ns, so the runs are repeatable. With 100 fF on the buffer's input the pattern deck ran through 200 ns, but the read's operating point still failed. With the buffer taken out and CLK driven from the 50 Ohm source with its 20 fF, the pattern deck at sf ran through 200 ns, the checkerboard at typical through 600 ns and the read's operating point converged, so a `.ci/run` of commit 8a5eb0b started with that drive. Its pattern bench at slow then stopped at 5.65 ns, 0.65 ns after the first rising edge, on 'timestep too small' at the same node, now the macro's CLK pin 1 Ohm away, and the run was stopped there. The pattern deck at slow, cut at 12 ns and run by ngspice alone, gave:

| CLK drive, no kit buffer | Pattern at slow, first 12 ns |
|---|---|
| 50 Ohm, 20 fF, 100 ps edges | stops at 5.651 ns (as in CI) |
| 200 Ohm, 20 fF, 100 ps edges | stops at 5.766 ns |
| 50 Ohm, 100 fF, 100 ps edges | runs through |
| 50 Ohm, 20 fF, 200 ps edges | runs through |
| 50 Ohm, 20 fF, 100 ps edges, reltol 1e-4 | runs through |

With both, 200 ps edges into 100 fF, the whole pattern bench at slow stopped again, at 5.749 ns at the same node, so each change only moves the point where Newton's iteration fails, and the failure is not in the drive. The harness keeps that drive, 200 ps edges through 50 Ohm into 100 fF of pin and trace, both within what a clock pin of a macro in a chip sees, with the macro's own clock input stage shaping every edge inside it. The pattern bench, which stopped at three corners in these runs, now runs at reltol 1e-4, at which its deck at slow ran through with the drive of the first row above, as the benches did at 1e-4 before the configuration moved to 1e-3. The read bench measures access from RWL, so the CLK edge does not enter it; SAE keeps its kit buffer and its phase from the source, so it now rises 50 ps less after CLK's midpoint than before.

Runs of the present harness (commit cd9393d's benches, `signoff sim` one bench at a time beside each other on this machine, extracted column): the read bench at slow met its rows (sense window 210.2 mV, with SAE at 2.5 ns 210.5 mV, read access 3.72 ns, supply drop 30.4 mV, bitline shift 0.20 mV), its operating points converging in all eight runs; the model bench at slow met its agreement row (16.9 mV); the VREF bench at sf gave 188.0 mV; the pattern bench at reltol 1e-4 read every bit right at typical, slow, fast, sf, fs and at fast with 1.08 V, 9 words each, in 26 to 31 minutes of analysis a run with eleven simulations on the eight cores; the checkerboard at typical, still at reltol 1e-3, read its 32 words with 0 bit errors and no stop (2758 s of analysis under the same load). On the final commit's benches, the energy bench at typical gave 3.421 pJ (3.420 pJ with the kit buffer in the CI run of c523191), the leakage bench 1.085 nA at 25 C and 15.47 nA at 105 C, the VREF bench 231.3, 224.4 and 227.1 mV at typical, fast and fs, and the read bench at typical a sense window of 258.7 mV (257.1 mV with SAE at 2.5 ns), read access 3.34 ns and a supply drop of 35.0 mV.
