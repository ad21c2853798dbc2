# Design review: the project's table

Each finding of the plan's design review (R1-R13) with the test or run that answers it and its
state here. "Open" means not yet shown; the part that shows it is named. Figures are in the
README's results table with the run that made them.

| finding | what answers it | test or run | state |
|---|---|---|---|
| R1 stale EOC ends the next conversion | marten_seq: CLEAR holds CLR until the synchronised eoc reads 0 (at least 4 cycles, 12 after a reset or time-out); RUN waits for a 0 -> 1 of eoc | tb/seq_smoke_tb.sv (`make seq-smoke`: back to back at 50 MHz, first conversion from an unreset counter with eoc high); benches/whole.sp (two conversions back to back, the first from an unreset counter) | answered in the RTL; the whole bench's figure is in the README. The full seq bench comes with the model (pending) |
| R2 COUNT captured mid-ripple | SETTLE of 32 host cycles, then two reads one cycle apart that must agree (4 tries, then ERR) | tb/seq_smoke_tb.sv (a 0x0FFF -> 0x1000 carry with a late last edge and slow stages); whole bench at 50 MHz | answered in the RTL and smoke bench; a whole-circuit carry across many bits at ss_cold is not run yet |
| R3 EOC not held; rings restart | ms_tcd: all-ones AND tree arms a set-only EOC latch set by the next ROUT rising edge, cleared only by CLR; RUN = GO & !EOC | benches/blocks/tcd.sp (64 and 1024 modes); whole bench (EOC held to the end of the run) | answered at block level; the whole bench's EOC width and reference count are printed for the record |
| R4 counted edge, start error, complements | every ms_tff toggles on its clock's rising edge; rings idle high; next stages from QB; ms_lsh makes its own complement; 16 shifters. The stopped sensing ring completes the cycle in flight, so the sequencer subtracts 1 (second review, case 1) | benches/ringstart.sp (first period from RUN); whole bench (delta x f1 and the first counted edges per corner) | answered in the blocks; figures per corner in the README |
| R5 64-cycle reading on the wrong scale | the sequencer shifts a 64-cycle count left by 4 | tb/seq_smoke_tb.sv (both modes within 16 codes) | answered; full seq bench pending |
| R6 slope sign | slope_min_pct signs each step by the overall change | tests/test_transfer.py (rising, falling, reversing ratios, worst first and last) | done |
| R7 skewed corner | sf_cold is a locked corner; tsweep, whole and every all-corner row run there | signoff run | sf_cold runs; fs and the other crossings are not run yet (pending `crossings`) |
| R8 model agreement at low R | R >= 2.6 at every corner and temperature by the stage counts (sizing: R 2.64..6.38) | tsweep prints r_min and r_max | R measured; the model and agree bench are pending |
| R9 power, mismatch area and speed collide | S_1, S_2 measured first (sizing sweep: +0.46 and -0.34 C/mV), areas sized from them; power from V^2 f C | doc/sizing.md; power and mismatch benches | measured; see the README's rows power_conv and mismatch_* |
| R10 process is no common shift | L_ref, k, N/P lengths and widths chosen by the worst trimmed error over all twelve process-supply points | `make sizing` (doc/sizing-sweep.md); tsweep at the locked corners | done; the row trim_error stays out of reach (doc/attempts/trim_error.md) |
| R11 CI time | stacked stages (k = 2) and 7 + 21 stages instead of 31 + 111; each ring alone for 9 own periods (six measured); each bench prints its run time; the whole bench has a 15-minute budget | the README's run times | open: the kit's PSP model costs about 6 ms a Newton iteration for ms_core, so the whole bench needs over an hour a corner and stops at its budget; the rows function_tt and function are pending |
| R12 deep stacks lose short-channel behaviour | k swept with L_ref (k = 1, 2, 3) and s, its spread and S measured on the stacked stage | doc/sizing-sweep.md | done: k = 2 costs 0.8 C of worst trimmed error against k = 1 |
| R13 quantisation budget | R x s >= 0.2 %/C: R >= 2.6 and s >= 0.158 %/C give R s >= 0.41 %/C, about 0.24 C a code at 1024 | tsweep (r_min, slope_min_pct) | met by design figures; the quant_step row comes with the model (pending) |
