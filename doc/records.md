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
supply of 10 Ohm, 1 nH and 20 pF over a 64-cycle window, at 27 C and at the three temperatures of
a sweep where R lies nearest a whole number, and reports the change of R together against alone.
It ran on the present core (rings stacked four high) at tt, 0.8 V, one thread, on 2026-12-24
(`make coupling`, 20:55 onwards). The sweep chose -10 C (R = 4.981), 95 C (5.962) and 5 C (5.100).
The bench finished -10 and 5 C; its run at 27 C was stopped at the 60-minute limit of one
together run, because it had been set to the lowest priority beside a CI run, so the bench printed
no coupling_err_c. The together runs at 27 and 95 C were then made by hand with the bench's own
function (`coupling.together`, same deck, netlist and step), against R alone from the bench's sweep.
The shift in C divides the change by the local slope of ln R: the bench's own at -10 and 5 C
(runs alone 5 C either side), and the sweep's neighbours at 27 C (20 and 35 C) and 95 C (80 and
110 C).

| temperature | R alone | R together | change | shift | rail droop | source |
|---|---|---|---|---|---|---|
| -10 C | 4.981028 | 4.979703 | -0.0266 % | -0.171 C | 0.57 mV | make coupling |
| 5 C | 5.100528 | 5.098920 | -0.0315 % | -0.196 C | 0.58 mV | make coupling |
| 27 C | 5.288048 | 5.286242 | -0.0341 % | -0.203 C | 0.60 mV | hand run |
| 95 C | 5.962016 | 5.959538 | -0.0416 % | -0.227 C | 0.65 mV | hand run |

Neither ring pulls the other to a whole-number ratio: near R = 5 and R = 6 the change is as small
as elsewhere, and it moves smoothly with temperature. The trim at 27 C removes the common shift,
so the trimmed error gains at most 0.032 C (at -10 C). On the first drawn core (rings stacked two
high, 6.6 fF between the rings against 2.5 fF now) the change was -0.027 to -0.042 %, under
0.06 C after trim.
