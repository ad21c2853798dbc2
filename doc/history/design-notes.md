# Design notes: failures met, their causes and fixes

Each note records a design failure, its cause and its fix, newest last, under the date on
which it was written. The design as it stands is given in the design description.

## 2026-12-24

1. **The sizing rings' first window was too short (sizing).** At ff, 0.9 V the stacked sizing
   ring's probe transient ended before its tenth rising edge, so the measure failed. Cause: the
   rough period estimate scaled the fast corners down too far. Fix: the probe window is four
   times longer (sizing/rings.py `_rough`).
2. **The first ring pairs missed the trimmed-error row by 8x (sizing, round 1).** Worst 42-48 C for
   equal long reference lengths, 27.6 C at best. Cause: the ratio's slope moves with supply
   (threshold term alpha tc/(V - Vth)), and in this kit the longer device has the lower threshold,
   so the reference can't follow the sensing ring. Fix attempts: nmos-dominant rings, long-nmos /
   short-pmos reference (11.8 C for the chosen pair). Still out of reach (history document
   "trim_error: three recorded attempts").
3. **'Timestep too small' at the operating point (sizing, ss, 0.9 V, k = 3).** The kit's MOS
   models stopped the operating point of a three-high stack. Fix in the sizing runs only: a retry
   with rshunt = 1e13 (sizing/rings.py); no shunt is in any product bench.
4. **The first rings were far too slow to simulate (R11).** 31 + 111 stages at k = 1 took 225 s
   of ngspice for 500 ns with both rings running: the kit's PSP model costs about 5 us per device
   and Newton iteration, and a ring always has a stage switching. The whole-circuit bench would
   have taken hours a corner. Fix: stacked stages (k = 2, 3.4x slower each, 0.8 C worse in the
   sweep) and 6 + 20 stages; power is set by W at a given area, not by the stage count.
5. **ringsim windows forced tiny steps.** `tran per/300 ...` sets ngspice's largest step to
   per/300, which made 4,500 points per temperature (35 s each). Fix: per/40; the time-step
   control still refines the edges. The first window was sized for the slowest corner (up to 60
   periods at fast corners); it now comes from a table of the longest period per process and
   supply (benches/ringsim.py).
6. **Looser tolerances change the frequency.** reltol = 1e-3 moved the reference ring's period
   by 8 %, 3e-4 by 2 %, trap at 1e-4 by 0.4 %; gear at 1e-4 agrees with 3e-5 within 0.015 %.
   So every ring-frequency bench keeps method = gear, reltol = 1e-4.
7. **The whole-circuit transient is far too slow for CI (R11, open).** ms_core with its host-side
   loads is about 6,900 circuit equations; ngspice spends about 6 ms a Newton iteration loading
   the kit's PSP devices, and a ring always has a stage switching, so the run advances about 40 ns
   of circuit time a minute at tt (power deck: 0.6 us in 14 minutes; whole bench: 0.72 us in 17
   minutes). Two 64-cycle conversions need well over an hour a corner. The whole bench keeps its
   15-minute budget (R11) and its rows stay pending; the cut (fewer devices in the counters and
   shifters, or a shorter reference ring) is the next work. Looser tolerances were measured
   and rejected for the frequency benches (note 6).
8. **Power and idle decks: host-side loads.** With sixteen kit flip-flops as loads the power deck
   did not finish in 15 minutes. The host side draws nothing from VDD, so these two decks load
   each shifter output with a kit inverter input (about a flip-flop D pin's capacitance); the
   whole bench keeps the real flip-flops. The idle deck stops the conversion after 300 ns rather
   than after 64 reference periods, for the same reason.
9. **The operating point stopped at ss_cold, 0.8 and 0.9 V (tsweep, CI run A).** ngspice's
   transient operating point of ms_osc failed with 'timestep too small' at two of the twelve
   points, so those runs gave no figure. Fix (benches/ringsim.py, benches/ringstart.sp): each
   transient starts from zero (uic) with the supply on, CLR high until 140 ns while both rings
   settle to idle, and RUN at 150 ns; the frequency measured after RUN is unchanged (tt:
   41.6055 against 41.6002 MHz). ringstart first gave 2 cycles from a zero start: its edge
   measures found an edge of the power-up before RUN; they now count from RUN (td), and tt gives
   1 cycle again.
10. **Mismatch misses its rows (first cut).** 3 sigma of the trimmed error is 3.40 C at -40 C and
   2.68 C at 125 C against 2.5 C (30 samples). The sizing estimate (about 2.3 C) took S_1 at 125 C
   only; the spread at -40 C is larger. Cause: 3.6 um^2 of nmos gate in the sensing ring. Remedy,
   not done yet: a wider sensing ring (power 24 uW leaves room for about 1.5x the width).
11. **Measurement noise of the ring benches.** The same mismatch sample measured twice, from an
   operating point (run A) and from a zero start (after note 9), gave f1 = 175.2372 and
   175.1833 MHz at 27 C (0.03 %) and trimmed errors 2.85 and 3.45 C at -40 C. The frequency over
   three QS0 periods carries the transient's time-step noise; with about 0.15 C a code at 1024,
   0.03 % is two codes. More measured periods (the plan's ten) cost run time that CI does not
   have yet (R11); the mismatch and trim figures carry this noise, about +-0.3 C.
12. **Ring frequency moved with the time step (review S1, S15, S16).** With the largest step at a
   fixed share of the counter period, the frequency itself, not only its cycle-to-cycle spread,
   followed the step. Sensing ring at tt, 0.8 V, 27 C with gear and reltol 1e-4: 176.41, 176.65,
   177.71, 178.43, 178.56 and 178.59 MHz for 50, 100, 200, 400, 800 and 1600 steps a QS0 period.
   The 21-stage reference ring at ss, 0.7 V, -40 C read 14.39 to 14.61 MHz across step and method
   and settled at 14.574 MHz only at 1600 steps (gear and trapezoidal agree there). Cause: the
   error per transition scales with the step over the stage delay, and the 21-stage ring has
   three times as many delays in a period as the 7-stage one, so a step set from the period is
   three times coarser on its edges. Fix (benches/ringsim.py): trapezoidal integration and the
   largest step at a twentieth of a stage delay (period / (4 x stages x 20)); the window follows
   the ring (the run is repeated with the period it found until the step and the window fit); the
   periods after RUN must agree within 0.2 %. Against a step twice as fine, the four cases (both
   rings at tt 0.8 V 27 C and ss 0.7 V -40 C) move by 0.005, 0.003, 0.002 and 0.017 %; two periods
   against four by under 0.0001 %. KLU made no difference to the run time (device evaluation
   dominates). Runs by hand with benches/ringsim.py in scratch folders, schematic, 24 Dec.
13. **Act.c at an active step (layout, first DRC run).** The reference NAND's enable nmos is
   twice as wide as its stack, and where the two met at an uncontacted diffusion the wide active
   ended 0.19 um past its gate, under Act.c's 0.23 um. Fix (layout/ms_osc.py): the step sits
   0.23 um beyond the wider gate, gates across such a step stand 0.1 um further apart, and every
   contacted diffusion is at least 0.23 um beyond its gate.
14. **The first floorplan slowed the sensing ring by half (layout, extracted ringstart at tt).**
   With both rings serpentined over four rows and the flip-flops beside them, the sensing period
   was 8.6 ns against 5.62 ns on the schematic, and its periods wandered by 2 % as it beat with
   the reference ring. Cause: the loop closed through a 25 um riser (outs 24.5 fF, of it 5.8 fF
   to the qs0b riser and 5.0 fF to the outr riser beside it), port tracks ran the length of the
   rows, and ring nodes lay on neighbouring tracks at the minimum space (Magic's sidewall term
   is about 0.2 fF/um there). Fix: the rings out and back over two middle rows, the flip-flops
   in their own rows above and below, risers 1.26 um apart, ring nodes with their neighbouring
   tracks empty, ports labelled where their nets already run. The sensing period is now
   6.22 ns (+10.8 % on the schematic with its estimated loads), outs 7.7 fF, and the coupling
   between the two rings' nodes about 7 fF in all.
15. **ringstart read the rings' beat as a slow start (extracted core).** On the extracted core
   the bench gave 10 and 11 cycles at tt: its steady period was the 12th period alone, and the
   sensing ring's periods beat with the reference ring by up to 0.7 % (R near 4), on top of the
   time-step noise of a 0.5 ns largest step. Fix (benches/ringstart.sp): the steady period is
   the mean of periods 7 to 12, the largest step is 50 ps, and the bench prints the beat as
   ripple_pct. The schematic's figures stay at 1 cycle (ripple 0.02 %); the extracted core
   gives 1 cycle at every corner.
16. **READ multiplied a sample it had not compared (review S13).** rd_new loaded cnt at every
   edge in READ, the one that leaves it included, so MULTIPLY took a third sample that no
   compare had seen, and a carry still rippling at that edge went into the reading with no ERR.
   In the smoke bench's new case the two reads agree on 0x0FFF and the carry to 0x1000 has
   cleared two bits at the leaving edge: the old RTL read 4091 for 4094. Fix
   (rtl/marten_seq.sv): cnt is sampled only while the next state is READ, so the agreed count
   is the one multiplied. The latency stays 52 host cycles (tb/latency_tb.sv).
17. **The whole bench stopped with 'timestep too small' (reltol 1e-3, steps up to 1 ns).** At
   tt the run stopped 1.2 ns after the second CLEAR's CLR edge, and at ss_cold in
   mid-conversion, both right after a 1 ns step and with no node named; at reltol 1e-4 the steps
   had never grown so far. Cause: the step grew to 1 ns across the slow CLR ramp (tt) or between
   ring edges (ss_cold), the next state change fell inside it, and no smaller step then
   converged. A d_cosim delay of 1 ns instead of 0.2 ns did not change it. Fix
   (benches/whole.sp, benches/conv1024.sp): largest step 0.2 ns, with which all five corners
   ran. A bound of 0.4 ns ran ss_cold but stopped ff_hot at 47 ns.
18. **Looser step control fails early in the whole bench.** trtol 3, 10, 15, 20 and 30 with steps
   up to 1 ns, the trapezoidal method and reltol 2e-3 each stopped with 'timestep too small'
   within the first 500 ns, at a host clock buffer during the supply ramp, at a host clock edge
   or at the GO buffer. trtol 20 and 40 passed with the 0.2 ns bound; trtol 20 is used, and cut
   the Newton iterations by 20 to 30 % against 7.
19. **Two record figures of the whole bench were wrong at ss_cold.** eoc_held read 0 because a
   count taken as mean times length (0.9999999) was compared exactly with 1, and the measure of
   seq_err at the stop time failed because the printed time rounds past the last point. Fix
   (benches/whole.sp): counts are compared with a margin of 0.5, and err is read 1 ns after the
   second valid. Read again from the same waveform, eoc_held is 1.
20. **The whole bench still misses its run-time budget.** With the architecture's cuts
   (kit-buffer loads, KLU, reltol 1e-3, trtol 20) and the 0.2 ns step bound of note 17, a run
   takes 19 to 32 minutes at tt, sf_cold, ff_cold and ff_hot and 50 minutes at ss_cold, whose
   two conversions last 8.8 us and whose points are set by the step bound (machine with all
   cores busy). Cause: about 5 Newton iterations a point, and each evaluates all 1,450 PSP
   devices (93 % of the time). Open: the budget of 25 minutes at the dearest corner; the
   bench's `minutes` is 75.
21. **The drawn core's wiring was many times its estimates (layout, extracted).** On the first
   layout each flip-flop's ckb and ckp carried 6.7 to 7.2 fF against 0.4 fF estimated, a sensing
   node 2.7 to 3.7 fF, outs 7.7 fF, and 6.6 fF joined the two rings; with the present ring sizes
   (stacks of four, 5 um sensing nmos) the same script gave 15 to 23 fF on a sensing node, 39 fF
   on outs and 31 fF between the rings. Cause: every terminal went to a Metal2 track of a
   channel across its row, so nets ran the row's width at the minimum pitch (Magic's side term
   is about 0.23 fF/um there) and every gate crossed channels of up to 16 tracks. Fix
   (layout/ms_osc.py): ring nodes that pass the other ring's blocks run on Metal3 over the rails
   with their loads' gates contacted between band and rail, actives sit at the channel side of
   their bands, each channel's track count and order are chosen for the least estimated wiring,
   and the flip-flops' nmos-side nets run on tracks beyond the core's edge (design description,
   section 2.4).
22. **The sensing ring turned backwards over its own rail (layout script, rail routing).** With
   the ring rows split only for equal widths, the sensing ring's first block in row 2 lay left of
   its last block in row 1, so its turning node ran back over row 1's last sensing node on the
   shared rail; parting them moved row 2's blocks 18 um to the right and the script stopped with
   clashes left. Fix: the rows split between two reference blocks with more reference blocks
   after the last sensing block of row 1 than before the first of row 2, and a turning node is
   made to run rightwards before any clash is parted.
23. **Metal1 and Metal3 below their minimum areas at the rail vias (layout, first DRC run of
   the rework).** A gate fed from a rail kept only its 0.16 x 0.26 um contact pad (M1.d asks
   0.09 um^2), and one rail node between two close pins was shorter than M3.d allows. Fix:
   0.21 x 0.43 um Metal1 under every rail via and Metal3 segments of at least 0.72 um.
24. **ringstart measured no reference period at ss_cold and still gave 1 cycle (re-sized
   rings).** With stacks of four the reference period at ss_cold is about 200 ns, so 12 periods
   no longer fit the 1.15 us window; the measures past its end failed and kept their old values,
   and the schematic run printed settle_cycles = 1 with a steady reference period of 0. Fix
   (benches/ringstart.sp): a 3.3 us window with a 100 ps step bound, and an edge missing from
   the window sets settle_cycles to 99.
25. **The flip-flops miss their wiring target (layout, open).** After the rework ckb and ckp
   carry 4.6 to 4.8 fF and ma, mb, sa and sb 2.3 to 4.0 fF, against about 1.5 fF aimed at, and
   the first stage's clock-to-output on the extracted core is 3.47 ns at tt and 11.96 ns at
   ss_cold against 1.64 and 4.99 ns on the schematic. Cause: the cell is one row of 16 gate
   columns (16 um), each column one gate net over both actives so that no clock crosses the
   other in the channel; the clocks and latch nodes span 4 to 9 um, with ckb and ckp side by
   side in every clocked column (0.95 fF between them). Open: a cell with the transmission
   gates and keepers as split-gate columns and its internal nets on Metal1, about half as wide.
26. **The mismatch rows were missed by the spread, not the mean (first cut, k = 2).** With the
    refitted correction and the ring bench of note 12, the mismatch bench (30 samples, tt,
    schematic) gave mean +0.20 and -0.30 C and sigma 0.97 and 1.05 C at -40 and 125 C, so 3.12 and
    -3.44 C against +-2.5 C. The +2.45 C mean of CI run A came from the stale correction and the
    time-step error; the draws themselves move the mean by under 0.05 C. Cause: the pmos of both
    rings, the narrow and slow side, whose 7.9 and 8.6 mV of sigma(Vth) meet the sensitivity that
    changes most with temperature, and its length draw, whose fixed 2 nm no width lowers ("Ring
    sizing: record of the studies", section 3). Fix: both rings stacked four high with 2.5 times the
    widths at the same ratios and stage counts. Mean +0.39 and -0.43 C, sigma 0.37 and 0.34 C, worst
    1.49 C; 26.7 uW.
27. **The sensitivity decks stopped on the kit's model card (sizing/mismatch_sens.py).** A
   device wrapper that passes the draws as instance parameters must also define pre_layout,
   rfmode, z1, z2, wmin, trise and swsoa, which the kit's model card reads from its own
   subcircuit; without them every expression of the card was undefined. Fix: the wrapper
   carries the kit subcircuit's parameter list and .param swsoa=0; its nominal ring frequency
   agrees with the kit's typical models within 0.002 %.
28. **The count's rounding offset fell to 0.07 of a sensing period (stacks of four).** The
   re-sized rings are about 2.5 times slower than the terminal-count path, so RUN fell only
   0.07 sensing periods after the 64th reference edge (delta f1, whole bench at tt on the
   schematic), and the cycle in flight that the sequencer subtracts was close to not being
   counted at all; with the first rings it was 0.21. Fix (spice/ms_tcd.spice): sensing-ring
   stages after the RUN gate hold RUN back by the ring's own stage delays, so delta f1 tracks
   f1 over process, supply and temperature. Six stages gave dfs 0.69 at tt and 0.67 at ff_hot
   (whole bench, extracted ms_osc, both conversions within 0.34 code), above the 0.55 that
   centres the reading; four stages are kept. With RUN loaded by 44 fF the block bench
   (benches/blocks/tcd.sp, tt, schematic) reads a delta of 6.9 ns against 9.5 ns with six,
   0.48 of the 14.3 ns sensing period. In run C the first conversions read dfs 0.49 (ff_cold)
   and 0.51 (sf_cold), and a hand run at ss_cold 0.49 in both conversions.
29. **ringstart's second run lost its threshold (extracted core).** The deck measures both
   periods in a short probe and then runs again with a window and step that follow the rings;
   the vector that held VDD/2 belonged to the probe's plot, so every measure of the second run
   failed and the deck divided by a zero steady period. Fix: the threshold is taken again in
   the second run's plot, the probe's measures start from zero so that a ring that never starts
   keeps the probe's window, and a zero steady period gives settle_cycles = 99.
30. **The whole bench stops with 'timestep too small' and runs past CI's time (stacked rings, drawn
    core).** With rings stacked four high the reference period is 75 ns at tt and about 210 ns at
    ss_cold, so two 64-cycle conversions last 11.6 us at tt and about 27 us at ss_cold. At a 0.2 ns
    step bound tt took 51 minutes and ff_hot 47 minutes on one thread with all cores busy (hand
    runs, six-stage stop delay). Larger bounds failed with 'timestep too small' at host-side nodes:
    0.4 ns at ff_hot (108 ns, clr_h) and at tt (363 ns, the CLR buffer), 0.5 ns at tt and ff_hot,
    also with a d_cosim delay of 1 ns, with the count and eoc registered on the host clock before
    the sequencer, and with rshunt = 1e12, and 0.6 ns at sf_cold (43 ns, clr_h) and at ss_cold after
    25 us of 27. In run C even the 0.2 ns bound stopped at ff_cold 9 ns after the second
    conversion's GO (clr_h), and 0.4 ns at sf_cold 11.3 us into the run, each after a first
    conversion within 0.55 code; a hand run at ss_cold with 0.2 ns completed in 129 minutes (0.459
    code), so the deck keeps 0.2 ns everywhere. Open: the cause is not found; the whole circuit
    costs about 5 Newton iterations of all 1,650 PSP devices a time point, and the bench's time (up
    to 60 minutes at tt under CI's load, two hours at ss_cold) no longer fits CI's 120-minute
    cut-off after 50 minutes of tsweep and mismatch runs, so `minutes` is 45 and the function rows
    are pending. The cure is a cheaper whole circuit per time point or faster rings, not a coarser
    step.
31. **The drawn core's configuration timed out at a lower priority (run C).** CI ran
    signoff/marten_osc.toml beside the main configuration at nice 10; with eight busy threads ahead
    of it every ringstart run was still in its probe at 20 minutes. Its long probe (1.2 us) also
    took 8.5 minutes alone at ff_cold and ff_hot under load, so the main configuration's ringstart
    (10 minutes) timed out there too. Fix: the deck probes 500 ns first and runs the long probe only
    when the reference ring gave its first edge there but not its third, a ring with no edge keeps a
    490 ns window (the planted even ring then costs two short runs), its step is a hundredth of the
    sensing period, the bench's minutes are 25, and the drawn core's configuration starts at normal
    priority on two cores once the main one has reached its whole-circuit runs. ringstart then took
    5.4, 5.3 and 6.9 minutes at tt, ss_cold and ff_cold with every core busy.
32. **The correction fitted on the schematic missed by 5 C on the drawn core.** The extracted
   ms_osc runs its rings 9 to 17 % faster than the schematic and not equally, so R at 27 C rose
   from 4.97 to 5.29 and the tsweep at tt, 0.8 V read 5.06 C of trimmed error with the
   schematic's correction (review C6). Cause: the schematic's junction areas of the stacks'
   inner nodes are about twice the drawn ones. Fix: `make correction` on the extracted core
   (1/x, least worst error, D27 5415, residual 0.36 C; design description, section 1.4). Open: the
   schematic's junction areas still differ from the layout's.
33. **The model's transistor conversion ran past 25 minutes at tt.** The agree bench's 64-cycle
    conversion (ms_osc, ms_tcd and ms_cnt_r, about 850 PSP devices) first took the ring benches'
    largest step, a twentieth of a sensing stage delay (51 ps at tt), over its whole 5.1 us window,
    and was stopped at the bench's 25-minute limit. Each Newton iteration costs about 6 ms, with
    about four an accepted point. The whole bench's settings (gear, reltol 1e-3) with a coarser step
    saved 8 % but ran the sensing ring 0.5 % slow and counted 338 against 339. Fix: the largest step
    is a hundredth of a sensing period (a two-hundredth of QS0's, the bound of review S15) with the
    ring benches' trap at reltol 1e-4, which counted 339 at tt, and the reference ring's first
    window is sized from the sensing period. A bound twice as coarse gave as many points (38,700
    against 37,400), because the ring edges set the step. Open: the bench still takes 19.7 minutes
    at ss_cold and 27.5 at ff_hot on one thread ("Drawn core, model and logic: record of runs",
    section 2), over the 15 aimed at.
34. **The long CLEAR after a reset or a time-out had no margin (review V5).** CLEAR_MIN_LONG was
   12 host cycles, 240 ns at 50 MHz, while a ring stopped mid-run completes its cycle in flight
   after the stop delay. The reference period at ss_cold reaches about 210 ns and the stop delay
   26 ns, so the last reference edge could come within a few ns of CLR's release. With the model
   at a 300 ns reference period, a 2 ns rst_n mid-run and an immediate request read one reference
   period short in 3 of 16 phases (The sequencer: logic, bench and flow, section 4), and a 330 ns
   period did so in the review. Fix: CLEAR_MIN_LONG is 20 cycles (400 ns at 50 MHz), and the
   sequencer bench runs the short reset at 300 ns over 16 phases. The first conversion after a
   reset now takes 60 host cycles of latency instead of 52 (latency_cycles, used by conv_time),
   8 us more at 1 MHz, where a single cycle of CLEAR would have been enough.
## 2026-12-25

35. **CI ended with a few cores busy and the whole bench out of its time (run E).** signoff hands a
    configuration's runs to its threads in row order, so with ten threads the agree bench's five
    runs started after about 55 minutes of tsweep and mismatch and ran on five cores for the last 12
    minutes of the rows, and its planted fault then ran five more on five cores for 20 minutes,
    while the whole bench, cut at 3 minutes, never measured function_tt. Fix: the main configuration
    starts its 67 runs at once (-j 72) and the drawn core's stream runs at nice -15, so that every
    core stays busy to the end of the rows; the whole deck runs tt at nice -15 and the other corners
    at nice 19 ("function_tt and function: recorded attempts"); the agree bench's transient ends
    four sensing periods after EOC, which halves the planted fault's conversions (32 reference
    edges); the benches' minutes and the internal time-outs only end runs that hang, since a run now
    takes several times its time alone.
36. **The overflow record stopped with 'timestep too small' at CLR (cnt_ovf, tt).** The run
   stopped at 48.83 us, 7.7 ns after a clock edge and away from every source breakpoint, while bit
   3 toggled. The last step was 6.25e-21 s, an eighth of ngspice's smallest step, so Newton had
   failed at every step down to the floor. CLR was named only because it sits near 0 V, where the
   tolerance is 1 uV, and comes early in the node list. Cause: the deck gave no largest step, so
   ngspice allowed 5 ns (tstep). Once bit 2 had settled the step grew to 1 to 2 ns, the next
   stage's toggle fell inside it, and after Newton failed no smaller step converged, as in note
   17. With the default trtol the same deck stops within 2.3 ns (identical message), right after
   a 0.7 ns step in which bit 3 fell from 0.165 to 0.025 V, and trtol = 1 only made such steps
   rarer (20 % of time points rejected). No node lacks capacitance, and the smallest step in a
   1.1 us trace was 0.94 ps, so no breakpoints piled up. Fix (benches/blocks/cnt_ovf.sp): a
   largest step of 0.2 ns with the default trtol, which ran 300 ns from the same start with 1
   rejected point of 1,610. The bound costs about 77 s of ngspice a microsecond, so the clock
   went from 40 to 62.5 MHz (bit 2 switches 3.5 ns after an edge, within the 8 ns high phase) to
   keep the 4,100 edges near an hour. The record then ran to the end (Recorded runs outside CI,
   section 2).
37. **The ring bench followed an edge of the power-up down (tsweep, ss_cold, shorter window).** The
    first version of the shorter window ("Ring sizing: record of the studies", section 5) took a new
    guess from the edges that a run too short for the ring had seen. At ss_cold, 0.7 V, -40 C the
    sensing ring's first run (guess 14 ns, period 50.6 ns) had RUN at 10 ns, a fifth of a period,
    when the ring was not yet idle, and its one edge came 7.2 ns after RUN. The guess fell to 6.49
    ns, every further run saw the same edge, and the bench stopped after six runs with "no steady
    period" (exit 1). Fix (benches/ringsim.py): a run with fewer than three edges triples the guess,
    as before, so the guess only grows there; the second run then finds the ring.

38. **The host clock inside the cosimulated host read a zero period (whole bench, 2026-12-25).**
   The first wrapper took the quarter-period pulse from the first fall of its input. d_cosim
   sets every input from x at t = 0, which Verilog sees as a falling edge, so the wrapper read
   a period of zero at t = 0, printed its message and ended the sequencer; six runs went on
   with GO held low for an hour each until their logs were read and they were stopped. Fix: the
   wrapper waits for the pulse's rise, then its fall. A 0.7 us run at tt checks GO's first rise
   (505 ns, as with the clock source before) before any long run.

39. **The power and idle rows read no value after their decks gained a control block
   (2026-12-25).** A control block with `run`, added to print each run's processor time, sat
   beside the decks' `.tran` card; ngspice in batch mode then ran the analysis a second time
   after the block, and that run's measures failed (power at tt: 'timestep too small' in its
   operating point; idle: `i_off_ua` failed), so signoff took neither figure. Fix: `quit` ends
   the block after the one analysis. Hand runs after the fix: one analysis each, 28.57 uW at tt
   and 0.711 uA at ff_hot.

40. **A 0.4 ns step bound left the first reading unknown at 0.7 V (whole bench, 2026-12-25).**
   At ss_cold and sf_cold every bit of the cosimulated sequencer's reading was X from the first
   valid until the second, so d1 read 0 and code_err about 250; the second conversion read
   right. 0.2 ns gave no X at any corner. The likely cause is d_cosim's step truncation, which
   only steps longer than its 0.2 ns output delay reach and which drops the input events queued
   in the truncated step; it is not shown. The bound stays 0.2 ns ("Whole-circuit bench: record of
   runs", section 8). A later run (same day) refuted that cause: sf_cold at 0.4 ns with d_cosim's
   output delay raised to 0.5 ns, so that no step is longer than it, still read every bit of the
   first reading as X (0.5 V on the bridges 1 ns after valid) and the second as 264. The cause
   is not found.

41. **The whole bench printed code_err = 0 for a conversion whose RUN never rose (review Y1,
   2026-12-25).** A failed `meas` leaves no vector, and an `if` on a vector that does not exist
   reads false, so the dead-ring count was never raised; the readings came out 0 against r = 0.
   Fix: every time starts at -1 before its measure, a conversion counts only with its times in
   order and both rings above 8 edges, and code_err is printed only with two such conversions.
   Checked on the saved tt waveform with RUN held low, with valid removed and with the first
   conversion's sensing edges taken out.

42. **blk_tff stopped at the capacitor crossing ss_cold_bcs_h (2026-12-25).** 'Timestep too
   small' at 1.79 us on node clr, with the bench's reltol 1e-3 and trtol 1, CLR driven through
   2 kOhm with 50 ps edges and the kit's light capacitors. The same deck at reltol 1e-4 ran
   through with the flip-flop right (fmax 142.857 MHz, clear and hold), so the stop is the
   simulator's. The bench's setting was left as it is, and the crossing's row stays as the run
   gave it ("Block benches at the corner crossings", section 3).

43. **The stopped ring's last edge sat off the band's centre (2026-12-25).** The count's error
   band is one code wide, (c - 1, c], but with four stop-delay stages c was 0.25 to 0.31, so
   some ratios would read up to 0.75 code low. Cause: the stop delay was sized on the premise
   that the edge in flight always completes, while the ring counts it only when RUN falls more
   than about 0.19 periods after the last edge (make stopphase). Fix: six stages; delta f1 rose
   from 0.498 to 0.696 at tt and c to about 0.49 (design description, section 3.3).

44. **The stop-phase bench could not fail (review Z2, 2026-12-25).** It printed its checks but
   ended with status 0 when the rule, the counter or the stop check read 0, so `make stopphase`
   passed on a broken stop. Fix: the judgement is one function with tests, and the bench ends
   non-zero unless all three read 1; rerun at tt with the same thresholds.

45. **blk_tcd at ss_cold timed out beside CI (2026-12-25).** The block bench, run to measure the
   six-stage stop delay at ss_cold, was cut at its 30 minutes with every core busy and gave no
   value. The stop delay used for the sequencer bench (35 ns) was taken instead from run J's
   agree bench at ss_cold (delta f1 = 0.687 at 19.8 MHz); the block bench's own six-stage figure
   at ss_cold is not measured.
