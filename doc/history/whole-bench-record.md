# Whole-circuit bench: record of runs

This record keeps the runs of the whole-circuit bench (`benches/whole.sp`) from 2026-12-24 and
2026-12-25: the simulator settings tried, the results and run times of each design state, the
traps met, and the study of CI's time. The bench as it stands, its settings and the present
figures are given in the design description, section 8.2.

## 1. Simulator settings tried (2026-12-24)

These runs were made on the schematic with the rings stacked two high, before the mismatch
re-sizing and the drawn core. The deck then ran with gear, KLU, reltol 1e-3, trtol 20 and a
largest step of 0.2 ns.

The table gives each setting's measured effect. Windows W are 700 ns at tt on the bench itself
(the first 350 ns of conversion 1); windows A are 330 ns at tt on a scratch copy with the
sequencer and bridges replaced by sources, both rings running for 300 ns. Runs F are whole runs.
Iterations are Newton iterations, the machine-independent measure of cost.

| setting | run | f1 MHz | f2 MHz | iterations |
|---|---|---|---|---|
| reltol 1e-4, trtol 7, 1 ns | W | 176.98 | 41.596 | 62,676 |
| reltol 1e-3, trtol 7, 1 ns | W | 170.84 | 40.463 | 27,683 |
| reltol 1e-3, trtol 7, 1 ns | A | 170.34 | 40.417 | 17,179 |
| trtol 20, 0.2 ns | A | 170.87 | 40.910 | 12,358 |
| trtol 40, 0.2 ns | A | 172.61 | 40.876 | 11,597 |
| trtol 20, 0.1 ns | A | 176.13 | 41.514 | 17,090 |
| trtol 20, 0.4 ns | A | 164.71 | 39.330 | 11,475 |
| abstol 1e-9 (trtol 7, 1 ns) | A | 171.31 | 40.566 | 17,508 |
| sine host clock, no breakpoints (trtol 7, 1 ns) | A | 170.60 | 40.425 | 16,341 |
| ff_hot, trtol 7, 1 ns | F | 371.75 | 62.216 | 244,637 |
| ff_hot, trtol 20, 0.2 ns | F | 360.35 | 61.045 | 172,186 |
| tt, trtol 7, 0.2 ns | F | 172.42 | 41.027 | 196,096 |
| tt, trtol 20, 0.2 ns | F | 171.57 | 40.930 | 158,004 |
| ss_cold, trtol 20, 0.2 ns | F | 45.20 | 14.552 | 270,754 |
| ss_cold, trtol 20, 0.4 ns | F | 44.58 | 14.393 | 199,493 |

reltol 1e-3 lowers f1 by 3.5 % and f2 by 2.7 % (R by 0.8 %) and costs 2.3 times fewer
iterations. The step settings move f1 and f2 by up to 4 %. None of this enters code_err, because
the count and 64 f1/f2 come from the same waveforms, but the frequencies printed here are not
the rings' own: those come from the ring benches at reltol 1e-4 with a bounded step. gear's
maxord 3 and itl4 40 changed nothing (identical iteration counts).

## 2. Results with the rings stacked two high (2026-12-24)

Runs T (tt, sf_cold, ff_cold) are `signoff sim` of a scratch configuration that holds this deck
under another bench name, with `--at fclk_mhz=50`. Runs H (ss_cold, ff_hot) are runs by hand of
the same deck with the header that signoff writes; their eoc_held was read again from their
waveforms after the fix in section 4.

| corner | run | d1, d2 | 64 r1, 64 r2 | code_err | nref | eoc_w1 ns | eoc_held | first edges s, r | dfs1, dfs2 | f1, f2 MHz |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | T | 268, 268 | 268.277, 268.327 | 0.327 | 64, 64 | 797 | 1 | 1.138, 1.027 | 0.216, 0.215 | 171.57, 40.93 |
| ss_cold | H | 198, 198 | 198.780, 198.786 | 0.786 | 64, 64 | 800 | 1 | 1.190, 1.054 | 0.208, 0.208 | 45.20, 14.55 |
| sf_cold | T | 211, 211 | 211.250, 211.218 | 0.250 | 64, 64 | 790 | 1 | 1.198, 1.049 | 0.229, 0.228 | 98.24, 29.76 |
| ff_cold | T | 280, 280 | 280.500, 280.217 | 0.500 | 64, 64 | 797 | 1 | 1.078, 1.014 | 0.204, 0.190 | 317.42, 72.42 |
| ff_hot | H | 377, 377 | 377.792, 377.575 | 0.792 | 64, 64 | 792 | 1 | 0.993, 1.002 | 0.207, 0.209 | 360.35, 61.04 |

Some of these runs may have loaded a .vvp built before the READ fix, which multiplies only a
compared read (section 6).
In every conversion valid came 38.5 host cycles after EOC, so the first two reads agreed, and
the fix cannot change these readings.

Every conversion counted exactly 64 reference edges, EOC stayed high from its edge until the next
CLR, and RUN rose once per conversion. Read from the waveforms: the first counted edges come 0.99
to 1.20 own periods after RUN (the sensing ring's first period is up to 20 % long at 0.7 V), and
RUN falls 0.21 to 0.23 sensing periods after the 64th reference edge. The stopped sensing ring
completed its cycle in flight (one edge 0.1 to 5 ns after RUN fell) in every conversion except
the second at tt in a run with trtol 7 (d = 268 against 64 R = 268.875, an error of 0.875 code),
so the completion depends on the ring's phase at the stop, and with delta f1 near 0.2 rather than
0.5 the error can come close to 1 code.

## 3. Run time with the rings stacked two high (2026-12-24)

The run time is set by the number of Newton iterations, about 5 a time point, at 8 to 12 ms
each: device evaluation is 93 % of it (rusage). Every time point evaluates all 1,450 PSP devices,
and the points follow the ring edges while RUN is high and the largest step while it is low.
The times below were taken on a machine whose eight cores were all busy, as in CI.

| corner | run | time | iterations | points (rejected) | simulated | points a ns, RUN / idle |
|---|---|---|---|---|---|---|
| tt | T | 24.4 min | 158,004 | 31,331 (1,360) | 5.13 us | 6.2 / 6.0 |
| ss_cold | H | 49.5 min | 270,754 | 64,087 (393) | 10.81 us | 5.9 / 5.9 |
| sf_cold | T | 22.8 min | 178,938 | 38,269 (1,330) | 6.29 us | 6.1 / 6.0 |
| ff_cold | T | 19.4 min | 147,375 | 23,904 (2,104) | 3.77 us | 6.6 / 6.1 |
| ff_hot | H | 31.7 min | 172,186 | 26,377 (2,595) | 4.09 us | 6.7 / 6.2 |

ss_cold is the dearest: its conversions are 4.4 us each, and the largest step of 0.2 ns, not
the ring edges, sets its points. The budget of 25 minutes at the dearest corner is not met, and
`minutes` in `signoff/marten.toml` is 1.5 times the worst, 75, above the 30 minutes that a run
may take. A largest step of 0.4 ns ran ss_cold in 26.4 minutes (code_err 0.275) but stopped
ff_hot at 47 ns with 'timestep too small', so one fixed step bound cannot serve both corners.

## 4. Traps met (2026-12-24)

- ngspice lowers trtol to 1 for the whole circuit when an XSPICE device is present; `set xtrtol`
  (a control variable, not an option) sets it.
- With steps of 1 ns the run stopped with 'timestep too small' and no node named, at tt 1.2 ns
  after the second CLEAR's CLR edge (the step had grown to 1 ns on the slow CLR ramp) and at
  ss_cold in mid-conversion after a 1 ns step between ring edges. A d_cosim delay of 1 ns
  instead of 0.2 ns did not help. With 0.2 ns every corner ran.
- trtol 3, 10, 15, 20 and 30 with steps of 1 ns, trap, and reltol 2e-3 each stopped with
  'timestep too small' early in the run: at 1.024 ns on a host clock buffer during the supply
  ramp, at 97 ns on clk_h, at 202 ns on the GO buffer. trtol 20 and 40 with 0.2 ns passed.
- A count taken as mean times length is a whole number only to rounding: `nrun <> 1` read
  0.999999 as unequal and gave eoc_held = 0 at ss_cold. Counts are now compared with a margin.
- `meas ... at=` the stop time failed at ss_cold, since the printed time rounds past the last
  point; seq_err is taken 1 ns after the second valid.
- signoff links the .vvp into the run folder under a lower-case name (`cosim*`) and points
  sim_args there; a copy of a run's deck needs that link beside it, or d_cosim cannot open the
  file and the run hangs. A run loads the .vvp once at its start, so `make cosim` must follow
  every RTL change before a run.
- d_cosim prints "simulated event is in the past" at every rejected step after it has advanced
  (15,000 times at tt, 3 MB of log). Its code then skips that input event, so it is not shown
  harmless; every completed run at 0.2 ns read within 0.7 code of its own rings, and no run
  showed an input lost.
- SPARSE spent 30 ms a factorisation on ms_cnt_s at ss_cold; KLU 0.1 ms.
- adc_bridge and dac_bridge take vector ports even for one bit. In `.control`, `$NAME` is
  expanded before `shell` sees it, so the run time uses `$dol{PPID}`.

## 5. The 1024-cycle run, first estimate (2026-12-24)

The 64-cycle deck ran end to end in 10 minutes at tt (reading 4288 = 16 x 268, 64 reference
edges), from which the 1024-cycle run (`make conv1024`) was estimated at about 2.5 hours. Its
first run, and that of cnt_ovf, were started at tt on the rings above (one core each). Their
results are in the history document "Recorded runs outside CI", sections 1 and 2.

## 6. Sequencer latency with the short CLEAR (2026-12-24)

The latency bench (`tb/latency_tb.sv`, marten_seq at 1 MHz in 1024-cycle mode) read 52 cycles
after reset (12 of CLEAR) and 44 from DONE (4 of CLEAR): 1 to take req, 2 of eoc synchroniser
and 1 to act on its edge, 32 of SETTLE, 3 of READ and 1 of MULTIPLY. The READ fix, which
multiplies only a compared read, left them unchanged. The long CLEAR of 20 cycles after a reset
or ERR, added the same day, raised the first figure to 60 cycles (datasheet, section 4).

## 7. Rings stacked four high, drawn core, stop delay (2026-12-24 and 2026-12-25)

The rings were then stacked four high at 2.5 times the widths (design description, section 1.2),
ms_osc became its extracted netlist, and ms_tcd held RUN back through sensing-ring stages (design
description, section 3.3). The reference period is 75 ns at tt and about 210 ns at ss_cold, so two
conversions last 11.6 us at tt. The hand runs below are `signoff sim` of a scratch configuration
that holds this deck (largest step 0.2 ns) with `.param fclk_mhz = 50`, one thread each, all eight
cores busy, with the six-stage stop delay that preceded the present four stages.

| corner | d1, d2 | 64 r1, 64 r2 | code_err | nref | eoc_held | first edges s, r | dfs1, dfs2 | f1, f2 MHz | run time |
|---|---|---|---|---|---|---|---|---|---|
| tt | 336, 336 | 335.67, 335.67 | 0.333 | 64, 64 | 1 | 1.092, 1.015 | 0.691, 0.696 | 69.84, 13.32 | 51 min |
| ff_hot | 475, 475 | 475.25, 475.26 | 0.263 | 64, 64 | 1 | 1.030, 1.000 | 0.667, 0.666 | 141.72, 19.08 | 47 min |

Larger step bounds failed (history document "Design notes", note 30). Run C (clean-clone CI of
commit c2c50dc, four-stage stop delay, `minutes` 65, every core busy) took 0.4 ns at 0.7 V, and no
corner completed both conversions:

| corner | outcome | first conversion: d1, 64 r1 | dfs1 | first edges s, r |
|---|---|---|---|---|
| tt | past 65 minutes | | | |
| ss_cold | past 65 minutes | | | |
| sf_cold | 'timestep too small' 11.3 us into the run, in the second conversion | 264, 264.005 | 0.507 | 1.121, 1.026 |
| ff_cold | 'timestep too small' at clr_h 9 ns after the second GO | 351, 351.551 | 0.491 | 1.063, 1.008 |
| ff_hot | past 65 minutes | | | |

A hand run at ss_cold of the present design (four-stage stop delay, 0.2 ns, one thread, most
cores busy) took 129 minutes and completed: d1 = d2 = 245 against 64 r = 245.46 (code_err
0.459), 64 reference edges in each conversion, eoc_held 1, dfs 0.492 and 0.492.

A hand run at tt of the present design (2026-12-25, four-stage stop delay, 0.2 ns, one thread,
four to six other runs on the machine) took 57 minutes (3,396 s) and completed: d1 = d2 = 335
against 64 r = 335.65 and 335.64 (code_err 0.652), 64 reference edges in each conversion,
eoc_held 1, first edges 1.095 (sensing) and 1.016 (reference), dfs 0.496 and 0.496, f1 69.83 MHz
and f2 13.32 MHz. Hand runs at the other corners the same day (same deck, one thread each, three
runs side by side on an otherwise idle machine) also completed:

| corner | d1, d2 | 64 r1, 64 r2 | code_err | nref | eoc_held | f1, f2 MHz | run time |
|---|---|---|---|---|---|---|---|
| sf_cold | 266, 266 | 266.11, 266.11 | 0.112 | 64, 64 | 1 | 42.09, 10.12 | 53 min |
| ff_cold | 351, 351 | 351.68, 351.66 | 0.682 | 64, 64 | 1 | 131.00, 23.84 | 35 min |
| ff_hot | 475, 475 | 474.99, 475.16 | 0.158 | 64, 64 | 1 | 141.66, 19.09 | 42 min |

The waveform of run G's tt run (whole.raw, clean-clone CI of commit 90c4437) was read from RUN's
edges. After the PRE pulse (30 to 119 ns) RUN rises at 0.515 and 6.195 us and falls at 5.329 and
11.010 us; in each conversion ROUT rises 64 times, the first 1.02 periods after RUN, with a
steady period of 75.10 ns (0.09 % from shortest to longest), the sensing clock rises 336 times
with a period of 14.32 ns (0.7 % cycle to cycle at this deck's step bound and reltol), R = 5.2444
in both, and VDD holds 0.800 V. The hand runs at the other corners were judged from the deck's
measures only; their waveforms were not read.

Until 2026-12-25 the deck ran at 0.2 ns at every corner and set its own priority in CI (tt at
nice -15, the other corners at nice 19, cut at 75 minutes), so that function_tt alone was judged
in CI (run G). Section 8 records what followed.

## 8. CI's time: host clock inside the host, step bound by corner (2026-12-25)

The host clock moved inside the cosimulated host to cut the bench's cost, and larger step
bounds were tried, without dropping a corner or a conversion.

**Host clock.** The clock reaches the sequencer alone, so it now runs inside the cosimulated
host (tb/marten_seq_cosim.sv). The deck sends one pulse a quarter period wide on the input that
carried the clock; the wrapper times it and starts the clock at its fall, which is where the pulse
source's first rising edge used to be. The pulse source, its two kit buffers and about 2,700
analog clock edges a run at ss_cold are gone; GO, CLR and MODE still reach ms_core through the
dac bridges and kit buffers with 100 ps edges. On a 0.7 us window at tt (0.2 ns, both decks side
by side on a loaded machine) the new deck took 3,645 points and 12,692 Newton iterations against
4,283 and 15,669, and 213 s of processor time against 256 s: 17 % less. d_cosim sets every input
from x at t = 0, a falling edge to Verilog, so the wrapper times the pulse from its rise; a first
version that waited for a fall read a zero period and stopped the sequencer, and six runs of an
hour were lost to it (history document "Design notes", note 38).

**Cause of 'timestep too small'.** With a larger bound the step control at reltol 1e-3 accepts
steps that carry a ring output or a clock inverter across a whole edge (at ff_hot a 0.23 ns step
took ROUT from 0.06 to 0.71 V), and the point after such a step has no solution: Newton fails,
the step is cut down to 5e-22 s and the run stops. Bridges, solvers and the extracted coupling
capacitors only move the failure (the architecture's decisions after the model and logic
landed). The bound is therefore an accuracy bound that follows the corner's edges. Edges are
slowest at 0.7 V and fastest at 0.9 V, so larger bounds were tried at the slower corners: the
deck's `tstep_max` holds the bound, and each run prints it with its points, Newton iterations,
load time and processor time (benches/run_cost.sh).

**Runs.** Each run below is the deck that `signoff sim` writes for the corner, run by hand with
ngspice on one thread with the bound set in its `.csparam` line, all eight runs side by side with
two or three other runs on the eight cores (2026-12-25, extracted ms_osc). Processor time is the
ngspice process's own (`cpu_s`); on this loaded machine a Newton iteration cost 14 to 21 ms of a
core against 8.3 ms with the machine otherwise idle, so the times compare with each other only.

| corner | bound | d1, d2 | 64 r1, 64 r2 | code_err | f1, f2 MHz | points | iterations | processor time | wall time |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.2 ns | 335, 335 | 335.24, 335.25 | 0.246 | 69.74, 13.31 | 61,108 | 281,523 | 72.0 min | 81.1 min |
| tt | 0.3 ns | 332, 332 | 332.06, 332.05 | 0.064 | 68.95, 13.29 | 42,740 | 223,126 | 58.1 min | 66.7 min |
| ff_cold | 0.2 ns | 351, 351 | 350.86, 350.78 | 0.219 | 130.72, 23.84 | 41,902 | 223,720 | 58.1 min | 67.4 min |
| ff_hot | 0.2 ns | 475, 475 | 475.46, 475.67 | 0.668 | 141.77, 19.08 | 49,594 | 270,582 | 69.7 min | 78.6 min |
| sf_cold | 0.4 ns | 0 (X), 264 | 263.65, 263.65 | 263.6 | 41.53, 10.08 | 41,444 | 243,620 | 63.9 min | 73.0 min |
| sf_cold | 0.2 ns | 266, 266 | 266.04, 266.04 | 0.036 | 42.08, 10.12 | 76,727 | 325,564 | 82.6 min | 91.8 min |
| ss_cold | 0.4 ns | 0 (X), 244 | 244.50, 244.50 | 244.5 | 19.67, 5.15 | 69,014 | 307,045 | 78.3 min | 87.6 min |
| ss_cold | 0.2 ns | stopped at 15.9 us of about 27 after 93 minutes, for the CI run | | | | | | | |

Of these runs only the sf_cold run at 0.4 ns had its waveform read (the reading bits around
both valids, which showed the X); the others are judged from the deck's own measures, which time
every edge from RUN.

A run at half a bound is the check on it: each conversion's count must be the same, and
code_err must move by less than 0.05 code. No larger bound passed it.

- At tt, 0.3 ns ran in 19 % less processor time than 0.2 ns, but f1 fell by 1.1 % and both
  counts by three codes (332 against 335).
- At sf_cold, 0.4 ns ran in 23 % less processor time than 0.2 ns, but f1 fell by 1.3 %, the
  second count read 264 against 266, and the first conversion's reading came out unknown: every
  reading bit of the cosimulated sequencer was X from the first valid until the second, so d1
  reads 0. ss_cold at 0.4 ns gave the same X in its first conversion (its second read 244
  against 244.50, where the deck before the host clock moved read 245 against 245.46 at 0.2 ns).
  The X comes only with the 0.4 ns bound, which is longer than d_cosim's output delay of
  0.2 ns; d_cosim then truncates the analog step after a sequencer output, and its code drops
  the input events queued in that step. That this loses an input of the sequencer is the likely
  cause, not a shown one.
- At 0.9 V, 0.4 ns stops ff_hot with 'timestep too small' (the architecture's record). No run
  at 0.1 ns was made at any corner, so 0.2 ns itself is not checked by this rule.

So every corner keeps 0.2 ns, as before. The host clock's saving stays (17 % of processor time
at tt). The frequencies move with the bound by more than a code because reltol 1e-3 does not
control them (section 1); code_err itself stays small at every bound that ran, since the count
and 64 f1/f2 come from the same waveforms.

**The unknown first reading is not d_cosim's step truncation (2026-12-25, second session).**
sf_cold with the 0.4 ns bound ran again with d_cosim's output delay at 0.5 ns instead of 0.2 ns,
so that no analog step is longer than the delay and d_cosim never truncates one (a copy of the
deck that `signoff sim` wrote for the corner, with the four-stage stop delay and ms_core's new
wire loads; 3,405 s of processor time beside other runs). Every bit
of the first reading was still X (0.5 V on its bridge 1 ns after the first valid), and the
second reading was 264 against 64 r2 = 263.76, as with the 0.2 ns delay. The cause of the X is
therefore not the one that design note 40 suspected, and it is still not found; the bound stays
0.2 ns.

**Newton tolerances and the count bits' events (2026-12-25, second session).** Each time
point costs about 4.5 Newton iterations, and the load of the 1,584 PSP devices takes 92 % of a
run (tt: 4,462 s of 4,858). Whether the tolerances or the count bits' bridge events set the
iterations was run on a 2 us window at tt with the 0.2 ns bound, five decks side by side with
nothing else on the machine (build/exp/opt, not committed):

| deck | Newton iterations | points | load time | 50th sensing edge |
|---|---|---|---|---|
| as in CI | 47,191 | 10,436 | 538 s | 1.132207 us |
| abstol 1e-10 | 47,166 | 10,425 | 540 s | 1.132198 us |
| vntol 1e-5 | 46,913 | 10,440 | 543 s | 1.132206 us |
| abstol 1e-10, vntol 1e-5 | 46,840 | 10,430 | 538 s | 1.132151 us |
| count bits' bridge inputs tied low (a probe, not a bench) | 46,947 | 10,440 | 538 s | 1.132206 us |

None moves the cost by 1 %: the iterations a point are the devices' own, not the convergence
tolerances' and not the events of the fifteen count bits. d_cosim's warning 'simulated event is
in the past' came 2,767 times in the deck as in CI and 4,381 times with the count bits tied, so
it is not the count bits' doing either. What is left is the number of points, set by the bound,
and the devices a point.

**In CI.** With every core busy a run takes 67 to 92 minutes, and ss_cold about 160 at 0.2 ns
(from the stopped run's progress). The five corners together come to about 400 core-minutes,
and the other rows of the main configuration to about 550, so on 8 cores CI would pass its
cut-off of 120 minutes; run I, a clean-clone CI run with the bench's `minutes` at 95, had the
five whole-bench corners and three agree runs on its eight threads for its first 45 minutes and
no ring bench started. The bench's `minutes` is therefore 20: every corner is cut, and the rows
function_tt and function stay pending for CI's time with the hand-run figures above. The bench
no longer sets its own priority. Each bench's core-minutes in run I are in the README.
