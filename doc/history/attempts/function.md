# function_tt and function: recorded attempts at the whole bench's run time

Rows: `function_tt` and `function` (whole.code_err), limit 1 code: the worse of two 64-cycle
conversions back to back of ms_core with marten_seq cosimulated, against 64·f1/f2 from the same
run, at tt and at every corner. The circuit converts within the limit wherever the bench has
finished. What was out of reach is the bench's run time inside CI, where both rows are judged.
Since the fifth attempt below, the five corners have equal shares in CI and are cut at 20
minutes, since together they need more than CI's time; neither row is measured in CI (neither
is out of reach: the design meets both by hand).

## 1. Best figures

The whole bench has finished in CI at tt (run G, clean-clone CI of commit 90c4437) and in hand
runs (`signoff sim`, one thread, other cores busy).

| corner | code_err | run time | design | source |
|---|---|---|---|---|
| tt | 0.246 | 81 min | present design, host clock inside the host | extracted ms_osc, hand run of 2026-12-25, every core busy |
| sf_cold | 0.036 | 92 min | present design, host clock inside the host | extracted ms_osc, hand run of 2026-12-25, every core busy |
| ff_cold | 0.219 | 67 min | present design, host clock inside the host | extracted ms_osc, hand run of 2026-12-25, every core busy |
| ff_hot | 0.668 | 79 min | present design, host clock inside the host | extracted ms_osc, hand run of 2026-12-25, every core busy |
| tt | 0.652 | 58 min | present design | extracted ms_osc, run G (CI, nice -15) |
| tt | 0.652 | 57 min | present design | extracted ms_osc, hand run of 2026-12-25 |
| ss_cold | 0.459 | 129 min | present design | extracted ms_osc, hand run |
| sf_cold | 0.112 | 53 min | present design | extracted ms_osc, hand run of 2026-12-25 |
| ff_cold | 0.682 | 35 min | present design | extracted ms_osc, hand run of 2026-12-25 |
| ff_hot | 0.158 | 42 min | present design | extracted ms_osc, hand run of 2026-12-25 |
| tt | 0.333 | 51 min | six-stage stop delay | extracted ms_osc, hand run |
| ff_hot | 0.263 | 47 min | six-stage stop delay | extracted ms_osc, hand run |
| ff_cold, sf_cold | first conversion within 0.55 | stopped | present design, 0.4 ns step | run C |

The hand runs of 2026-12-25 at sf_cold, ff_cold and ff_hot ran side by side on an otherwise idle
machine, one thread each, with the deck of run G (0.2 ns step bound): both conversions ended at
every corner, with 64 reference edges each and EOC held, so the present design meets the row's
limit at all five corners outside CI.

## 2. Analysis

A profile of a 600 ns window at tt (hand run, 2026-12-24, the whole deck and netlist of run C,
`rusage all`) gives the cost per time point.

| quantity | value |
|---|---|
| time points a ns | 6.2 (the step bound is 0.2 ns) |
| Newton iterations a time point | 4.1 |
| matrix load (device evaluation) | 122 s of 133 s |
| time an iteration | 8 ms for about 1,650 PSP devices |

The step is held by its bound, not by the truncation error, and nine tenths of the time is the
evaluation of every PSP device at every iteration, whichever block switches. Two conversions at
tt last 11.6 us, so they need about 72,000 points and 2,400 s of evaluation on an idle core;
with every core busy a hand run took 51 minutes, and under CI's load more than 65 minutes. At
ss_cold the reference period is about 210 ns and the run lasts 27 us (129 minutes by hand).

In CI, signoff hands its runs to a pool of threads in the specification's row order. With ten
threads on eight cores the tsweep (twelve points of about 28 minutes there) and mismatch
(30 samples of about 5 minutes) rows came first and took about 50 to 56 minutes, and the whole
bench started after them. With the landing's cut-off at 120 minutes, at most about 45 minutes
remained, against at least 65 at tt under that load, so the runs were cut at 3 minutes (run E).
The fourth attempt starts every run at once and gives tt a core of its own. The other corners
stay out of reach: ss_cold alone needs about two hours of a core.

## 3. Attempts

1. **Cheaper circuit and settings (design review S2, S12, S14).** Each shifter output loaded by a
   kit `sg13g2_buf_4` instead of a flip-flop (4 devices against 34), KLU, and reltol 1e-3 in this
   deck only. A 300 ns window at tt fell from 190 s to 71 s (15,700 to 6,800 iterations). The tt
   run still took 51 minutes by hand ("Whole-circuit bench: record of runs", sections 1 and 3).
2. **Larger step bound.** 0.4, 0.5 and 0.6 ns, also with a d_cosim delay of 1 ns, with the count
   and eoc registered on the host clock, and with rshunt = 1e12: every one stopped with
   'timestep too small' at host-side nodes (clr_h or the CLR buffer) at one corner or more; even
   0.2 ns stopped at ff_cold in run C ("Design notes", note 30). xtrtol = 20 at 0.2 ns is kept
   (30 % fewer iterations than trtol 7 at 1 ns).
3. **Looser convergence tolerances (2026-12-24).** vntol = 1e-4 and abstol = 1e-10 on the 600 ns
   window at tt: 14,863 iterations against 15,228 and 132 s against 136 s, so the Newton count is
   not set by the tolerances, and nothing was kept.

4. **Priority in CI (2026-12-25).** The present design's tt run (hand run, `signoff sim`, one
   thread on a machine with four to six other runs) read d1 = d2 = 335 against 64 f1/f2 =
   335.65 (code_err 0.652, 64 reference edges in each conversion, EOC held) in 3,396 s. The
   main configuration now starts all 67 of its runs at once (Makefile, -j 72), so the whole
   bench no longer waits behind the temperature sweeps, and the deck sets its own priority:
   tt, the one corner at 0.8 V, at nice -15, which keeps a core for it among 67 runs, and the
   other corners at nice 19, which leaves them only cores that no other run wants. The runs
   are cut at 75 minutes, a fifth over the hand run. The figures do not depend on the
   priority. In run G (clean-clone CI, 2026-12-25) tt read the same 0.652 code in 3,493 s, and
   the other four corners were cut at 75 minutes (15 to 17 s of processor time each at 60 minutes).

5. **CI's time: schedule, host clock, step bound (2026-12-25).** The rows are locked longest first
   and signoff runs the main configuration on as many threads as there are cores, so the five
   whole-bench corners start first on a core each; the deck no longer renices itself. The host clock
   runs inside the cosimulated host, which saved 17 % of processor time on a 0.7 us window at tt.
   Larger step bounds were run at tt (0.3 ns) and at ss_cold and sf_cold (0.4 ns) against 0.2 ns:
   each moved the count by one to three codes, and at 0.4 ns the first conversion's reading came out
   unknown (X) at both 0.7 V corners ("Whole-circuit bench: record of runs", section 8). The bound
   stays 0.2 ns. With every core busy, tt took 81 minutes, ff_hot 79, ff_cold 67 and sf_cold 92, and
   ss_cold needs about 160: about 400 core-minutes for the five corners, beside about 550 for the
   other rows, which CI's 120 minutes on 8 cores can't hold. Run I (clean-clone CI with `minutes` at
   95) confirmed the schedule: its first 45 minutes held the five corners and three agree runs, and
   no ring bench. The bench is now cut at 20 minutes at every corner, and both rows are pending for
   CI's time. function_tt, met in run G only by starving the other corners, is pending again.

6. **Newton tolerances (2026-12-25, second session).** abstol 1e-10, vntol 1e-5, both, and a probe
   with the count bits' bridge inputs tied low each ran a 2 us window at tt within 1 % of the deck's
   iterations and load time ("Whole-circuit bench: record of runs", section 8): a time point costs
   about 4.5 Newton iterations of the 1,584 PSP devices whatever the tolerances, so the run time
   follows the points alone, and the points follow the bound.

7. **d_cosim's output delay at the step bound (2026-12-25, second session).** sf_cold at 0.4 ns
   with the delay raised to 0.5 ns still read the first conversion as X, so the unknown reading
   does not come from d_cosim's step truncation ("Whole-circuit bench: record of runs",
   section 8). A bound above 0.2 ns stays closed until its cause is found.

## 4. What would close the row function

At ss_cold two conversions last 27 us, about 160 minutes of a core at 0.2 ns with every core
busy, more than CI's cut-off. A step bound that follows the edges without moving the count
would need a tighter error control than reltol 1e-3, which cost about three times a bound in
the architecture's runs; a larger bound also needs d_cosim's output delay at least as long as
the step, or the cause of the unknown reading found. A whole circuit that costs less per time
point, or a CI with more time, would close it too. None of these is a change to the IP, so
the row is held in signoff/pending with the figures above.
