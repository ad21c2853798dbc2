# Sizing of the rings

How the two rings were sized: the tables, the design sweep over twelve process-supply points,
the chosen lengths, stack and stage counts, and the measured mismatch sensitivities. Every
figure names its run. "Sizing ring" figures come from five-stage rings on the schematic (no wire
load); "product" figures from the product's blocks (schematic, with junction areas and
estimated wire loads).

## 1. Threshold against length: the technique (`make tables`)

![threshold against length](vth_vs_length.png)

sizing/tables.py, ngspice, constant-current threshold (100 nA W/L at |Vds| = 50 mV). In SG13G2
the sg13_lv threshold FALLS with length (the halo implant raises it in short devices):

| device | L (um) | Vth at 27 C, tt (mV) | ss | ff | dVth/dT, tt (mV/K) |
|---|---|---|---|---|---|
| nmos | 0.13 | 452 | 513 | 391 | -0.68 |
| nmos | 0.5 | 262 | 318 | 209 | -0.82 |
| nmos | 2.0 | 202 | 249 | 157 | -0.83 |
| pmos | 0.13 | 449 | | | -0.78 |
| pmos | 0.5 | 378 | | | -0.64 |
| pmos | 2.0 | 355 | | | -0.62 |

So a minimum-length ring runs near threshold at 0.7-0.9 V and speeds up with temperature, while
a ring with a longer nmos has 190 mV more overdrive, is mobility-limited and slows down with
temperature. The ratio R = f1/f2 of the two rises with temperature. The tables also hold gm/ID
(build/tables/gmid.csv) and the stage delay of every sizing ring (build/tables/inverter_delay.csv).

## 2. The design sweep (`make sizing`)

sizing/sweep.py runs every sizing-ring flavour at tt, ss, sf, ff x 0.7, 0.8, 0.9 V and 13
temperatures, and with every device shifted by +1 mV of |Vth| at tt, 0.8 V (a DC source in series
with each gate, in these sizing runs only). sizing/choose.py pairs every sensing flavour with
every reference flavour and applies the product's own measurement (marten.transfer): the typical
correction fitted at tt, 0.8 V; at each point a trim at 27 C at its own supply and codes
quantised at 1024; the worst |error| over the twelve points, the least slope, and
S_i = d(error at 125 C)/d(mV on ring i). Four rounds, 20 flavours, 70 pairs:
doc/sizing-sweep.md (generated) lists them all.

Chosen by the worst trimmed error (R10), then the slope, and for run time (R11):

| | sensing ring (ms_stage_s, ms_nand_s) | reference ring (ms_stage_r, ms_nand_r) |
|---|---|---|
| lengths | Ln = Lp = 0.13 um | Ln = 0.5 um, Lp = 0.13 um |
| stack k | 2 | 2 |
| widths | Wn 2.0 um, Wp 0.6 um | Wn 1.0 um, Wp 0.5 um |
| stages | NAND + 6 | NAND + 20 |
| gate area (n / p) | 3.6 / 1.1 um^2 | 21 / 2.7 um^2 |

Why: (1) equal long references gave 42-48 C of worst trimmed error, the long-nmos short-pmos
reference 27.6 C; (2) nmos-dominant rings (Wn > Wp) cut it to 14.9 C and then 11.0 C;
(3) k = 2 costs 0.8 C against k = 1 (11.8 against 11.0 C) but each stage is 3.4x slower, so the
rings need 3x fewer stages and every transient 3x fewer time steps (R11, R12).

Sweep prediction for the chosen pair (sizing rings, trim at each supply, correction at tt 0.8 V):

| process | 0.7 V | 0.8 V | 0.9 V |
|---|---|---|---|
| tt | 8.0 C | 0.8 C | 6.4 C |
| ss | 10.8 C | 3.3 C | 10.1 C |
| sf | 11.8 C | 2.3 C | 5.8 C |
| ff | 7.5 C | 2.3 C | 3.0 C |

The worst is 11.8 C against the 5 C limit, and the supply dominates: the row trim_error is out of
reach for this topology and trim (analysis and attempts: doc/attempts/trim_error.md). Least slope
0.158 %/C (budget 0.08, limit 0.05).

## 3. Stage counts, frequencies, R and power

The stage counts set R = f1/f2 (sizing rings, scaled by the stage ratio 21/7): R = 2.64 (ss,
0.7 V, -40 C) to 6.38 (ff, 0.9 V), inside the budget 2.5..8 (R8, R13: R s >= 0.41 %/C, about
0.24 C a code at 1024). Product rings at tt, 0.8 V, 27 C (ms_osc, both rings running, ngspice,
schematic): f1 = 176.8 MHz, f2 = 41.6 MHz, R = 4.25, sensor-rail current of ms_osc 27.0 uA
(21.6 uW: both rings and their first two counter stages). Predicted from the sizing rings:
f2 at ss, 0.7 V, -40 C = 15.3 MHz (budget >= 3 MHz; 1024 periods = 67 us); f1 at ff, 0.9 V,
-40 C = 357 MHz (the first counter stage's fastest clock).

Power: a ring's power is V^2 f C = V^2 C_stage / (2 t_stage), independent of its stage count at a
given width; fewer, wider stages at the same gate area cost more. The sensing ring's width is
therefore set by mismatch and its power follows.

## 4. Mismatch sensitivity (R9)

From the sweep (sizing rings, tt, 0.8 V, +1 mV on every device of one ring, quantised at 1024
codes, so good to about +-0.1 C/mV): S_1 = +0.46 C/mV (sensing), S_2 = -0.34 C/mV (reference),
well below the plan's first estimate of 1 C/mV because the ratio's slope is about twice the
budget's. With sigma(Vth) = 3.9 mV um / sqrt(WL) (nmos) and 2.2 (pmos) over the ring's gate
area, the sensing ring's average nmos offset has sigma = 3.9/sqrt(3.6) = 2.0 mV and pmos 2.1 mV,
the reference's 0.85 and 1.3 mV; that predicts about 0.7 C (1 sigma) from the sensing ring and
0.3 C from the reference, 3 sigma near 2.3 C against the 2.5 C limit. The mismatch bench (30
fixed-seed samples at tt) gives the figure in the README.
