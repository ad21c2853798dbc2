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

`benches/blocks/cnt_ovf.sp` clocks the schematic ms_cnt_s alone from a source through 1 kOhm
(1 ns edges) for 4,100 rising edges and checks that bit 14 (ms_ovf) sets on the carry out of
bit 13 and stays set while bits 2 to 13 wrap. It ran at tt (0.8 V, 27 C) on 2026-12-25 with
`signoff sim signoff/marten.toml cnt_ovf --corner tt -j 1`, one ngspice thread beside other
runs on the remaining cores, and took 4,171 s (378,223 time points, about 1 s an edge).

The first run (40 MHz, no step bound, trtol = 1) stopped at 48.83 us with 'timestep too
small' at CLR, 7.7 ns after the edge that takes the count from 1949 to 1950, while bit 3
toggled. The bench now runs with a largest step of 0.2 ns and a 62.5 MHz clock, for the
reason given in design note 36. The figures of the run are given below.

| figure | value |
|---|---|
| bits 2 to 13, 5 ns before the 4096th edge | 4095 |
| bit 14 before the 4096th edge (highest from 0.2 us) | 77 uV |
| bit 14 rises through VDD/2 | 30.85 ns after the 4096th edge starts |
| bits 2 to 13 after 4,100 edges | 4 |
| bit 14 from 65.7 us to the end (lowest) | 0.79999 V |
| ovf_ok | 1 |

The waveform was read across the overflow. Bit 13 rose once (32.88 us) and fell once
(65.648 us, 28 ns after the 4096th edge), and bit 14 rose 2.4 ns later and never fell. Bit 2
toggled on every one of the 4,100 edges (2,050 rises) and bit 3 on every second (1,025), both
before and after the wrap. The run does not cover other corners or the extracted counter.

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
