# trim_error: three recorded attempts (row held at its best figure, pending)

Row: `trim_error` (tsweep.err_abs_c), limit 5 C: largest |error| over -40..125 C after the
one-point gain trim at 27 C at the operating supply and the one second-order correction fitted
at typical, codes quantised at 1024, at tt, ss, sf and ff x 0.7, 0.8 and 0.9 V.

Each attempt is a round of the sizing sweep (`make sizing`: sizing/sweep.py, sizing/choose.py;
every pair listed in the history document "Sizing sweep: every ring pair"), run on 2026-12-24.
The attempts were made on five-stage sizing rings on the schematic (ngspice, the kit's corner
models), not on the product's rings; the product's figures are in the section "Product rings"
below and differ from the sweep's as stated there.

## Analysis

With a trim at one temperature, the error at the ends of the range is the change of the ratio's
slope s = d ln R/dT between the part's condition and typical, times the distance from 27 C:
error(125 C) ~ (s - s_tt)/s x 98 K. A near-threshold ring's slope has a threshold term alpha*tc/(V -
Vth), so it moves with supply as -alpha*tc/(V - Vth)^2. At 0.7 V against 0.8 V the sensing ring's
slope rises by 70 % (sizing ring, tt: +0.33 against +0.19 %/C, pmos-dominant, k = 1), and no
reference of this kit's longer devices follows it: in SG13G2 the longer device has the LOWER
threshold (nmos 452 mV at 0.13 um, 262 mV at 0.5 um, 202 mV at 2 um, 27 C, tt;
build/tables/vth_vs_length.csv), so the reference runs with more overdrive and its slope moves less
with supply (-0.43 %/C per V at Ln = Lp = 2 um against -1.15 for the sensing ring). The null that
the plan hoped for (architecture, "Slope against process and supply") needs the reference's
alpha*tc/Vov^2 to equal the sensing ring's while its slope differs; with a lower threshold and a
similar tc that can't happen among these flavours. A trim at 27 C alone can't remove a slope change,
whatever moves it; the correction is fitted at tt, 0.8 V only. The product's table below shows that
process moves the slope as much as supply: at the trim supply itself (0.8 V) ss and ff miss by 8.18
and 7.07 C against 0.29 C at tt, and at ss the error grows with supply rather than falling, so the
spread of the ratio's slope over process, at any supply, is the cause, and a one-point trim with a
typical correction can't remove it. So +-5 C over 0.7-0.9 V is out of reach for this topology and
trim; the later switched load-capacitor trim in the reference ring (specification, "Later work") is
the means the specification names for supply sensitivity.

## Attempt 1 (round 1): stack depth and reference length

Sensing k = 1, 2, 3 (Wn 0.5, Wp 1.0 um at 0.13 um) against references with Ln = Lp = 0.3, 0.5,
0.8, 1.2, 2.0 um and two mixed ones (0.13/1.0, 1.0/0.13). Best: sensing k = 1 against the long-nmos,
short-pmos reference (Ln 1.0, Lp 0.13 um): worst 27.6 C (ss, 0.7 V); equal long lengths gave
42-48 C. Supply dominates: tt 0.7 V 19.3 C, tt 0.9 V 14.7 C.

## Attempt 2 (round 2): device ratio, stacked long references, longer nmos

Sensing rings with the other device dominant (Wn:Wp = 1.0:0.5 and 0.5:2.0), references stacked
(Ln = Lp = 2 um, k = 2, 3) and long-nmos/short-pmos at Ln = 0.5, 2.0 um (k = 1, 2). Best: the
nmos-dominant sensing ring against Ln 0.5 / Lp 0.13: worst 14.9 C (sf, 0.7 V). Stacked long
references did not help (44-47 C).

## Attempt 3 (rounds 3 and 4): both rings nmos-dominant, stacks for run time

Sensing Wn:Wp = 1.0:0.3 (k = 1, 2, 3) against references Ln 0.3, 0.5, 0.7 um with Lp 0.13 and
Wn:Wp = 1.0:0.5 or 1.0:0.3 (k = 1, 2). Best: 10.95 C (sensing k = 1 against Ln 0.5 k = 2). Chosen
for the product: sensing k = 2 against Ln 0.5 / Lp 0.13, k = 2, Wn:Wp 1.0:0.5: 11.8 C (sf, 0.7 V),
least slope 0.158 %/C, because its stages are 3.4x slower than k = 1 and the whole-circuit
transient needs it ("Ring sizing: record of the studies", section 1).

Best figure: 11.8 C predicted by the sweep for the chosen pair; the transistor figure at the
locked corners is the tsweep bench's (datasheet, section 5).

## Product rings

The product's rings (sensing NAND + 6, k = 4, Wn 5.0 / Wp 1.5 um at 0.13 um; reference NAND + 20,
k = 4, Wn 2.5 um at 0.5 um, Wp 1.25 um at 0.13 um) were not part of the sweep. Their worst trimmed
error on the schematic at each of the twelve points (tsweep, correction refitted at tt, 0.8 V,
2026-12-24) is given in the history document "Ring sizing: record of the studies", section 2.

The sweep's figure for its chosen pair, 11.8 C at sf, 0.7 V, becomes 10.77 C there on the product
rings, and the worst point moves to ss, 0.9 V (10.92 C). On the extracted ms_osc, with the
correction refitted there (tsweep, run C, clean-clone CI of commit c2c50dc):

| process | 0.7 V | 0.8 V | 0.9 V |
|---|---|---|---|
| tt | 4.13 C | 0.36 C | 3.08 C |
| ss | 6.30 C | 8.84 C | 11.07 C |
| sf | 10.70 C | 4.44 C | 3.20 C |
| ff | 9.70 C | 6.94 C | 7.77 C |

The worst, 11.07 C at ss, 0.9 V, is the figure that the row carries in signoff/pending.
