# Ring sizing: record of the studies

This record keeps the studies that set the rings' sizes and the ring benches' window, with their
runs, from 2026-12-24 and 2026-12-25. The present sizes, the mismatch method and the window's
present settings are given in the design description, sections 1 and 8.1. "Sizing ring" figures
come from five-stage rings on the schematic (no wire load), and "product" figures from the
product's blocks (schematic, with junction areas and estimated wire loads) unless marked as
extracted.

## 1. The design sweep (2026-12-24)

sizing/sweep.py ran every sizing-ring flavour at tt, ss, sf, ff x 0.7, 0.8, 0.9 V and 13
temperatures, and with every device shifted by +1 mV of |Vth| at tt, 0.8 V (a DC source in series
with each gate, in these sizing runs only). sizing/choose.py paired every sensing flavour with
every reference flavour and applied the product's own measurement (marten.transfer): the typical
correction fitted at tt, 0.8 V, at each point a trim at 27 C at its own supply and codes
quantised at 1024, the worst |error| over the twelve points, the least slope, and
S_i = d(error at 125 C)/d(mV on ring i). Four rounds, 20 flavours and 70 pairs were run, and all
of them are listed in the history document "Sizing sweep: every ring pair".

The sweep chose the lengths, the width ratios and k = 2 by the worst trimmed error, then by the
slope, and for run time. The mismatch study of section 3 then raised the stack to k = 4 and the
widths by 2.5 at the same ratios and stage counts (sweep: Wn 2.0 and Wp 0.6 um in the sensing
ring, Wn 1.0 and Wp 0.5 um in the reference ring).

Why: (1) equal long references gave 42-48 C of worst trimmed error, the long-nmos short-pmos
reference 27.6 C; (2) nmos-dominant rings (Wn > Wp) cut it to 14.9 C and then 11.0 C;
(3) k = 2 costs 0.8 C against k = 1 (11.8 against 11.0 C) but each stage is 3.4x slower, so the
rings need 3x fewer stages and every transient 3x fewer time steps.

Sweep prediction for the chosen pair at k = 2 (sizing rings, trim at each supply, correction at tt
0.8 V; the product's figures at k = 4 are in section 2):

| process | 0.7 V | 0.8 V | 0.9 V |
|---|---|---|---|
| tt | 8.0 C | 0.8 C | 6.4 C |
| ss | 10.8 C | 3.3 C | 10.1 C |
| sf | 11.8 C | 2.3 C | 5.8 C |
| ff | 7.5 C | 2.3 C | 3.0 C |

The worst is 11.8 C against the 5 C limit, and the supply dominates: the row trim_error is out of
reach for this topology and trim (history document "trim_error: three recorded attempts"). Least
slope 0.158 %/C (budget 0.08, limit 0.05).

## 2. Product rings at k = 4 on the schematic (2026-12-24)

The stage counts set R = f1/f2 and stay at NAND + 6 and NAND + 20. The stack of four slows the
rings three to 3.5 times against k = 2 and leaves R about where it was. Product rings, each alone in
ms_osc (`signoff sim` of tsweep at the twelve points, mismatch and power on this section's
schematics with estimated wire loads, after `make correction`; ngspice, 24 Dec):

| condition | f1 | f2 | R | least slope |
|---|---|---|---|---|
| tt, 0.8 V, 27 C | 60.04 MHz | 12.07 MHz | 4.97 | 0.144 %/C (tt, 0.8 V) |
| ss, 0.7 V, -40 C (ss_cold) | 17.57 MHz | 4.72 MHz | 3.72 (least) | 0.129 %/C (ss, 0.7 V) |
| ff, 0.9 V, -40 C (ff_cold) | 112.0 MHz | 21.66 MHz | 5.17 | |
| ff, 0.9 V, 125 C (ff_hot) | 120.0 MHz | 17.37 MHz | 6.91 (greatest) | 0.165 %/C (ff, 0.9 V) |

R stays within 3.72..6.91 over the twelve process-supply points and 13 temperatures (budget
2.5..8), and the least slope anywhere is 0.127 %/C (budget 0.08). f2 at ss_cold is 4.72 MHz
against the 3.3 MHz target, so 1024 periods take 217 us and the conversion 269 us with the
sequencer's 52 us. The first counter stage's fastest clock is 120 MHz (ff, 0.9 V, 125 C),
down from about 357 MHz at k = 2.

The worst trimmed error over -40..125 C at each process-supply point (tsweep on the product's
rings at k = 4, schematic, trim at 27 C at each supply, the correction refitted at tt, 0.8 V):

| process | 0.7 V | 0.8 V | 0.9 V |
|---|---|---|---|
| tt | 3.26 C | 0.29 C | 2.13 C |
| ss | 4.29 C | 8.18 C | 10.92 C |
| sf | 10.77 C | 5.10 C | 4.04 C |
| ff | 9.62 C | 7.07 C | 8.58 C |

The worst is 10.92 C (ss, 0.9 V), against 12.28 C for the first cut at k = 2 (ss, 0.7 V, from the
earlier ring bench); the row trim_error stays out of reach (history document "trim_error: three
recorded attempts").

Power: a ring's power is V^2 f C = V^2 C_stage / (2 t_stage), independent of its stage count at
a given width. At k = 4 each stage has twice the devices of k = 2 and three to 3.5 times the delay,
so 2.5 times the width costs about 1.2 times the power. Each ring alone with its buffer and
first two flip-flops draws 15.2 uW (sensing) and 11.1 uW (reference) at tt, 0.8 V, 27 C, and the
power bench gives 26.7 uW for ms_core converting (budget 36 uW, limit 40 uW).

Run time: every ring bench bounds its step at a twentieth of a stage delay, so its points grow
with the stage count, and each point evaluates all of ms_osc. With twice the ring devices a
tsweep point takes 12.5 to 13.5 minutes on one core (sensing ring 3.6 minutes, reference ring
9.4 minutes for 13 temperatures) against about 10 minutes at k = 2, and a mismatch sample
240 s against about 220 s (machine shared with other jobs). A conversion has the same
64 (2 N_s R + 2 N_r) ring transitions within 10 % (R at tt 4.97 against 4.29), but it lasts
3.4 times longer (f2 at tt 12.07 against 41.6 MHz), and a transient whose largest step is fixed
in time grows with the conversion's length, not with its transitions.

## 3. Mismatch study (2026-12-24)

### 3.1 Measured sensitivities

sizing/mismatch_sens.py shifts one draw on every nmos or every pmos of one ring by +h and -h (10 mV,
2 %, 8 nm, 4 nm) and times that ring alone in ms_osc with the product's ring bench at -40, 27 and
125 C (tt, 0.8 V, schematic); sizing/mismatch_predict.py turns the shifts into the terms of the
design description, section 1.3. The first cut (k = 2, section 1) gave the following sensitivities
and contributions to sigma of the trimmed error:

| ring | device | draw | sigma, one device | d ln f/dx at -40 / 27 / 125 C | sigma of error at -40 / 125 C |
|---|---|---|---|---|---|
| sensing | nmos | delvto | 7.5 mV | -0.166 / -0.154 / -0.144 %/mV | 0.14 / 0.10 C |
| sensing | nmos | L | 2 nm | +0.035 / -0.007 / -0.071 %/nm | 0.13 / 0.16 C |
| sensing | pmos | delvto | 7.9 mV | -0.455 / -0.399 / -0.320 %/mV | 0.71 / 0.79 C |
| sensing | pmos | L | 2 nm | -0.602 / -0.744 / -0.880 %/nm | 0.45 / 0.35 C |
| reference | nmos | delvto | 5.5 mV | -0.078 / -0.079 / -0.078 %/mV | 0.00 / 0.00 C |
| reference | nmos | L | 2 nm | -0.149 / -0.167 / -0.195 %/nm | 0.03 / 0.04 C |
| reference | pmos | delvto | 8.6 mV | -0.408 / -0.339 / -0.251 %/mV | 0.56 / 0.57 C |
| reference | pmos | L | 2 nm | -0.475 / -0.559 / -0.606 %/nm | 0.16 / 0.07 C |

The factuo and W draws add under 0.07 C each (all eight groups together 0.11 C at 125 C), and
every group moves the mean by less than 0.2 C, the sum by -0.02 C at -40 C and -0.04 C at
125 C. The prediction (mean +0.26 and -0.32 C, sigma 1.05 and 1.06 C) agrees with the product's
mismatch bench on the same rings (30 samples, tt: mean +0.20 and -0.30 C, sigma 0.97 and
1.05 C). So the mean is the correction's residual at the ends of the range (+-0.28 C), and the
row was missed by its spread. The spread comes from the pmos of both rings: in each ring the
pmos is the narrow, slow side (its sensitivity is three to four times the nmos'), its
sensitivity changes most with temperature, and its 0.6 or 0.5 um width gives it the largest
sigma. Its length draw (fixed 2 nm) falls only with the number of pmos. The long nmos of the
reference ring adds almost nothing, since its sensitivity is flat in temperature.

### 3.2 Candidates

Area at a given frequency costs power in proportion (P = V^2 f C), and stages cost run time, so
the candidates lower the frequency with the stack and buy the area with width. Ring power is
each ring alone in ms_osc with its buffer and first two flip-flops at tt, 0.8 V, 27 C; sigma is
predicted from each candidate's own shifts (delvto and L), except where marked.

| candidate | k | widths, sensing / reference (Wn, Wp um) | stages | ring power | f2 at ss_cold | sigma at -40 / 125 C |
|---|---|---|---|---|---|---|
| first cut | 2 | 2.0, 0.6 / 1.0, 0.5 | 6 / 20 | 22.4 uW | 14.6 MHz | 1.05 / 1.06 C |
| wider pmos | 2 | 2.0, 1.2 / 1.0, 1.0 | 6 / 20 | 35.5 uW | | 0.77 / 0.70 C |
| deeper stack | 3 | 2.0, 0.6 / 1.0, 0.5 | 6 / 20 | 14.4 uW | | 0.87 / 0.89 C |
| k = 3, widths x2 | 3 | 4.0, 1.2 / 2.0, 1.0 | 8 / 26 | 28.0 uW | 6.1 MHz | 0.60 / 0.59 C (scaled) |
| k = 4, widths x2 | 4 | 4.0, 1.2 / 2.0, 1.0 | 6 / 20 | 20.9 uW | 4.6 MHz | 0.59 / 0.58 C (scaled) |
| **k = 4, widths x2.5** | 4 | 5.0, 1.5 / 2.5, 1.25 | 6 / 20 | 26.3 uW | 4.7 MHz | 0.59 / 0.56 C |

The wider pmos lowers the pmos' share of the delay, but it raises the frequency as well as the
capacitance, and the sizing sweep found the pmos-heavier sensing ring 4 to 5 C worse in trimmed
error (section 1). The deeper stack halves the frequency at equal stages and keeps the
sensitivities of k = 2 per ring, so the width can grow at the same power; k = 4 with 2.5 times
the widths gives four times the gate area and twice the devices of the first cut for about
1.2 times its power, at the same stage counts. It is chosen.

### 3.3 The chosen rings

The prediction for k = 4 at 2.5 times the widths is given in the design description, section
1.3. Its mean is the residual of the refitted correction (+-0.29 C) with -0.01 C from the draws,
and its |mean| + 3 sigma lies within the 2.2 C target.

The product's mismatch bench on these rings (signoff sim mismatch, 30 fixed-seed samples, tt,
schematic, after `make correction`, 2026-12-24) gave:

| | -40 C | 125 C |
|---|---|---|
| mean | +0.39 C | -0.43 C |
| sigma | 0.37 C | 0.34 C |
| mean +- 3 sigma | -0.71 .. +1.49 C | -1.45 .. +0.58 C |
| worst against +-2.5 C | 1.49 C | 1.45 C |

Sigma is lower than predicted because in these 30 samples the two rings' changes of ln f
between 27 C and either end are correlated (0.46 at -40 C, 0.50 at 125 C), which cancels in R;
taken as independent, the measured spreads of each ring give 0.47 C at both ends, and
|mean| + 3 sigma of 1.8 C. Each ring's own spread is within 25 % of the prediction. The first
cut's samples show no such correlation (0.00), so a rerun with other seeds may read nearer the
prediction, which still meets the target.

## 4. The typical correction on the drawn core (2026-12-24)

`make correction` runs tsweep at tt, 0.8 V and fits T = c0 + c1 u + c2 u^2, with u one of x,
ln x and 1/x (x = reading / D27) and the fit by least squares or by the least worst error; the
candidate with the least worst residual over its own sweep is written to model/correction.toml.
The table gives each candidate's worst residual, first on the schematic ms_osc (after the
re-sizing of section 3) and then on the extracted ms_osc, whose R at 27 C is 6.3 % higher
(D27 5415 against 5094), so the correction was refitted for the drawn core.

| u | fit | schematic ms_osc | extracted ms_osc |
|---|---|---|---|
| x | least squares | 0.704 C | 0.952 C |
| x | least worst | 0.584 C | 0.723 C |
| ln x | least squares | 0.406 C | 0.522 C |
| ln x | least worst | 0.319 C | 0.410 C |
| 1/x | least squares | 0.393 C | 0.460 C |
| **1/x** | **least worst** | **0.293 C** | **0.360 C** |

With the schematic's correction the extracted core read 5.06 C of trimmed error at tt, 0.8 V; the
refitted one leaves its own residual, 0.36 C. The mismatch figures of section 3 were taken with the
schematic's correction on the schematic; run C, a clean-clone CI run of commit c2c50dc, repeated
them on the extracted core with the refitted one.

## 5. The ring benches' window (2026-12-25)

Every command bench that times a ring (tsweep, mismatch, supply, convtime and the rings alone
of agree) runs benches/ringsim.py, one ngspice transient a ring and temperature on the extracted
ms_osc. The largest step is a twentieth of a stage delay of the guessed period, so a run costs
about 40 N points a guessed period (N = 7 and 21 stages) whatever the corner, and nearly all of
its CPU time goes into evaluating the kit's PSP devices. The window sets the cost. It holds a
lead from the zero start to RUN, the settling after RUN, the measured periods, one spare period
for the first edge's delay, and a 10 % margin on the guess. The window is now less than half as
long, as the following table shows.

| setting | before | now |
|---|---|---|
| lead, t = 0 to RUN (LEAD) | 1 period | 0.5 period |
| periods skipped after RUN (SETTLE) | 2 | 0.5 |
| periods measured (PERIODS) | 4 | 2 |
| spare for the first edge (SPARE) | 1 period | 1 period |
| window after RUN | 7.7 guesses | 3.85 guesses |
| points of a sensing run at tt, 27 C | 2,476 | 1,340 |

### 5.1 Frequency against the window

The first rising edge after RUN comes 1.01 to 1.15 periods after RUN (sensing ring 1.07 at tt
and 1.15 at ss_cold, reference ring 1.01 and 1.05). The period that it starts differs from the
later ones by no more than they differ from each other (within 60 ppm), so the settling of two
periods bought nothing. A settle of half a period skips only an edge that the power-up left in
flight at RUN, and it takes the first edge otherwise (the same as 0 and 1 in every run below).
A lead of a quarter period is too short: the sensing ring at ss_cold then had an edge 0.12
periods after RUN and a first period 11.7 % long, which a settle of 0 would measure and the
0.2 % check would fail. Half a period is the time the rings need to settle to idle from the
zero start, and it is kept.

Each ring was run at tt (0.8 V, 27 C) and at ss (0.7 V, -40 C, the corner ss_cold) for about
12.6 periods after RUN and read at every settle and period count. The table gives each setting's
frequency against the former window (lead 1, settle 2, four periods) of the same ring and corner.
The largest step came from a guess a tenth below the period, as in a sweep. "Now, as run" is the
new window run as it stands, against the former window run as it stood.

| ring, corner | settle 2, 2 periods | settle 0.5, 4 periods | settle 0.5, 3 periods | settle 0.5, 2 periods | lead 0.5, settle 0.5, 2 periods | now, as run |
|---|---|---|---|---|---|---|
| sensing, tt | +0.0014 % | +0.0001 % | +0.0001 % | -0.0011 % | -0.0019 % | -0.0019 % |
| reference, tt | +0.0007 % | -0.0007 % | -0.0003 % | +0.0009 % | -0.0002 % | -0.0002 % |
| sensing, ss_cold | +0.0022 % | -0.0009 % | -0.0000 % | -0.0001 % | +0.0002 % | +0.0002 % |
| reference, ss_cold | +0.0002 % | +0.0003 % | +0.0010 % | +0.0004 % | +0.0005 % | +0.0005 % |

Every setting stays within 0.003 % of the former window, against the 0.02 % that the ring
benches must repeat. Two periods are the fewest that ring_frequency accepts, because it
compares the periods of the window with each other (TOLERANCE).

The whole temperature sweep agrees as well. tsweep with the new window reads every f1 and f2 of
the thirteen temperatures within 0.0034 % of the former window at tt, 0.8 V and within 0.0029 %
at ss_cold, 0.7 V, and within 0.003 % of the typical table model/table_tt.txt (former window,
same extracted core). At ss_cold every trimmed error is the same (err_abs_c 6.3047 C) and the
least slope reads 0.12612 against 0.12623 %/C. At tt the code at 80 C lies on a boundary of the
1024-cycle count: R reads 5.80117 with the new window, 5.80132 with the former one and 5.80123
in the typical table, so err_abs_c reads 0.360 C now, 0.453 C with the former window rerun here
(run G: 0.45 C) and 0.360 C from the table. The former window itself reads either side of that
code. A mismatch bench at tt without a mismatch draw gives the same err_cold_c and err_hot_c
(+-0.3596 C) with both windows, its six frequencies within 0.0034 %.

### 5.2 Run time

The CPU time of one ring run is given in the next table, the former window against the new,
each run as it stands from the same guess. Six other ngspice runs shared the eight cores, so
the CPU time of a point moves from run to run. The reference ring at tt, run again once the
machine was quieter, took 70.1 and 38.1 s (46 % saved) for 24,450 and 12,603 Newton
iterations, 89 % of it in loading the devices.

| ring, corner | points before | CPU before | points now | CPU now | saved |
|---|---|---|---|---|---|
| sensing, tt | 2,476 | 35.6 s | 1,340 | 21.9 s | 38 % |
| reference, tt | 7,361 | 81.9 s | 3,708 | 51.5 s | 37 % |
| sensing, ss_cold | 2,484 | 34.3 s | 1,266 | 17.6 s | 49 % |
| reference, ss_cold | 7,359 | 79.0 s | 3,705 | 42.3 s | 46 % |

The benches were run outside signoff with its environment set by hand (header and extracted
netlist of the runs below), with the former ringsim.py beside the new one. The agree corner is
estimated from the ring runs above (four temperatures of each ring, and the repeated runs of
section 5.3); its 64-cycle conversion on transistors is not changed and costs far more.

| bench | before | now | how |
|---|---|---|---|
| tsweep point, tt, 0.8 V | 1,531 s | 816 s | measured |
| tsweep point, ss_cold, 0.7 V | 1,697 s | 840 s | measured |
| mismatch sample, tt | 330 s | 192 s | measured |
| convtime corner, tt | 66 s | 48 s | measured (signoff sim, wall time) |
| convtime corner, ss_cold | 132 s | 91 s | measured (signoff sim, wall time) |
| agree corner, rings alone, tt | 470 s | 294 s | estimated |
| agree corner, rings alone, ss_cold | 522 s | 257 s | estimated |

KLU in place of ngspice's sparse solver left the CPU time of a run the same (21.9 s for the sensing
ring at tt, 17.0 against 17.6 s at ss_cold), as for the schematic core (history document "Design
notes", note 12).

### 5.3 First guesses

A run whose guess was off is repeated at the full cost of a run, because the step follows the
guess. With the former window and first guesses the sensing ring at ss_cold took three runs at
-40 C (13, 39 and 50.6 ns for a period of 50.6 ns) and the reference ring two, while tt needed
none. The sensing guess is now 14 ns, a tenth below the period at tt, -40 C, and a guess that
finds too few edges is tripled, so the short window catches the ring at ss_cold on the second
run. The reference ring starts from four sensing periods at its first temperature where that is
longer than 66 ns. The counts are given in the next table.

| bench, corner | runs before (repeated) | runs now (repeated) |
|---|---|---|
| tsweep, tt, 0.8 V | 26 (0) | 26 (0) |
| tsweep, ss_cold, 0.7 V | 29 (3) | 27 (1) |
| mismatch, tt | 6 (0) | 6 (0) |
| convtime, tt | 1 (0) | 1 (0) |
| convtime, ss_cold | 2 (1) | 2 (1) |

The fast corners were not run here. At ff, 0.9 V, -40 C the periods of section 2 (8.9 and
46 ns on the schematic) lie more than a tenth below both first guesses, so the first run of each
ring will be repeated there with either window.

### 5.4 One ngspice process a bench

Starting ngspice and reading the kit's models and the extracted netlist costs 1.7 s of CPU
(three runs of 20 steps: 1.77, 1.68 and 1.67 s). Three temperatures of the sensing ring at tt in
one process, in a `.control` loop with `option temp` and one `tran` and `wrdata` each, took
57.1 s against 54.5 s for three processes (51.3 s in a first try that wrote no data). The two
starts that it saves (3.4 s) lie within the scatter of the CPU time. A tsweep point would save
24 starts, about 41 s of 816 s (5 %), and a mismatch sample four, about 7 s of 192 s (4 %),
while the loop would have to compute each temperature's window from the last in ngspice's
control language. It is not done.

### 5.5 Runs

The figures of this section come from runs on 2026-12-25, all on the extracted ms_osc (Magic,
capacitance only) and one thread each. The header and netlist came from `signoff sim
signoff/marten.toml convtime --corner tt` and `--corner ss_cold` with `--out
build/scratch_ring_tt` and `build/scratch_ring_ss`. The single ring runs used ringsim.py's own
deck with the window set by hand, and the benches ran benches/tsweep.py and benches/mismatch.py
with the former and the new ringsim.py. The convtime figures are `signoff sim
signoff/marten.toml convtime --corner tt,ss_cold -j 1` with each window (t_conv_us 136.86 and
258.87 us with both).
