# Drawn core, model and logic: record of runs

This record keeps the runs of the drawn core, the conversion model's agree bench and the
sequencer that came before their present figures, from 2026-12-24 and 2026-12-25. The blocks as
they stand and their present figures are given in the design description, sections 2, 6 and 7.

## 1. Drawn core: first layout against the present one (2026-12-24)

The next table gives the extracted wiring of each net class (Magic's capacitance to every other
net, ground included). The first column is the core as first drawn, with the ring sizes of that
time (stacks of two, 2.0 um sensing nmos). The second is the same script run on the present
`spice/` (stacks of four, 5.0 um sensing nmos), drawn into `build/` and extracted by `signoff run
--only drc,lvs,pex` (both clean). The third is the present layout.

| Net class | First layout, earlier sizes (fF) | First layout, present sizes (fF) | This layout (fF) |
|---|---|---|---|
| each flip-flop's ckb, ckp | 6.7 to 7.2 | 6.7 to 7.2 | 4.6 to 4.8 |
| each flip-flop's ma, mb, sa, sb | 4.1 to 5.9 | 4.1 to 5.9 | 2.3 to 4.0 |
| flip-flop stack nodes (n7, p6, n12, p11 and others) | 0.0 to 1.9 | 0.0 to 1.9 | 0.0 to 2.2 |
| sensing ring nodes | 2.7 to 3.7 | 15.3 to 23.3 | 3.3 to 3.6 |
| reference ring nodes | 1.9 to 3.4 | 8.3 to 15.8 | 2.1 to 3.7 |
| outs, outr | 7.7, 5.6 | 38.7, 25.1 | 3.4, 4.6 |
| cks, ROUT, QS0 | 1.8, 1.8, 5.5 | 1.8, 1.8, 5.5 | 1.9, 2.7, 4.2 |
| coupling between the two rings' nodes, in all | 6.6 | 30.9 | 2.5 |
| all wiring | 196 | 775 | 188 |

The first layout, run by hand on the present sizes in the ringstart deck, gave sensing and
reference periods of 22.62 and 88.96 ns at tt. At ss_cold it gave 98.10 and 251.44 ns, and its
sensing period settled only after 9 periods (ripple 1.07 %), which misses ring_start. Its ripple
with the earlier sizes was 0.2 to 0.7 %. Its first counter stage's clock-to-output was 4.17 ns at
tt and 14.17 ns at ss_cold.

## 2. Agree bench (2026-12-24 and 2026-12-25)

The agree bench ran at the five corners in run E (clean-clone CI recorded on 2026-12-25, ten
threads on eight cores, extracted ms_osc, table at -40, -25, 27 and 125 C). It read the counts,
delta f1 and step_c that are given in the design description, section 7.5, and agree_runtime_s
of 1414 s (tt), 1293 s (ss_cold), 1230 s (sf_cold), 1464 s (ff_cold) and 1710 s (ff_hot).

Run G (clean-clone CI of 2026-12-25, every run of the main configuration sharing the cores,
transient ending after EOC) gave the same counts, delta f1 and step_c at all five corners, with
agree_runtime_s from 4677 to 5085; the planted fault's five runs took 647 to 868 s after the rows.

The waveform of run E's ss_cold conversion was read: RUN rises once (267 ns), ROUT rises 64
times to EOC with periods from 193.98 to 194.21 ns, the first 1.05 periods after RUN, RUN falls
19 ns after EOC, and QS0 toggles 246 times after RUN, the last 5 ns after RUN falls, and not
again in the 0.53 us left of the window. The waveform of the tt hand run of 2026-12-25 (below,
transient ending after EOC) was read the same way: RUN rises once (104 ns), ROUT rises 64 times
to EOC with periods from 75.04 to 75.07 ns, the first 1.01 periods after RUN, RUN falls 5.6 ns
after EOC, and QS0 toggles 339 times after RUN, the last 7.3 ns after RUN falls, in a window that
ends 51 ns after it. The waveforms of sf_cold, ff_cold and ff_hot were not read.

The planted fault below was caught there at every corner's run of the row, and the fault's five
runs took 20 minutes side by side. The hand runs that came before it are described next.

The figures below are hand runs of `signoff sim signoff/marten.toml agree` on 2026-12-24 with
the extracted ms_osc (ss_cold and ff_hot), one ngspice thread each, on a machine whose other
cores were busy. The tt line comes from two parts: the ring runs of a `signoff sim` run at tt,
whose conversion was stopped at that bench's former 25-minute limit with a finer step, and a
run of the present transistor deck in ngspice with that run's header and netlist, with the
model's figures from the Icarus model on that run's ring frequencies and the deck's delta.

Each line gives the corner's ring frequencies at its own temperature (rings alone), the counts
and figures, and the run times on one thread:

| corner | f1, f2 (MHz) | 64 f1/f2 | delta f1 | model | transistors | count_err_pct | step_c (C) | rings | conversion | agree_runtime_s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 70.452, 13.323 | 338.43 | 0.498 | 339 | 339 | 0 | 0.124 | 298 s | 963 s | not run whole |
| ss_cold | 19.765, 5.149 | 245.68 | 0.493 | 247 | 246 | 0.41 | 0.170 | 541 s | 840 s | 1381 |
| ff_hot | 145.447, 19.177 | 485.41 | 0.480 | 486 | 486 | 0 | 0.094 | 275 s | 1266 s | 1542 |

Every transistor conversion counted 64 reference edges to EOC. In the conversions the rings run
within 0.06 % of their frequencies alone (f1 and f2 +0.06 % at ss_cold, -0.02 % and -0.01 % at
ff_hot). At ss_cold QS0 first toggles 1.44 sensing periods after RUN and the first reference
edge comes 1.05 reference periods after it; the deck saves QS0 and not the sensing ring, so the
1.44 holds the first counter stage's clock-to-output besides the ring's first edge. The
transistors count 246 where the model counts 247 at ss_cold, and the same count at ff_hot.

The bench is dearer than the 15 minutes aimed at. The runs in the table above took 23.0 minutes
at ss_cold and 25.7 at ff_hot, 9 minutes of the former in the ring runs, most of it in the
21-stage reference ring at a period near 190 ns. With the reference ring's first window sized
from the sensing period, a second hand run (same day, same figures) took 19.7 minutes at
ss_cold (ring runs 267 s, conversion 917 s) and 27.5 at ff_hot. A Newton iteration of
the conversion's 850 PSP devices takes about 6 ms, with about four an accepted time point
(`rusage`, 400 ns at tt). The ring edges set the time step, not its bound: with the largest step
at a fiftieth of a sensing period the tt conversion took 38,700 points against 37,400 at a
hundredth, 17 minutes, and counted the same 339. sf_cold and ff_cold were not run by hand.

With the transient ending four sensing periods after EOC, a hand run at tt (2026-12-25, `signoff
sim`, one thread on a machine with three other runs) counted 339 against 339 from the model, with
delta f1 0.498 and the same step_c, in 1258 s (ring runs 282 s, conversion 977 s, 36,408 points).
The window closed 57 ns after EOC, where it used to close 196 ns after it. In CI every run of the
main configuration starts at once and shares the cores, so the bench's `minutes` (110 at that time)
only ends a run that hangs. A hand run at ff_hot the same day (one thread, three other runs on the
machine) counted 486 against 486, delta f1 0.479, step_c 0.102 C, in 1479 s (ring runs 335 s,
conversion 1143 s).

The planted fault tcd_tap_moved was run by hand as follows.

A hand run at tt (`signoff sim` of the bench in a patched copy of the project, 2026-12-24,
extracted ms_osc) read 32 reference edges to EOC, 170 codes on transistors against 339 from the
model, and count_err_pct = 99.4, so the row fails as intended. It took 981 s, of which the
conversion took 671 s, because the window then ran to 66 reference periods after GO. With the
transient ending after EOC the same hand run (2026-12-25) read the same figures in 795 s, its
conversion 512 s, half of the unpatched one. At ss_cold the patched copy read 32 reference edges,
124 codes against 247 and count_err_pct = 99.2 in 741 s (conversion 417 s). sf_cold, ff_cold and
ff_hot of the fault were not run by hand.

Before the table held -25 C, the secant over the colder interval read finer than the step at
-40 C itself: at tt 0.124 C against 0.138 C from the 13-point typical table (model,
`model/table_tt.txt`, between -40 and -25 C), and at ss_cold, 0.7 V 0.170 C against 0.200 C.

## 3. Sequencer and flow (2026-12-24 and 2026-12-25)

Before the long CLEAR of 20 cycles, the first CLEAR after a reset or time-out lasted 12 cycles
(240 ns at 50 MHz), which left no margin. With it, the bench's short reset at a 300 ns reference
period read one reference period short in 3 of 16 phases. Removing the reset of `reading` alone
gave reset_x = 4176 in a trial run of the reset test. The bench run of 2026-12-24 took 4.8 s.

The planted fault seq_no_scale was applied by hand with `patch -p1` to a copy of the project, it
gave failures = 24 of 501 checks (each 64-cycle reading with a trim above zero, including the short
resets and the late carry, the saturation of the 64-cycle product, and the comparison of 64 and 1024
cycles at both clocks), so the row seq_bench fails under it. The reset test still gave reset_x = 0.

Three faults of the sequencer itself were applied by hand to copies of `rtl/marten_seq.sv` and
run through the same bench. They are not kept as patches. Their results are listed below.

| fault | failures of 501 | cases that fail |
|---|---|---|
| READ never goes to ERR | 10 | count moving through READ |
| READ goes to MULTIPLY at its third cycle without a compare | 11 | count moving through READ, late carry (no retry) |
| READ goes to MULTIPLY at its second cycle without a compare | 19 | count moving through READ, late carry (wrong count) |
| long CLEAR of 12 cycles | 28 | short rst_n at 300 ns (phases 0 to 2 read one reference period short), CLEAR length after reset or ERR |

The flow's figures before the long CLEAR are given below, from the hand run of 2026-12-24 under
`signoff sim signoff/marten.toml flow`. An earlier hand run of the flow in `build/flow`, and
run E, gave the same figures.

| figure | value | limit |
|---|---|---|
| violations (routing, antenna) | 0 (0, 0) | 0 |
| slack_slow_ns (setup 6.712, hold 0.296) | 0.296 | at least 0 |
| slack_fast_ns (setup 12.049, hold 0.087) | 0.087 | at least 0 |
| derate_pct | 5 | at least 5 |
| run time | 482 s on two cores | |

Without the derate the same design gives 7.169 and 0.338 ns
at slow and 12.241 and 0.106 ns at fast. The block holds 79 flip-flops and 2,419 combinational
cells, 32,763 µm² of cells in a die of 341.7 by 341.7 µm.
