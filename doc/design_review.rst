Design review findings
======================

The plan of weyrbl was reviewed before any circuit was drawn, and again later by reading the plan
against the specification. Each finding below is a concrete case that broke the plan, with the fix
that the design now carries and the run that covers it. Runs are named as in ``signoff/weyrbl.toml``
and figures come from the schematic unless a row says otherwise.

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
     - Agreement is to compare RBL - VREFI at the sense instant, model against transistors, before
       any budget term.
     - Not yet covered. The model is not built yet and its rows stand in ``signoff/pending``.
   * - R6
     - Under a planted layout fault the benches cannot reach the storage nodes that they set with
       ``.ic`` inside a drawn column, so the run ends on an error, which is no catch.
     - major
     - The layout fault is to be aimed at the column configuration's DRC or LVS, which reruns no
       bench.
     - Not yet covered. The column layout and its fault are not built yet and stand in
       ``signoff/pending``.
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
