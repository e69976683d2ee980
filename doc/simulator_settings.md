# Simulator settings

Every bench of `signoff/weyrbl.toml` runs with reltol 1e-3, gear integration and the KLU solver, but the pattern bench, which sets reltol 1e-4 in its deck since its runs stopped at the clock pin at 1e-3 (doc/failures.md). The whole-array decks add a voltage tolerance of 10 uV and a maximum step of 500 ps (checkerboard and pattern) or 100 ps (read, energy, vref). This page gives the profile of the checkerboard that led there and the runs that check the settings against the earlier reltol of 1e-4.

## Where the checkerboard's time goes

A whole-array Newton iteration loads about 4,000 PSP devices and 17,048 equations. Device evaluation takes 89% of it, and factoring and solving the matrix with KLU 7%. An iteration costs 29 ms with about four simulations running on the eight cores and up to 53 ms with ten, so the analysis times below depend on the load of the machine. The counts of timepoints and iterations do not.

The runs below are the checkerboard deck at typical on the netlists of commit eabb1b2 (extracted column), cut at the boundaries of its three phases, with `rusage all` after the transient.

| Phase | Cycles | Accepted timepoints a cycle | Rejected a cycle | Newton iterations a cycle |
|---|---|---|---|---|
| Reset and checkerboard written, 0 to 355 ns | 17.75 | 109 | 18 | 554 |
| Each word read and its inverse written, 355 to 995 ns | 32 | 116 | 21 | 624 |
| Inverse read back, 995 to 1345 ns | 17.5 | 125 | 28 | 774 |

These are the new settings (reltol 1e-3, steps up to 1 ns). Within a cycle the timepoints cluster after the edges: in the first 0.5 ns after CLK rises (18 a cycle, the registers and the row and driver enables), when SAE rises (13 in the next 0.5 ns) and falls (13), and when CLK falls (17 in 0.5 ns and 12 more in the next 1.5 ns, the precharge restoring RBL while the bench's inputs change). The quiet stretches between edges run at about one timepoint a nanosecond, the largest step. Read cycles cost more than write cycles, since the sense amplifiers' decisions and the bitline restore add rejected steps. About 5.5 Newton iterations are spent on each accepted timepoint.

With the earlier settings (reltol 1e-4, steps up to 500 ps) the whole run took 17,922 accepted timepoints, 263 a cycle, with the same clustering after each edge, and its first 475 ns took 28,234 iterations and 1,708 rejected steps where the new settings take 13,649 and 438.

## Settings tried

Each trial ran the first 475 ns of the checkerboard (24 cycles) at typical, with the KLU solver and gear integration unless the row says otherwise.

| Setting | Timepoints | Rejected | Iterations | Outcome |
|---|---|---|---|---|
| reltol 1e-4, steps up to 500 ps (earlier) | 7,504 | 1,708 | 28,234 | reference |
| reltol 1e-3, steps up to 500 ps | 3,347 | 415 | 14,308 | whole run: same read-back bits, taken |
| reltol 1e-3, steps up to 1 ns | 3,067 | 438 | 13,649 | whole run: same read-back bits, but stopped on the final netlists (see below) |
| reltol 1e-3, sparse solver | 3,350 | 416 | 14,401 | 27% more time a step than KLU |
| reltol 1e-3, abstol 1e-10 A | 3,351 | 418 | 13,965 | no fewer steps |
| reltol 1e-3, trapezoidal | 2,599 | 199 | 12,078 | flipped a cell before (see failures) |
| reltol 1e-3, trapezoidal, steps up to 1 ns | | | | stopped at 106 ns on 'timestep too small' at the clock buffer's inner node |
| reltol 1e-3, vntol 100 uV | | | | stopped at 5.4 ns on 'timestep too small' at the same node |
| reltol 1e-3, chgtol 1e-13 C | 2,056 | 19 | 11,846 | whole run: 268 bit errors (see failures) |

The charge tolerance is the one setting that cut the iterations further, and it broke the bits. Raising the voltage tolerance and trapezoidal integration both stop the run at the bench's clock buffer, where the earlier stops came from.

## Checks against reltol 1e-4

The checks ran on the same netlists (commit eabb1b2, extracted column), once with each setting, from `signoff sim` with the configuration's [spice] line changed and nothing else.

| Bench | reltol 1e-4 | reltol 1e-3 | Change |
|---|---|---|---|
| checkerboard, typical, read-back words | 32 words, 0 bit errors | 32 words, 0 bit errors, each word the same (steps up to 500 ps and 1 ns) | none |
| read, slow, sense window | 258.52 mV | 258.24 mV | -0.11% |
| read, slow, read access | 3.4669 ns | 3.4337 ns | -0.96% |
| read, slow, clock to Q | 5.2627 ns | 5.2764 ns | +0.26% |
| offset sigma, 30 samples, typical | 5.667 mV | 5.664 mV | -0.05% |
| offset sigma, 30 samples, fast | 6.458 mV | 6.452 mV | -0.10% |
| vref, fast, sense window | 230.22 mV | 229.76 mV | -0.20% |

The pattern deck, with reltol 1e-3 and steps up to 500 ps, read every bit right at typical, slow, fast, sf and fs, and at fast and at typical with a 1.08 V supply. The read access moves most, because the latch's decision sits at the end of a step that the looser tolerance lets grow.

CPU time of the whole checkerboard on this machine, measured with `/usr/bin/time` while other simulations ran beside it: 41.8 minutes at reltol 1e-4 with steps up to 500 ps, 21.7 minutes at reltol 1e-3 with steps up to 500 ps, and 22.8 minutes (43,337 iterations) at reltol 1e-3 with steps up to 1 ns. The two loose runs differ by less than the load of the machine moves them.

Once RWL was cut at SAEG (commit c8df9fe), the checkerboard with steps up to 1 ns stopped at 126 ns on 'timestep too small' at the bench's clock source, in the CI run of 2b15a51. On those netlists, run by ngspice alone from that run's deck, steps up to 500 ps and up to 200 ps both read every bit right, in 21.1 and 23.9 CPU minutes. The deck now takes steps up to 500 ps.

## The offset bench's step

Each trial of the offset bench's bisection is a 3.6 ns transient whose step was bounded by its print step of 15 ps, about 266 timepoints a trial. With a print step of 30 ps a trial takes 147 to 150 timepoints and 42% fewer Newton iterations. Rerun from the decks of 12 mismatch samples at typical and slow, each sample's offset moved by at most 0.24 mV, two steps of the bisection's last interval (none at slow, -0.12 to -0.23 mV at typical). A print step of 50 ps moved them by up to 0.70 mV and was not taken, and neither was reading Q or the latch node a nanosecond earlier, which at slow read the trials before the latch had settled and gave offsets 10 to 15 mV off.

## The timed row pulse at reltol 1e-3

The row pulse ends through about eight gates after its timer, and reltol 1e-3 places that edge a few tens of picoseconds off, as it does the read access. Row 5's read of 0 at typical, from the read bench's own deck of the CI run of d8cc957 with run 1 alone, gave a pulse of 0.723 ns and RBL 0.6555 V at the sense instant, against 0.696 ns and 0.6649 V at reltol 1e-4 and 0.695 ns and 0.6657 V with steps of up to 20 ps at reltol 1e-3. The same read in a run made before the clock source gained its 20 fF gave 0.6403 V. A bitline of a read of 0 therefore carries about 10 to 25 mV of numerical error at the sense instant, which the model's agreement row sees: 2.3 mV at typical in the first run and 14.9 mV in the CI run of d8cc957, with the model unchanged. The whole `model` bench at typical with the configuration's reltol at 1e-4 gave 9.96 mV, a window of a 0 of 292 mV in the model against 283 mV in the macro, so the model's own error at typical is about 10 mV and the rest of the CI figure is the macro's numerical error. The configuration keeps reltol 1e-3, which leaves the agreement row 5 mV of room at typical.

## The transient's operating point and .ic

The runs below are the read bench's own deck at typical (the CI run's `run.sp` with its first run alone, stored 0 and unselected 0), on the netlists of commit 929d96d, run by ngspice alone with `rusage all`, while two to five other simulations shared the machine's eight cores.

The read of two rows took 267 s of analysis with steps of up to 500 ps, of which the transient itself was 105 s. The rest, 162 s, was the transient's operating point: the direct Newton solution fails on the whole array and ngspice finds it by dynamic gmin stepping, about 380 iterations. A plain `op` of the same circuit, without the cells' `.ic`, took 24 s for 421 iterations, 52 ms each. With `.ic` in force each iteration cost about 410 ms, and the cost grew with the number of `.ic` nodes, by 0.4 to 0.55 ms for each node and iteration in the runs below. ngspice's source was not read to find why.

| The cells' initial state, transient of 0.1 ns | Iterations | Analysis time | Cells at their set levels |
|---|---|---|---|
| `.ic` on Q and QB of all 256 cells and on both nodes of each output latch (548 nodes) | 409 | 169 s | yes |
| `.ic` on Q of each cell and on the latch's QI (272 nodes) | 506 | 110 s | yes |
| `.nodeset` in place of `.ic` | 578 | 65 s | no: gmin stepping lost them, every cell at 1.2 V |

The stimulus now sets each latch's stored node alone and lets the cell's own inverter set its complement, which saves about a minute a run at typical on this machine; the benches' shared `.ic` check still reads every set node at 1 ns. Each whole-array run through `.ic` still spends about 40% of its analysis on the operating point.

The step bound of the read bench was tried on the same deck and not changed:

| Steps up to | Timepoints | Transient time | Read of 0, RBL - VREFI | Read of 1 | Q of the read of 1 |
|---|---|---|---|---|---|
| 100 ps (the bench's) | 745 | 156 s | -281.0 mV | 258.34 mV | 49.318 ns |
| 250 ps | 479 | 116 s | -283.3 mV | 258.45 mV | 49.318 ns |
| 500 ps | 398 | 105 s | -284.8 mV | 258.55 mV | 49.303 ns |

Up to 500 ps saves a third of the transient and moves the read of 0 at the sense instant by 3.8 mV, which the model's agreement row (20 mV, 11.8 mV at typical) would take out of its room, so the read bench keeps 100 ps.

## The VREF bench's divider node

In the VREF bench the node between the rppd divider and the macro's own rppd carries only the resistors' heads, a few attofarads. On the netlists of commit 929d96d the transient's first 0.2 ns took 33 accepted timepoints, starting from steps of 1e-18 s, and about 800 Newton iterations, 60 s; whole runs at typical took over 30 minutes against 5.4 minutes on the netlists of commit cb06b99, and in the CI run of 929d96d three of the five runs ran out of their 40 minutes. With the divider replaced by a 50 Ohm source the same 0.2 ns took 1.6 s, and with 20 fF of pin and trace added on the node, as on the clock pin, 1.5 s. The bench now carries that 20 fF. Behind the macro's own rppd, VREFI holds its 0.5 pF MIM, so the pin's capacitance leaves the kickback that reaches the sense amplifiers nearly as it was.
