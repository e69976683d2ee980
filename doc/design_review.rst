Design review findings
======================

The plan of weyrbl was reviewed before any circuit was drawn, again by reading the plan against
the specification, and a third time once the schematic macro had landed (R9 to R15). The reviews of the retention
mode's plan and of the signed-off macro gave R16 to R29, and a review of the faster CI and of the
model's read gave R30 and R31. The rows below hold those that the macro and the retention mode's
circuit carry so far. Each finding
below is a concrete case that broke the plan or the circuit, with the fix that the design now
carries and the run that covers it. Runs are named as in ``signoff/weyrbl.toml`` and
``signoff/weyrbl_column.toml``, and figures come from the schematic unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With RE latched while CLK is low, SAEG pulses on a precharged bit line in the cycle after a
       write or an idle cycle, so every latch reads 1 and Q shows FFFF through a write.
     - major
     - SAEG is SAE and RDEN, where RDEN is the delayed clock and the registered RE. SAE rises and
       falls while CLK is high.
     - ``pattern`` bench at all five corners. It runs write-to-read, read-to-write and
       idle-to-read turnovers and counts any Q edge outside a read's SAEG as a bit error.
   * - R2
     - Input latches opened at CLK fall while WL and WEN of the finished cycle were still high, so a
       new address could pulse another row with the old data. At CLK rise the hold margin against a
       controller's flop was about 0.05 ns.
     - major
     - Positive-edge input registers on A, RE, WE and D. Every row and driver enable rises from
       the delayed clock CLKD after the registered inputs have settled and falls with CLK.
     - ``checkerboard`` at typical and ``pattern`` at all five corners, with A, D, RE and WE
       launched from sg13g2 flip-flops on CLK rise and address and data changing every cycle.
   * - R3
     - With VREF driven stiffly, the reference recovers within a decision while RBL does not, so
       the kickback of the latches eats most of a read-1 window. A high-impedance divider instead
       droops after back-to-back reads.
     - major
     - An rppd resistor of about 5 kOhm between the VREF pin and VREFI, and a MIM capacitor on
       VREFI (about 2 ns), so VREFI floats during a decision and settles between reads. Each RBL
       carries a MIM capacitor of its own, sized so that RBL and one sixteenth of VREFI take the
       same kickback.
     - ``read`` bench with VREF from a 50 Ohm source, window taken as RBL - VREFI before SAEG.
       ``offset`` bench with one read bit line on one input and the array's VREF network on the
       other, where a current-controlled source of gain 15 draws the other latches' kickback.
   * - R4
     - Hold leakage counted per cell misses the RWLB pull-downs, the sense amplifiers and the
       logic, which together can take the macro past 1.5 nA per bit.
     - major
     - The figure is the whole array's hold current from VDD over 256, half the cells at 0 and
       half at 1, taken from a transient after settling.
     - ``leakage`` bench on the whole array at fast, 25 C and 105 C.
   * - R5
     - Model agreement compared after the reference error is subtracted differs from the column
       read by about 17 mV before any modelling error.
     - major
     - The model integrates RBL from block runs and compares RBL - VREF with the extracted
       column's RBL - VREFI at the sense instant, for both data levels and both unselected
       patterns, before any budget term. The reference error, the systematic and random offset
       and the noise enter only the margin and the failure rate.
     - Row ``model_agreement`` at every corner (6.1 to 10.6 mV in ``make model-plots``), and
       ``tests/test_margin.py``, where the column's own levels fed back give 0 mV and a planted
       10 mV shift gives 10 mV in both orders.
   * - R6
     - Under a planted layout fault the benches cannot reach the storage nodes that they set with
       ``.ic`` inside a drawn column, so the run ends on an error, which is no catch.
     - major
     - The layout fault is aimed at the column configuration's LVS, which reruns no bench.
     - The fault ``column_precharge_via`` in ``signoff/weyrbl_column.toml`` leaves out the Via1
       between the precharge drain and RBL. Its build redraws the column, and LVS of the copy fails
       on the open RBL, with no bench run.
   * - R7
     - The whole-array checkerboard at a 10 ps step takes over two hours of CPU, past signoff's
       30-minute run limit.
     - major
     - The checkerboard deck sets its step for a CPU budget of 20 minutes, saves only Q and SAEG,
       and its bench sets ``minutes`` above the measured time. The step was checked against a finer
       step on a short run.
     - ``checkerboard`` CPU time, printed by CI and recorded in the README.
   * - R8
     - With the checkerboard queued last, CI on 8 cores ended at about 40 minutes.
     - major
     - The longest rows come first in the limits, every bench has a CPU budget, and the circuit
       fault aims at a short bench.
     - CI prints its wall time and the longest run's CPU time, recorded in the README.
   * - A1
     - A wiring slip that feeds A2 to both inputs of the upper predecoder leaves only 8 distinct
       words. A checkerboard depends on A0 alone, so aliased addresses hold the same data and
       writing all words and reading them back passes. The pattern rows 0, 5, 10 and 15 still land
       on four different rows.
     - major
     - The checkerboard sequence writes the checkerboard, then at each address reads the word and
       writes its inverse, then reads every inverse. Two aliased addresses then return the inverse
       where the checkerboard is expected. The sequence is still 64 cycles.
     - ``checkerboard`` at typical, and the cycle-level test ``tests/test_stimulus.py``, which
       runs the sequence on an array model with the aliasing slip and shows that the new sequence
       finds it and the plain write-all, read-all sequence does not.
   * - R9
     - VREF was said to take any source impedance, but only a 50 Ohm source was simulated. A
       divider of about 10 kOhm Thevenin resistance off VDD recovers with about 7 ns, so part of
       each read's kick is still on VREFI at the next read, with the sign of the last word.
     - major
     - A bench drives VREF from a divider of kit rppd resistors off VDD and reads an all-0 word,
       an all-1 word and the all-0 word again back to back. A sweep of the divider's Thevenin
       resistance gives the largest source impedance at which the window still holds, and the
       datasheet states it in place of the old claim.
     - ``vref`` bench, the project's row ``vref_divider_window`` at all five corners with
       10 kOhm, and ``make vref-sweep`` outside CI.
   * - R10
     - An ``.ic`` on a node that does not exist is only a warning in ngspice, so a renamed net
       leaves a bench running from no defined state while it still prints figures.
     - major
     - Every bench that sets state with ``.ic`` reads a sample of the nodes it set 1 ns into the
       run (every column's selected cells, a few unselected cells and output latches) and exits
       non-zero if one is off its level by more than a fifth of VDD. signoff also refuses a run
       whose log holds such a warning.
     - ``read``, ``energy``, ``leakage``, ``vref``, ``offset`` and ``column`` benches.
   * - R11
     - The offset bench stood a current-controlled source of gain 15 in for the other fifteen
       sense amplifiers on VREFI, an ideal element between blocks that also copied this latch's
       balanced kick, while in the array a column reading 0 draws its whole tail through the
       VREFI side.
     - major
     - The bench carries fifteen real sense amplifiers on the array's VREFI network, their
       bitlines all reading 1 or all reading 0. At typical over 30 samples the sigma is 5.62 mV
       with the others at 1 and 5.53 mV with them at 0, so the bench runs with the others at 1.
       The mean offset follows the others' data, +24 mV and -27 mV, where the stand-in had kept it
       within 2 mV of zero. The sense window is measured before the decision and keeps more than
       230 mV after that shift at every corner.
     - ``offset`` bench at every corner, ``signoff sim signoff/weyrbl.toml offset --at others=0,1``
       for the comparison.
   * - R12
     - A planted circuit fault in a drawn block can't move a model figure, since the benches
       simulate the extraction.
     - major
     - The fault ``sense_pair_width`` types the sense amplifier's input pair 0.5 um wide in place
       of 5.0 um. The drawn column keeps its pair, so the column read does not move, while the
       model's sense amplifier runs on the schematic.
     - The project's row ``model_offset_sigma`` (at most 10 mV, as the offset row) at every
       corner, on the ``model_offset`` bench, which runs the model's offset spread alone in about
       20 s a corner. With the fault the whole model at typical gave an offset sigma of 12.9 mV
       in place of 4.9 mV and a systematic offset of 4 mV in place of 27 mV, and the agreement
       stayed at 8.9 mV. In CI the fault gave 12.6 to 13.5 mV at the five corners.
   * - R13
     - A mismatch spread can't be measured inside the model's command, which is one sample.
     - major
     - The command reads the threshold mismatch coefficients from the kit's
       ``sg13g2_moslv_mismatch.lib`` and each device's W and L from the netlist, and steps each
       device's gate by 10 mV in nominal runs of the sense amplifier (eleven devices of the
       latch, trip point by bisection) and of the read path (three devices, read current).
       The offset sigma is the root sum of squares of sensitivity times spread.
     - ``model`` bench at every corner: 4.5 to 5.5 mV against 5.3 to 6.5 mV from the 30
       samples of the ``offset`` row, which also carry the current-factor and size mismatch
       that the threshold steps leave out. The datasheet gives both.
   * - R14
     - KLU, set for every run, breaks the model's ``.noise`` run.
     - minor
     - The model's noise deck switches to the sparse solver in its own ``.control`` and holds
       the latch outputs at VDD, so that the integrating input pair has an operating point.
       The command stops unless the density is finite and positive, and the model calls the
       figure an estimate.
     - ``model`` bench at every corner, 0.39 to 0.61 mV rms.
   * - R15
     - With the column drawn, the energy and leakage benches simulate its extraction while their
       rows say schematic, and a ``--schematic`` run lacks the column's wire loads.
     - minor
     - The README and the datasheet say that CI's read energy and hold leakage come from the
       extracted column with the rest of the macro on its schematic, the harder test of both.
     - ``energy`` and ``leakage`` benches, whose ``cells.spice`` holds the extracted column.
   * - A2
     - The flip-flop, inverter and NAND subcircuits were written twice or three times, in the
       control, the write driver and the decoder, with the same devices, so a sizing fix in one
       copy would miss the others.
     - minor
     - One block a file: ``weyrbl_flop``, ``weyrbl_inv``, ``weyrbl_nand2`` and ``weyrbl_nand3``,
       instanced wherever they are used and listed as cells.
     - ``leakage`` at fast and 25 C gives the same 0.8635 nA per bit as before the change, and the
       ``pattern`` row at every corner.
   * - A3
     - The read bench read row 5 only, so the cell farthest from the sense amplifier, at the far
       end of RBL, was never read.
     - minor
     - Each run reads row 5 and then row 15, the top row of the drawn column, with opposite data,
       and prints the access, window and shift of each row beside the worst of both.
     - ``read`` bench at every corner on the extracted column.
   * - R16
     - A second RET edge during the wake-up presets the canaries again, so a failed retention
       followed by RET low for 30 ns reads RETOK = 1.
     - critical
     - ``weyrbl_retention`` latches RET only while no sequence runs: a transparent latch whose
       enable is the state agreeing with the last tap of its delay line. PRESET is a pulse of the
       entry alone, and a new entry can only begin once SAMPLE of the wake-up has ended.
     - ``monitor`` bench at typical with RET low for 30 ns and for 3 ns between a retention below
       the canaries' trip and a clean one (row ``monitor_loss_kept``, RETOK 0 in both).
   * - R17
     - A clamp holding RWLB at VDDA would forward-bias the sink PMOS drains into the unpowered
       VDDP well and power the periphery up through the retention clamp.
     - major
     - Only ISO-gated NMOS to VSS clamp the row lines (WL, RWL and each RWLB stage's input) and the
       bitlines. The RWLB stage itself moves onto VDDA.
     - ``retention_leakage`` bench at fast, 25 C and 105 C, with VDDA free at its DC balance,
       printing VDDP (14 mV at 105 C, 54 mV at 25 C) and the clamp's current.
   * - R18
     - An isolation AND2 after each column output for the retention mode adds about 4 fF a bit
       and crowbar current, taking the read from 3.92 pJ to about 4.0 pJ, the limit.
     - major
     - The energy bench breaks the read down by block, each block of a generated copy of the
       array on a supply of its own. RWL now falls at the end of a pulse timed by two copies of
       the cell's read stack, or once SAEG has risen, and the RWLB sink's gate stage shrank, for
       3.44 pJ at typical. With the retention mode a NOR2 of the column's latch node and ISO on VDD
       drives Q in place of the column's output inverter, so the Q path gains no stage.
     - ``energy`` bench at typical, 3.42 pJ with the mode in place. The breakdown by supply branch
       (``make energy-blocks``, outside CI) was not run to the end with the mode, so the datasheet's
       breakdown is the one from before it.
   * - R19
     - The checkerboard took 45 to 54 CPU minutes at reltol 1e-4, about 263 accepted timepoints
       and 5.5 Newton iterations each a cycle, and set CI's wall time at 48 to 56 minutes, before
       the retention mode adds devices and benches.
     - major
     - Every bench runs at reltol 1e-3, the checkerboard and the pattern bench with steps up to
       500 ps. The checkerboard then takes about 128 accepted timepoints a cycle and half the
       iterations, with the same read-back words, and the read, offset and vref figures move
       by less than 1%. The offset bench's trials take steps of up to 30 ps, and the column's
       configuration runs beside the macro's.
     - ``doc/simulator_settings.md`` (profile by phase, settings tried, checks against reltol
       1e-4 on the same netlists), and the CPU time of every bench from CI in the README. CI
       takes about 35 minutes on 8 cores, past the 30-minute aim and within 40, with the
       attempts in ``doc/failures.md``.
   * - R21
     - The model was compared with a column read driven 2 ns before the sense phase, where the
       macro gives the cell 1.32 ns at slow, so its read-0 window at slow was 714 mV against the
       macro's 342 mV while the agreement row passed.
     - major
     - The model bench runs the read bench's own deck on the whole array, takes the row edge, the
       sense instant and VREFI from it, sweeps a whole word through the decoder's RWLB sink, and
       compares RBL - VREFI with every column of rows 5 and 15, both levels and both unselected
       patterns.
     - Row ``model_agreement`` at every corner, with the model's and the macro's window of each
       level side by side in the datasheet, and ``tests/test_margin.py``.
   * - R22
     - The datasheet asked for VREF at VDD - 250 mV with no tolerance, so an integrator could not
       tell how much error the reference may carry.
     - minor
     - The read bench takes the VREF level as a parameter, and ``make vref-range`` steps it from
       VDD - 450 mV to VDD - 100 mV at the five corners. The datasheet gives the range over which
       the window holds 150 mV at every corner.
     - ``make vref-range``, recorded in ``doc/vref_range.md`` and the datasheet.
   * - R23
     - With RWLB at 0 in retention the cells' read ports leak 1.3 to 1.7 times as much, which alone
       breaks both retention budgets.
     - critical
     - The last stage of each RWLB driver sits on VDDA with its input held low by an ISO-gated NMOS,
       so RWLB stays at VDDA, and the sixteen sinks share one 30 um footer that ISO_N turns off.
     - ``retention_leakage`` bench, which prints RWLB at VDDA's level and the RWLB stages' share.
   * - R25
     - A clean retention after a failed one overwrote RETOK with 1.
     - critical
     - RETOK is a latch on VDD that SAMPLE can only clear, through a series NMOS pair of SAMPLE and
       any canary's failed node, and that RETCLR sets.
     - ``monitor`` bench at typical (rows ``monitor_loss_kept`` and ``monitor_clear``), and the
       ``retention`` bench's RETOK after RETCLR and a clean retention (row ``retention_retok``).
   * - R26
     - The output latches on VDDA, the isolation PMOS and a minimum-length periphery header leave
       no room in the 105 C retention budget.
     - major
     - The column's rail splits: cells and precharge on VDDA, the sense amplifier and its latch on
       VDDP. The headers are 0.3 um long, and so is every always-on PMOS that holds an off state.
       The always-on NMOS stay at 0.13 um, because a 0.3 um sg13_lv NMOS leaks about five times as
       much in the kit's models.
     - ``retention_leakage`` bench at fast, with the share of each block printed. Both retention
       current rows stay open (``signoff/pending``, ``doc/failures.md``).
   * - R28
     - The plan budgets 3.8 pJ for a read with the retention mode, below the signed-off 3.92 pJ,
       while the mode only adds energy.
     - major
     - The macro's part: a row of the project's own, 3.5 pJ at typical, with the breakdown by
       block. Cutting RWL at SAEG reached 3.70 pJ. A row pulse timed by two copies of the cell's
       read stack now ends a read of 0 with its bitline about half-way down, which leaves 3.44
       pJ, with every sense window at least 203 mV (sf) before the retention mode.
       With the retention mode in place the same row holds the whole macro.
     - Row ``read_energy_budget``, met in the CI run named in the README, with the ``energy``
       bench's breakdown in the datasheet and the failure notes on the budget and on the first
       timer.
   * - R30
     - The read of 0 at slow met the sense window only while SAE came at most about 0.3 ns before
       its nominal phase: 75 mV with SAE at 2.5 ns after CLK.
     - major
     - CLKD's delay chain has two stages of 0.6 um instead of four of 0.5 um, still 0.13 ns behind
       the predecoders at slow and 0.14 ns at fast, and the SAEG driver grew so that SAEG rises
       in 0.48 ns at slow. The read bench takes SAE's phase as a parameter.
     - Row ``sense_window_early_sae``, the read bench at slow with SAE at 2.5 ns, and
       ``make sae-phase`` for the datasheet.

