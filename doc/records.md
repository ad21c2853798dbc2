# Recorded runs outside CI

## 1. One 1024-cycle conversion on transistors (make conv1024)

`benches/conv1024.sp` is the whole-circuit bench in 1024-cycle mode with one conversion: ms_core
on transistors, marten_seq cosimulated at 50 MHz, and the reading checked against 1024 f1/f2 from
the run's own rings. It ran once at tt, on the rings stacked two high (NAND + 6 and NAND + 20,
the design before the mismatch re-sizing) and the schematic ms_osc, one thread, 7,717 s.

| figure | value |
|---|---|
| reading (TRIM = 1.0) | 4289 |
| 1024 f1/f2 | 4289.43 (f1 171.44 MHz, f2 40.927 MHz, R = 4.1889) |
| code_err | 0.434 code |
| reference edges counted | 1024 |
| delta f1 | 0.209 |
| overflow, sequencer error | 0, 0 |
| conversion time | 25.0 us |

The 1024-cycle path (MODE high, the AND tree over QR0 to QR9, bits 11 to 13 of ms_cnt_s) counted
correctly. It has not been run on the present rings (stacked four high), where one conversion lasts
about 77 us of circuit time at tt, about 5.5 hours at the whole bench's step.

## 2. ms_cnt_s past overflow (make conv1024, second part)

`benches/blocks/cnt_ovf.sp` clocks ms_cnt_s alone through 4,100 carries at 40 MHz and checks that
bit 14 sets and stays set. Its run at tt (same date and design as section 1) stopped at 48.8 us of
105 us with 'timestep too small' at CLR, a node held low through 2 kOhm, so the overflow was not
reached and the check gave no result. The bench already runs with trtol = 1 for the same kind of
stop. Open, in signoff/pending (ovf-record).

## 3. Both rings together against each alone (make coupling)

`benches/coupling.py` runs both rings of the extracted ms_osc together and each alone from a
supply of 10 Ohm, 1 nH and 20 pF, at temperatures where R is near a whole number, and reports the
change of R together against alone. It ran at tt, 0.8 V, on the first drawn core (rings stacked
two high, R = 4.017 at 27 C), one thread.

| temperature | R together against alone |
|---|---|
| -40 C | -0.0270 % |
| 20 C | -0.0385 % |
| 27 C | -0.0415 % |
| 35 C | -0.0320 % |

The change is nearly constant, so the trim at 27 C takes out all but its variation: under 0.06 C
of trimmed error. The rings did not lock near R = 4. The run has not been repeated on the present
core (stacks of four, 2.5 fF between the rings against 6.6 fF on the first layout,
doc/layout.md); it is listed in signoff/pending (coupling-record).
