# budget_basic: a synthetic run folder for marten.budget

Written for the tests, no simulation output. f2 is 1 MHz and f1 = D x 976.5625 Hz, so
R = D / 1024 exactly and the 1024-cycle code is D. The correction (`correction.toml`) reads
T = 27 + (D - 4096) / 16, one C for 16 codes, and every point has D = 4096 at 27 C (TRIM 1.0).
The trimmed error at each point, in C:

| point | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt, 0.8 V | -1 | 0 | +2 |
| tt, 0.7 V | -1 | 0 | +5 |
| tt, 0.9 V | -3 | 0 | +2 |
| ss_cold, 0.8 V | +4 | 0 | 0 |
| ff_hot, 0.8 V | -2 | 0 | +6 |

Four mismatch samples read -0.9, -0.7, -0.5, -0.3 C at -40 C and 1.0, 1.5, 2.0, 2.5 C at 125 C
(mean -0.6 and +1.75 C, sample sigma 0.2582 and 0.6455 C); `spec/values.csv` holds their
mean -+ 3 sigma, the supply bench's 0.5 C/mV, and quant_step 0.15 C (ss_cold) before 0.2 C (tt).

Each tsweep point's `cells.spice` holds only the two comment lines with which a run's cells file
opens, so that the budget reads the core as extracted; it holds no netlist.
