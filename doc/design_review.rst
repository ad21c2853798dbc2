Design review: findings and their tests
=======================================

Every finding of the plan's design review (R1 to R13), of the review of the first landing (S1 to
S16), of the second reading of the plan (cases C1 to C9) and of the review of the model, the logic
and the datasheet (V1 to V5) of CI's schedule in run E (W1, W2), of the landing of the drawn core, the model and the logic
(T1 to T11) of the landing that brings the sign-off toward CI's time (X1 to X4) and of the landing of honest figures and present documents (Y1 to Y4, and Z1 to Z4 on its stop circuit and documents) and of the correction of its documents (U1) is listed
below with its severity,
the fix or the reason for none, the test or run that covers it, and its state. Severity is the
review's own: A stops the design from meeting a row, B makes a figure wrong or unproven, C is
form. Figures are in the README's results table with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 26 4 26 22 16

   * - Finding
     - Failing case
     - Sev.
     - Fix
     - Test or run
     - State
   * - R1
     - a stale EOC ends the next conversion at once (back to back at 50 MHz, ss_cold)
     - A
     - CLEAR holds CLR until the synchronised eoc reads 0 (at least 4 cycles, 20 after a reset
       or time-out); RUN waits for a 0 to 1 of eoc
     - tb/seq_smoke_tb.sv (``make seq-smoke``); benches/whole.sp (two conversions back to back,
       the first from an unreset counter)
     - done at tt in CI (run G, both conversions, 64 reference edges each, EOC held) and in hand runs of the present design at the other four corners (2026-12-25 and earlier); open in CI at those four with the row function
   * - R2
     - COUNT captured before the sensing ripple settles
     - A
     - SETTLE of 32 host cycles, then two reads one cycle apart that must agree
     - tb/seq_smoke_tb.sv (a 0x0FFF to 0x1000 carry with a late last edge); whole bench at 50 MHz
     - done in the smoke bench; whole bench at tt in CI (run G) and in hand runs at every corner
   * - R3
     - EOC not held, so the rings could restart
     - A
     - all-ones AND tree arms a set-only EOC latch set by the next ROUT edge, cleared only by CLR
     - benches/blocks/tcd.sp (both modes); whole bench prints EOC's width and 64 reference edges
     - done: blk_tcd at tt (64 and 1024 edges, held); eoc_held = 1 in the hand runs; blk_tcd met at all ten crossings ("Block benches at the corner crossings")
   * - R4
     - counted edge, start error and complements undefined
     - A
     - every flip-flop toggles on its clock's rising edge, rings idle high, next stages from QB;
       the sequencer subtracts the cycle in flight (C1)
     - benches/ringstart.sp; whole bench (first counted edges, delta f1 per corner)
     - done: first counted edges 1.06 to 1.12 (sensing) and 1.01 to 1.03 (reference) own periods after RUN, delta f1 0.49 at ff_cold and 0.51 at sf_cold with the four-stage stop delay (run C, first conversions)
   * - R5
     - a 64-cycle reading on the wrong scale
     - A
     - the sequencer shifts a 64-cycle count left by 4
     - tb/seq_smoke_tb.sv (both modes within 16 codes)
     - done in the smoke bench; the full sequencer bench comes with the model
   * - R6
     - the slope figure had a sign where the row asks a magnitude
     - B
     - each step is signed by the overall change
     - tests/test_transfer.py (rising, falling, reversing ratios)
     - done
   * - R7
     - no skewed corner
     - B
     - sf_cold is a locked corner; fs runs with the crossings
     - signoff run (sf_cold); ``make crossings`` (fs_cold)
     - done: sf_cold in CI (run C); fs at the crossings, every block bench met its checks ("Block benches at the corner crossings")
   * - R8
     - model agreement of 1 % unreachable at low R
     - B
     - R kept at 2.5 or more at every corner and temperature
     - tsweep prints r_min and r_max
     - R measured; the model and agree bench come with the model
   * - R9
     - power, mismatch area and conversion time collide
     - B
     - sensitivities per ring measured first, areas sized from them, power from V^2 f C
     - "Ring sizing: record of the studies"; mismatch and power benches
     - done: areas from the sensitivities ("Ring sizing: record of the studies", section 3); mismatch and power rows in run C
   * - R10
     - process is no common threshold shift in this kit
     - B
     - lengths, stack and widths chosen by the worst trimmed error over twelve process-supply
       points
     - ``make sizing`` ("Sizing sweep: every ring pair"); tsweep at the locked corners
     - done; trim_error stays pending ("trim_error: three recorded attempts")
   * - R11
     - CI time not budgeted
     - B
     - each ring alone in its own bench, stacked stages, each bench prints its run time,
       whole bench cut by the means of the architecture
     - the README's run times; CI wall time
     - open: CI took 108 minutes in run E, over the 90 aimed at (signoff/pending, ci-time); the whole bench is cut at 3 minutes ("function_tt and function: recorded attempts")
   * - R12
     - deep stacks undo the short-channel behaviour
     - B
     - stack depth swept with the reference length, slope and S measured on the stacked stage
     - "Sizing sweep: every ring pair"
     - done
   * - R13
     - quantisation budget inconsistent
     - B
     - R s of 0.2 %/C or more
     - tsweep (r_min, slope_min_pct)
     - done: least slope and R over twelve points in run C
   * - S1
     - ring frequency from edges counted from t = 0 (a power-up glitch read as an edge)
     - A
     - edges after RUN plus a settling time; the periods must agree within 0.2 %
     - tests/test_waveform.py (glitch before the window and inside it, slow start)
     - done
   * - S2
     - the whole-circuit bench cannot run in CI
     - A
     - kit-buffer loads, KLU, looser tolerances in that deck alone
     - benches/whole.sp at the five corners in CI
     - open: no corner completes two conversions inside CI's time (note 30); function_tt and function pending
   * - S3
     - mismatch mean and spread over the row
     - A
     - sensitivities per ring, device type and draw; per-device area
     - mismatch bench, 30 samples in CI
     - done: 30 samples on the extracted ms_osc, +2.26 and -2.06 C (run E)
   * - S4
     - the typical correction is stale
     - B
     - refitted from the present bench; variable (x, ln x, 1/x) and fit chosen for the least
       worst residual
     - ``make correction``; tests/test_transfer.py, tests/test_correction.py
     - done (1/x, least worst error)
   * - S5
     - trim_error called out of reach on sizing-ring figures
     - B
     - the row stays pending with the product's figure; attempts recorded with product rings
     - tsweep in CI; "trim_error: three recorded attempts"
     - open by design: the row stays pending with the product's figure ("trim_error: three recorded attempts")
   * - S6
     - the results table mixes runs
     - B
     - every figure from one named clean-clone CI run
     - README
     - done: README's table from run E
   * - S7
     - a drawn ms_osc would silently stay schematic
     - B
     - no bench includes a listed leaf; the ring benches include only the levels the netlist
       from signoff does not define
     - the run decks under build/signoff show the extracted netlist
     - done: cells.spice of each run shows ms_osc 'extracted by Magic' (tsweep, mismatch, whole, ringstart in run C)
   * - S8
     - documents in two folders, keys that name work items
     - C
     - doc/ only, one table, keys named for what they are
     - this table; signoff/pending
     - done
   * - S9
     - files open with long summaries
     - C
     - one banner, label comments, sizing reasons beside devices; block descriptions in
       the design description
     - reading
     - done for the sources; documents written as a datasheet come with the datasheet
   * - S10
     - fingers as separate instances do not lower the mismatch mean
     - A
     - area by W L (or m, ng) per instance for the mean, by stages for sigma
     - mismatch bench
     - done: mean from the draws per instance area, sigma per ring area ("Ring sizing: record of the studies", section 3)
   * - S11
     - mismatch, power and conversion time do not close at the old residual
     - B
     - correction refitted first (S4), then sized for 2.2 C at 36 uW
     - mismatch, power and convtime benches
     - done: mean + 3 sigma +2.26 and -2.06 C at 28.6 uW (run E, extracted ms_osc)
   * - S12
     - ff_hot, not tt, sets the whole bench's run time
     - B
     - tt, ss_cold and ff_hot timed; minutes is 1.5 times the worst
     - "Whole-circuit bench: record of runs"
     - open: tt 51 and ff_hot 47 minutes in hand runs, over 65 under CI's load; minutes 45 (note 30)
   * - S13
     - READ multiplies a sample that was never compared
     - B
     - capture only while the next state is READ
     - tb/seq_smoke_tb.sv (a carry rippling through READ)
     - done: the smoke bench's READ case passes (make seq-smoke)
   * - S14
     - the kit-buffer load is lighter than the D pin on falling edges
     - C
     - one sg13g2_buf_4 a shifter output
     - benches/whole.sp
     - done
   * - S15
     - ring frequencies carry about 0.2 % of time-step noise
     - A
     - trapezoidal integration, the largest step a twentieth of a stage delay (the frequency
       itself moved with the step, design note 12)
     - runs by hand at tt and ss_cold, both rings, step halved and window doubled
     - done
   * - S16
     - the first window is sized from a table keyed by process
     - B
     - the window follows the ring: the run is repeated with the period found
     - benches/ringsim.py; ``make crossings`` at fs_cold
     - done: the window and step follow the ring (benches/ringsim.py)
   * - C1
     - the stopped sensing ring completes its last cycle
     - B
     - the sequencer subtracts 1 from the settled count
     - tb/seq_smoke_tb.sv; whole bench at every corner
     - done: within 0.69 code at every corner in hand runs of the present design (tt 0.652 also in CI, run G; ss_cold 0.459, sf_cold 0.112, ff_cold 0.682, ff_hot 0.158)
   * - C2
     - no bench runs the 1024-cycle path on transistors
     - B
     - ``make conv1024``: one 1024-cycle ms_core conversion at tt, ms_cnt_s past overflow
     - recorded run
     - 1024-cycle conversion recorded on the rings stacked two high ("Recorded runs outside CI"); not
       repeated on the present rings; ms_cnt_s past overflow at tt (schematic, 2026-12-25): bit
       14 set 31 ns after the 4096th edge and held, the low bits wrapped to 4
   * - C3
     - accuracy is measured with one ring stopped
     - B
     - both rings together in the extracted ms_osc with a real supply impedance near
       whole-number R; the ratio change added to the trimmed error
     - recorded run
     - recorded on the present core at tt ("Recorded runs outside CI", section 3): at most 0.032 C after the trim
   * - C4
     - a reset mid-run can restart the reference ring before it rests
     - B
     - CLEAR lasts at least 12 cycles after a reset or time-out, raised to 20 by V5
     - tb/seq_smoke_tb.sv (rst_n pulsed mid-run)
     - done in the smoke bench; the transistor-level case comes with the full sequencer bench
   * - C5
     - the whole bench was not rerun on the stacked rings; at ss_cold two conversions last about
       27 us, past the bench's 75 minutes at a 0.2 ns step bound
     - A
     - step kept at 0.2 ns at every corner, since larger ones failed; the whole runs do not fit CI's time and stop with 'timestep too small' at ff_cold and sf_cold; minutes 45, function rows pending
     - the whole bench at the five corners on the extracted ms_osc
     - open (note 30)
   * - C6
     - the correction, sizing, mismatch and trim figures came from the schematic ms_osc while the
       benches now simulate the extracted one (R at tt 5.28 against 4.97)
     - B
     - correction refitted from a tsweep of the extracted ms_osc (``make correction``); every
       figure in the README names schematic or extracted
     - tsweep and mismatch in CI on the extracted ms_osc
     - done: correction refitted on the extracted core (d27 5415, residual 0.36 C); run C
   * - C7
     - the stop delay's figure came from a bench whose RUN load (20 fF) and chain differ from the
       core's, and delta f1 of 0.67 is not the 0.5 aimed at
     - B
     - four stages in place of six (delta f1 of 0.69 at tt and 0.67 at ff_hot with six); the block bench loads RUN with 44 fF
     - whole bench dfs1 and dfs2 at the five corners (extracted ms_osc)
     - done: delta f1 0.49 (ff_cold) and 0.51 (sf_cold) in run C
   * - C8
     - signoff/pending and the trim_error analysis did not follow the present runs
     - B
     - pending rewritten from one named CI run; "trim_error: three recorded attempts" carries the product
       figures and names the process spread of the slope, not the supply alone, as the cause
     - README results table, signoff/pending
     - done
   * - C9
     - ringstart started the rings from an ideal RUN edge, not through ms_tcd's gate and stop
       delay; the planted ring fault tests only the missing-edge path
     - B
     - ringstart drives GO through 1 kOhm into ms_tcd, whose RUN starts ms_osc as in ms_core; a
       fault between 3 and 99 cycles was not added, since the row's threshold is signoff's and the
       planted fault is a plausible slip that the row catches
     - ringstart at the five corners in both configurations; the fault ref_ring_even
     - done; no second ring fault
   * - V1
     - the sequencer bench never made the two reads of the count disagree: a sequencer whose READ
       never times out, and one that multiplies without comparing, both passed it (failures = 0)
     - A
     - two cases in tb/seq_tb.sv: a count still moving through READ must end in ERR with valid
       low; a count that changes once between the reads must be read again and give the settled
       value
     - ``make seq`` and the seq bench in CI (rows seq_bench, seq_checks); both mutants applied to
       a copy
     - done: 501 checks, 0 failures (run F); each mutant fails 10 to 19 checks
   * - V2
     - agree.step_c was a secant over -40, 27 and 125 C and read 0.124 C at tt and 0.170 C at
       ss_cold, 0.7 V, against 0.138 and 0.200 C for the worst 15 C step at the cold end
     - B
     - the model's table in the agree bench holds -25 C as well, so the coarsest step is taken
       over 15 C where R is flattest
     - agree bench at the five corners (row quant_step, stretch)
     - done: 0.200 C at ss_cold, 0.139 C at tt (run E)
   * - V3
     - the datasheet described the tree before the model, the agree bench, the sequencer bench and
       the flow (no bench, rows on pending)
     - B
     - the datasheet's tables regenerated from the clean-clone CI run of the committed tree
       (``make datasheet-plots``)
     - the datasheet from run E
     - done (later RTL figures named as run F)
   * - V4
     - the datasheet gave no resolution for the 64-cycle mode, whose code is 16 reading codes
       (about 2.2 C at tt and 3.2 C at ss_cold, 0.7 V, at -40 C)
     - B
     - the 64-cycle code step and conversion time stated beside the 1024-cycle ones
     - the datasheet, sections 4 and 7
     - done
   * - V5
     - the long CLEAR after a reset or a time-out (12 host cycles, 240 ns at 50 MHz) rested on a
       comment citing a 330 ns reference period; at 330 ns a short reset and an immediate request
       gave 4032 instead of 4096 in 14 of 58 phases
     - B
     - CLEAR_MIN_LONG sized from the reference period at ss_cold (about 210 ns) and the stop
       delay (up to 26 ns) with margin; a bench case with a short reset at a 300 ns reference
       period
     - ``make seq`` and the seq bench in CI; convtime (latency 60 host cycles)
     - done: 16 phases at a 300 ns reference period read right (run F); 12 cycles fail 28 checks
   * - W1
     - function_tt was never judged in CI: the whole bench's runs waited about 55 minutes behind
       the ring benches in signoff's row order and were cut at 3 minutes, while the agree bench
       and its planted fault ended CI on five of eight cores
     - A
     - every run of the main configuration starts at once (-j 72); the whole deck runs tt at
       nice -15 and the other corners at nice 19, cut at 75 minutes; the drawn core's stream at
       nice -15
     - run G, the README's clean-clone CI run (whole.code_err at tt, CI wall time)
     - done for function_tt: 0.652 code in 58 minutes in run G; CI took 100 minutes against the
       90 aimed at (ci-time in signoff/pending); function stays open at the other corners
   * - W2
     - the agree bench's transient ran two reference periods past the 64th whatever EOC did, so
       the planted fault (EOC on the 32nd edge) simulated a whole conversion for half of one
     - C
     - the transient ends four sensing periods after EOC (``stop when`` and ``resume``, EOC
       watched from 5 ns after GO)
     - hand runs at tt, 2026-12-25: 339 against 339 in 1258 s; the fault 170 against 339 in
       795 s ("Drawn core, model and logic: record of runs", section 2)
     - done
   * - T1
     - the stopped sensing ring does not always finish its cycle in flight: in run G's tt
       waveform RUN fell 0.13 sensing periods after the 336th edge, the counter held 336 and the
       reading was 335 against 64 f1/f2 = 335.65; over all stop phases the band is about two codes
     - A
     - a stop whose last counted edge does not depend on the phase, and a bench that sweeps the
       phase (16 or more) at tt and ss_cold
     - ``make stopphase`` (2026-12-25, extracted ms_osc, 16 phases at tt and at ss, -40 C,
       0.7 V): one rule at both, the edge in flight counted when RUN falls more than 0.16 to
       0.22 periods after the last counted edge, counter equal to the edges, ring idle after;
       run G's case (RUN 0.13 periods after the 336th edge, not counted) follows it. So the
       band is one code wide, (c - 1, c] with c 0.25 to 0.31 from the whole bench's hand runs
       (design description, section 3.3), not two
     - open: the stop delay has six stages since (c 0.45 to 0.51 at four corners, not measured
       at ss_cold); the sweep over whole conversions is not built (signoff/pending, stop-race)
   * - T2
     - the row function was called out of reach though hand runs meet it at every corner (0.11
       to 0.68 code); the deck lowered four corners to nice 19, which left them 15 to 17 s of
       processor time in 60 minutes
     - A
     - the pending reason says "not measured in CI's time"; CI measures it (T3)
     - the clean-clone CI run of the README's results table
     - open: the reason now says "not measured in CI's time" for function and function_tt (T3)
   * - T3
     - CI's work exceeds its time: run H (clean clone of 4c7bcd8, a shared machine) did not end
       inside 120 minutes; about 1,000 core-minutes with the whole circuit at five corners
     - A
     - rows longest first and ``signoff run -j`` at the cores, no renice in any deck; the host
       clock generated inside the cosimulated host; the whole bench's step bound set by the
       corner's supply from runs at two bounds; the model's circuit fault moved to conv_time;
       ring benches with fewer periods; each bench's core-minutes printed
     - hand runs of the whole bench at two bounds ("Whole-circuit bench: record of runs", section 8); the
       clean-clone CI run of the README's results table
     - open: the five corners of the whole bench need about 400 core-minutes beside about 550 for
       the other rows, so CI cuts the whole bench at 20 minutes and both whole-circuit rows are
       pending for CI's time; run I (clean clone of 82cdf9f) was stopped after 95 minutes, on course
       to pass the cut-off with the bench at 95 minutes (ci-time in signoff/pending)
   * - T4
     - flow_derate is printed from the flow script's constant and reads 5 % with the derate lines
       removed
     - B
     - read the derate back from OpenSTA, or fail when slack with and without it agree
     - flow/sta.tcl times the worst register-to-register path before and after the derate (late
       at the slow corner, early at the fast) and flow.py prints the smaller ratio as derate_pct;
       sta.tcl on run I's routed design by hand (2026-12-25, second session): 5.000 % late and
       early; a copy with the four set_timing_derate lines removed: 0.000 %, which fails the
       row's minimum of 5 %
     - done
   * - T5
     - the whole bench's per-conversion vectors start at 0 and 1, so a sensing ring dead in the
       first conversion reads an error of 0
     - B
     - vectors start at zero; a conversion with 8 or fewer sensing edges fails the run
     - the deck's control block on the saved waveform of the tt hand run (2026-12-25, second
       session): the same 0.2459 code as the run; with the first conversion's sensing edges taken
       out of the count, it prints no code_err, so both rows fail
     - done
   * - T6
     - the passives crossing was skipped on the premise that the design holds no kit passive,
       but every wire load is the kit's cparasitic, scaled 0.9 and 1.1 by the capacitor corners
     - B
     - run slow transistors with light wires and fast with heavy; correct the text
     - ``make crossings`` gained ss_cold_bcs and ff_hot_wcs; their runs of 2026-12-25 ("Block
       benches at the corner crossings", section 3): every check met but blk_tff at
       ss_cold_bcs_h, which stopped with 'timestep too small' at the deck's reltol 1e-3 and ran
       right by hand at 1e-4; the text no longer says the design holds no kit capacitor
     - done; the blk_tff stop is recorded as the run gave it
   * - T7
     - agree.py prints count_err_pct = 100 without EOC; power.sp and idle.sp print figures that
       nothing depends on; seven tests skip without Icarus
     - B
     - exit non-zero, void the figure, fail the test
     - tests/test_agree.py (a conversion without EOC ends agree.py non-zero with no
       count_err_pct); power.sp by hand at tt with GO falling at 0.4 us: no p_conv_uw, and as
       built 28.57 uW; idle.sp at ff_hot as built: 0.7105 uA (its failing path not run); the
       Icarus tests with no Icarus on PATH: 16 errors, none skipped
     - done
   * - T8
     - documents disagree (CLEAR 12 or 20 cycles, the whole bench's minutes 45, 65 or 75, run E
       or G) and sources cite documents by file name
     - C
     - present documents apart from past ones, each figure once, citations by title and section
     - the datasheet and the design description present, the records under doc/history/ past; ten conflicting values
       resolved from the sources (CLEAR_MIN_LONG 20, the whole bench's minutes 20, CLR's load
       50 fF, among others); no source cites a document by file name
     - done for the documents and citations; the one shared D-input cell for ms_ovf and the EOC
       latch is not built (signoff/pending, documents)
   * - T9
     - trim_error's three attempts ran on five-stage sizing rings, which predicted 3.3 C where
       the product reads 9.4 C
     - B
     - sensitivities of the product's rings over the kit's corner parameters and three attempts
       on product rings
     - ``make sensitivity`` (2026-12-25, schematic, tt, 0.8 V): eight device shifts and the
       supply, the corners as equivalent shifts; the prediction misses the direct corner runs
       by up to 2.4 C (design description, section 1.5)
     - open: the three attempts on product rings are to come (signoff/pending, trim_error)
   * - T10
     - no estimated wire load on qs2..qs14, qr2..qr9 or ms_osc's port nets in ms_core
     - C
     - loads at about 0.1 fF/um of estimated route
     - ms_core carries a load on every net between blocks from an estimated placement (Design
       description, section 5); its figures come from the clean-clone CI run of the README
     - done
   * - T11
     - the mismatch rows hold by the draw: another seed of the same tree reads +2.84 and
       -2.64 C at -40 and 125 C against +2.26 and -2.06 C at signoff's own seed
     - A
     - find what the prediction misses on the extracted core; size for a predicted
       abs(mean) + 3 sigma of 2.2 C or less, or record why not
     - not run yet
     - open (signoff/pending, mismatch-margin)
   * - X1
     - the power and idle decks gained a control block with ``run`` beside their ``.tran`` card;
       batch mode then ran the analysis a second time, whose measures failed, so power_conv
       (tt) and idle_current read no value in hand runs of 2026-12-25
     - A
     - ``quit`` ends the control block after the one analysis
     - hand runs of power at tt and idle at ff_hot after the fix; the clean-clone CI run of the
       README's results table
     - done: one analysis each, 28.57 uW at tt and 0.711 uA at ff_hot by hand; not yet in a
       finished CI run
   * - X2
     - with tcd_tap_moved gone, no planted fault is aimed at model_agreement, so the comparison
       of the model's count with the transistors' is not shown able to fail; ref_stage_length
       moves the model's f2 and the transistors' together
     - B
     - none in this landing: the circuit fault that moves a figure of the model is now
       ref_stage_length (f2, the model's table and the conversion time), caught on conv_time;
       a fault on model_agreement costs the agree bench at five corners, about 150
       core-minutes, which CI's time does not hold
     - tests/faults/ref_stage_length.patch (conv_time 2978 us at ss_cold by hand)
     - open: model_agreement has no fault of its own
   * - X3
     - the whole bench at ss_cold starts first but needs about 160 minutes against its 95, so
       it is cut in every CI run, and a cut run prints no cpu_s, so its core-minutes are missing
       from the cost table's total
     - B
     - the row function stays pending for CI's time at ss_cold; the cost table lists such runs
       as not counted, and the README adds their wall time
     - the clean-clone CI run of the README's results table
     - open (signoff/pending, function and ci-time)
   * - X4
     - documents and the deck's comment disagreed with the committed step bound (0.4 ns at
       0.7 V in the text, 0.2 ns in the deck, placeholders in section 12); the notes called
       d_cosim's "simulated event is in the past" harmless, though its code skips that input;
       no run at 0.1 ns checks 0.2 ns
     - C
     - section 12 and the deck's comment give 0.2 ns at every corner with the runs at larger
       bounds; the trap's note says the event is skipped and that no loss was seen; section 12
       says that 0.2 ns is not checked at half its value
     - "Whole-circuit bench: record of runs", sections 7 and 8
     - done
   * - Y1
     - the whole bench's dead-ring check missed a conversion whose RUN never rose: the failed
       measures left no vector, the check on it read false, and the deck printed code_err = 0
       (a toy circuit with the deck's control block)
     - B
     - every time starts at -1 before its measure; a conversion counts as good only when GO,
       RUN's rise and fall, EOC and valid come in order and both rings give more than 8 edges;
       code_err is printed only with two good conversions
     - the control block on the saved tt waveform (2026-12-25, second session): 0.2459 code as
       built; no code_err with RUN held low, with valid removed, and with the first
       conversion's sensing edges taken out
     - done
   * - Y2
     - the agree bench's transistor conversion and the counter block bench kept the old wire
       loads (CLR 15 fF, none on the count bits) after ms_core gained its estimates
     - B
     - both carry ms_core's loads on the nets they hold
     - the agree bench in the clean-clone CI run of the README's results table; the counter
       bench only at the capacitor crossings
     - done in the decks; figures from the CI run
   * - Y3
     - the datasheet's generated blocks still gave run G's function figures and cited removed
       documents
     - C
     - the generated blocks are written again from the clean-clone CI run of this landing
     - ``make datasheet-plots`` on run J (clean-clone CI of 9254696)
     - done
   * - Y4
     - the review table and the pending list cited removed documents and gave CLEAR after a
       reset as 12 cycles; pending still listed T4, T5, T7 and T10 as not built
     - C
     - titles and sections in place of paths; CLEAR 20 cycles; the pending keys reduced to what
       is still open
     - this table and signoff/pending
     - done
   * - Z1
     - the documents said the six-stage delay centres the error band at every corner, but at
       ss_cold the first sensing edge comes 0.44 of a period late, so c is about 0.25 there and
       the worst error about -0.75 code; c at ss_cold had been left out
     - B
     - a table of c at each corner with the source of every input; pending, datasheet and the
       stop-delay comment give 0.45 to 0.51 at four corners and 0.25 at ss_cold
     - design description, section 3.3 (arithmetic from recorded runs; no six-stage
       whole-circuit run outside tt)
     - withdrawn by U1
   * - Z2
     - the stop-phase bench ended with status 0 when its rule, counter or stop checks read 0
     - B
     - the bench fails unless all three read 1, and prints the pattern of further edges by phase
     - tests/test_stopphase.py (a broken rule, counter and stop each read 0); the bench again
       at tt with the change: one rule, the same thresholds, status 0
     - done
   * - Z3
     - the sequencer's comment and the datasheet gave the refuted reason for taking one edge
       off (that the stopped ring always completes its cycle in flight)
     - C
     - both say that the subtraction places the error band about its centre; the model's text
       says that the completed cycle is the model's rule and not the transistors'
     - rtl/marten_seq.sv, the datasheet's section 4, design description sections 6 and 7
     - done
   * - Z4
     - c with six stages was "toward 0.45" in pending and the review table, about 0.50 in the
       design description; a cross-reference pointed at the README for figures it does not hold
     - C
     - one set of values, from the table of Z1; the reference points at section 7.5
     - this table, signoff/pending, design description section 3.3
     - done
   * - U1
     - ss_cold's c of 0.25 used QS0's first toggle as the ring's edge; power and idle figures
       named no rail
     - B
     - c at ss_cold withdrawn, not measured; VDD named
     - datasheet 4, 5, 10; design description 3.3; pending
     - done
