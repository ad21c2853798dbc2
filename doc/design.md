# marten-sense: design description

marten-sense counts a sensing ring at minimum channel length against a reference ring with a
longer nmos. Both are sg13_lv inverter rings with a NAND enable, and both start from one RUN edge.
Every block on the sensor rail (VDD, 0.7 to 0.9 V) is static CMOS. ms_osc, which holds both
rings and the first counter stages, is drawn. The host reads the count through up-shifters to
VHOST and a host-clocked sequencer in sg13g2_stdcell. The pins, the operating conditions and the
measured figures of the rows are given in the datasheet.

## 1. Rings (ms_ring_s, ms_ring_r)

### 1.1 Threshold against length

In SG13G2 the sg13_lv threshold falls with length, because the halo implant raises it in short
devices. The table below is made by `make tables` (sizing/tables.py, ngspice, schematic
transistors, constant-current threshold at 100 nA W/L and |Vds| = 50 mV).

![threshold against length](vth_vs_length.png)

| device | L (um) | Vth at 27 C, tt (mV) | ss | ff | dVth/dT, tt (mV/K) |
|---|---|---|---|---|---|
| nmos | 0.13 | 452 | 513 | 391 | -0.68 |
| nmos | 0.5 | 262 | 318 | 209 | -0.82 |
| nmos | 2.0 | 202 | 249 | 157 | -0.83 |
| pmos | 0.13 | 449 | | | -0.78 |
| pmos | 0.5 | 378 | | | -0.64 |
| pmos | 2.0 | 355 | | | -0.62 |

A minimum-length ring therefore runs near threshold at 0.7 to 0.9 V and speeds up with
temperature, while a ring with a 0.5 um nmos has 190 mV more overdrive, is mobility-limited and
slows down with temperature. The ratio R = f1/f2 rises with temperature. The same target also
writes gm/ID (build/tables/gmid.csv) and the stage delay of every sizing ring
(build/tables/inverter_delay.csv).

### 1.2 Ring sizes

Both rings are built from stacked inverter stages (ms_stage_s, ms_stage_r) and one enable NAND
(ms_nand_s, ms_nand_r). The two ring netlists are typed out by `spice/gen_rings.py` (`make rings`).
The sizes are listed below.

| | sensing ring | reference ring |
|---|---|---|
| lengths | Ln = Lp = 0.13 um | Ln = 0.5 um, Lp = 0.13 um |
| stack k | 4 | 4 |
| widths | Wn 5.0 um, Wp 1.5 um | Wn 2.5 um, Wp 1.25 um |
| stages | NAND + 6 | NAND + 20 |
| gate area (n / p) | 19.5 / 5.7 um^2 | 108 / 13.8 um^2 |

The lengths and the width ratios were chosen by the design sweep (`make sizing`: sizing/sweep.py
and sizing/choose.py) for the least worst trimmed error over twelve process-supply points, and
then for the slope. A reference ring with a long nmos and a short pmos beat equal long devices,
and nmos-dominant rings (Wn > Wp) beat balanced ones. The stack of four and the widths were then
set by mismatch (section 1.3). The deep stack lowers the frequency, so the larger gate area costs
little power (P = V^2 f C), and it keeps the stage counts, and with them every ring bench's run
time, small. The stage counts set R and keep f2 at ss_cold above the 3.3 MHz that the conversion
time allows.

On its five-stage sizing rings the sweep predicted a worst trimmed error of 11.8 C, because the
ratio's slope moves with supply and process by more than a one-point trim and one typical
correction can remove. In this kit no longer reference device has the higher threshold that
would null it. The row trim_error is therefore held at its best figure (datasheet, sections 5
and 10). The sweep's pairs and the attempts at the row are kept in the history documents
"Sizing sweep: every ring pair" and "trim_error: three recorded attempts".

### 1.3 Mismatch

The kit's mismatch library draws, for every device instance, a threshold shift (delvto) with
sigma 3.9 mV um / sqrt(W L) for nmos and 2.2 mV um / sqrt(W L) for pmos, a mobility factor
(factuo) with 0.5 % and 0.33 % um / sqrt(W L), and W and L with a fixed sigma of 4 nm and 2 nm.
For a group of N like devices in one ring, with a = d ln f / dx for a shift x of all of them
together and b its second derivative, the trimmed error at T moves by

    mean:   G(T) sigma^2 / 2 [D(T) - D(27)],   D = b - a^2 (1 - 1/N)
    sigma:  G(T) sigma |a(T) - a(27)| / sqrt(N)

where sigma is one device's own and G = dT/d ln R through the trim and the typical correction
(about 600 C per unit of ln R). The reference ring enters with the opposite sign. The mean term
does not fall with N. The sigma term falls with the group's total area for delvto and factuo,
and only with N for the fixed W and L draws.

sizing/mismatch_sens.py shifts one draw on every nmos or every pmos of one ring by +h and -h (10 mV,
2 %, 8 nm, 4 nm) and times that ring alone in ms_osc at -40, 27 and 125 C (tt, 0.8 V, schematic).
sizing/mismatch_predict.py turns the shifts into the terms above. The pmos of both rings carries
most of the spread, because it is the narrow, slow side of each stage and its sensitivity changes
most with temperature. For the chosen rings the prediction from their own shifts (schematic, runs of
2026-12-24) is a mean of +0.28 C at -40 C and -0.28 C at 125 C (the correction's residual at the
ends of the range) and sigma of 0.59 and 0.56 C, so |mean| + 3 sigma is 2.05 and 1.97 C. The sensing
pmos carries most of it (delvto 0.34 and 0.38 C, L 0.36 and 0.27 C), then the reference pmos (delvto
0.27 and 0.28 C). The measured mismatch rows are given in the datasheet, section 5.

To reproduce the prediction:

    python3 sizing/mismatch_sens.py NAME [--cells DIR --draws dvt,dl]
    python3 sizing/mismatch_predict.py NAME

The runs are placed in build/sens/NAME/.

### 1.4 Typical correction

`make correction` runs tsweep at tt, 0.8 V on the extracted ms_osc and fits T = c0 + c1 u +
c2 u^2, with u one of x, ln x and 1/x (x = reading / D27), by least squares or by the least worst
error. The candidate with the least worst residual over its own sweep is written to
model/correction.toml. The candidates' residuals on the typical tsweep of the extracted ms_osc
from which the committed correction was fitted (2026-12-24) are given below.

| u | fit | worst residual |
|---|---|---|
| x | least squares | 0.952 C |
| x | least worst | 0.723 C |
| ln x | least squares | 0.522 C |
| ln x | least worst | 0.410 C |
| 1/x | least squares | 0.460 C |
| **1/x** | **least worst** | **0.360 C** |

The coefficients and their source are given in the datasheet, section 6. The drawn rings read R
about 6 % higher than the schematic at 27 C, so the correction must be fitted on the extracted
core.

### 1.5 Sensitivities of the rings

`make sensitivity` (benches/sensitivity.py, outside CI) runs each ring alone as the ring benches
do, on the schematic of ms_osc at tt and 0.8 V, with every device of one kind in one ring
shifted: threshold (delvto) by 20 mV and mobility (factuo) by 5 %, each at both signs and taken
as a central difference, and the supply of both rings by 10 mV. Each case is trimmed at 27 C and
corrected with model/correction.toml as the row trim_error is. The run of 2026-12-25 gives the
trimmed error's change per unit shift below.

| shift | unit | at -40 C (C per unit) | at 125 C (C per unit) |
|---|---|---|---|
| sensing nmos delvto | mV | -0.051 | +0.020 |
| reference nmos delvto | mV | -0.030 | +0.026 |
| sensing pmos delvto | mV | -0.352 | +0.386 |
| reference pmos delvto | mV | +0.439 | -0.451 |
| sensing nmos factuo | % | 0.000 | +0.081 |
| reference nmos factuo | % | +0.244 | -0.365 |
| sensing pmos factuo | % | +0.081 | -0.146 |
| reference pmos factuo | % | -0.257 | +0.357 |
| supply, both rings | 10 mV | 0.000 | -0.203 |

The 1024-cycle code leaves about 0.003 C/mV and 0.013 C/% of resolution in these figures, and
the + and - steps differ by 3 to 10 % in their change of ln f. The pmos thresholds dominate, and
the two rings' pmos terms nearly cancel: a shift common to both rings' pmos leaves about +0.09
C/mV at -40 C and -0.06 C/mV at 125 C. The supply term is not linear: 100 mV below and above
0.8 V give +1.45/-1.80 C and +2.13/-6.96 C at -40/125 C in direct runs, against +2.13/-3.32 C and
+3.48/-7.53 C from the 10 mV slope.

The kit's process corners move many PSP parameters, not delvto and factuo. The same bench
expresses each corner as an equivalent threshold and mobility shift per device flavour, at the
rings' own W/L, from a DC threshold (100 nA W/L at |Vds| = 0.8 V) and the linear-region current
(|Vgs| = 0.8 V, |Vds| = 50 mV), solved through their response to delvto and factuo. At 27 C the
ss corner is +65 mV and +5.9 % on the sensing nmos, +71 mV and -9.2 % on both pmos, and +51 mV
and -2.6 % on the reference nmos; ff is about the mirror image; sf and fs move the thresholds
by about 25 to 36 mV. Predicted from these shifts and the table above, the trimmed error at
-40/125 C is +12.2/-14.1 C at ss, -2.7/+0.1 C at sf, -3.1/+2.3 C at ff and +10.0/-11.6 C at fs,
against +9.8/-12.7, -2.4/-1.2, -4.3/+1.6 and +8.4/-10.0 C in direct runs of the schematic rings
at those corners. The decomposition has the sign and size of each corner's error but misses by
up to 2.4 C, more than the 1.5 C aimed at. Two figures a device cannot carry what the corners
also move (oxide thickness, junction capacitance and the mobility's temperature terms), and
the predicted frequencies are 3 to 5 % off at ss and ff.

These are schematic figures. The schematic rings read +2.94/-5.34 C at -40/125 C at tt, 0.8 V
against +0.36/-0.36 C on the extracted rings to which the correction was fitted, so the
sensitivities, which are differences, carry less of that offset than the predicted errors do.
No tsweep run of all twelve points was at hand to compare with; the run was not repeated on the
extracted core.

## 2. Drawn core (ms_osc)

ms_osc holds both rings, the buffers that take their outputs to the counters, and the first two
counter stages of each ring: 356 devices in four rows. The layout is drawn by `layout/ms_osc.py`
(gdstk), which reads every device, size, stack and stage count from the schematics in `spice/`,
so a re-sized ring is drawn again by `make layout`. The GDS (`build/layout/ms_osc.gds`) is
built, never committed. The picture in the datasheet (section 9) is made by `make layout-plot`
(`layout/plot_layout.py`, KLayout with the kit's layer colours).

### 2.1 Floorplan

The rows are stacked as listed below, bottom up. Neighbouring rows are mirrored so that they
share a rail, and the pmos of two rows share one NWell. The two ring rows share the VSS rail
between them.

| Row | Contents | Direction of the rings |
|---|---|---|
| 0 | flip-flops of bits QR0 and QR1 | |
| 1 | reference buffer (ROUT), enable NANDs of both rings, then ring stages | out, left to right |
| 2 | ring stages | back, right to left |
| 3 | sensing buffer, flip-flops of bits QS0 and QS1 | |

Along the ring rows the stages of the two rings alternate in proportion to their counts (one
sensing block to three reference blocks), each ring in its own order, so that a gradient across
the core moves both rings alike. Both rings run out along row 1 and back along row 2, so both
loops close at the left edge, the reference loop outermost. The rows turn between two reference
blocks, with more reference blocks after the last sensing block of row 1 than before the first
sensing block of row 2, so that the sensing ring turns inside the reference ring. Each flip-flop
has its clock input at its left and QB at its right, so that QB feeds the next stage's clock over
a few um.

Every ring stage and NAND is drawn with one finger a device up to 5 um of nmos and 2 um of pmos
width, and the stack in series on one active. An enable nmos that needs more fingers than its
stack takes the extra ones at the NAND's left end.

### 2.2 Construction

Every row holds, from its VSS rail up, the nmos band, a channel of Metal2 tracks and the pmos
band under the VDD rail. The actives of a row are placed at the channel side of their bands, so
that every gate and drain reaches the channel over the least poly and Metal1. A terminal that
stays in the channel rises or falls on a Metal1 lane to its net's track. The track count and
order of each channel are chosen for the least estimated wiring, since each extra track lengthens
every gate and lane across the channel, while two tracks side by side at the minimum space add
about 0.2 fF/um to each.

A ring node that would pass a block of the other ring does not use the channel. It runs on
Metal3 along a rail, where only the rail and its ties lie below it, and drops on Metal2 to a via
at its driver's drain and at each load's gate. A load's gates are contacted in a poly row between
the band and that rail, so the drop is about 0.7 um long. The rails are used as follows.

| Rail | Nodes on Metal3 |
|---|---|
| between rows 1 and 2 (VSS) | sensing nodes of row 1, both rings' turns at the right edge and closures at the left edge |
| top of row 2 (VDD) | sensing nodes of row 2, outs to the sensing buffer |
| bottom of row 1 (VDD) | reference nodes of row 1 that pass a sensing block |
| core edges (VSS) | nmos-side nets of the flip-flops, on up to five tracks 0.84 um apart beyond the rail |

Reference nodes of row 2 that pass a sensing block stay in the channel, since both of that row's
rails carry sensing nodes. No sensing node has a channel track. The static nets CLR and ROUT's
path to row 0 use Metal3 risers at the left edge, and Metal3 straps at the left edge join the
rails.

The flip-flop is one row of seven blocks, 16.0 um wide, in which every column holds one gate net
over both actives, so that no clock crosses the other in the channel. Its nets that reach only
the nmos side, or cross the channel on one lane (ckb, ckp, ma, sa, sb, n7, n12), run on the
tracks beyond the core's edge. mb, Q, p6, p11 and CLR stay in the channel.

The latch-up and wide-line rules are met by construction, through the script's constants, as the
next table shows. Signoff's DRC runs the kit's own deck on the GDS.

| Rule | Requirement | By construction |
|---|---|---|
| LU.b, LU.a | every N+ and P+ device area within 20 um of a substrate or NWell tie | ties under every rail at a 10 um pitch (`TIE_PITCH`), so every device lies within about 8 um of a tie (5 um along a rail, at most 5.9 um across) |
| M1.e | 0.22 um beside Metal1 wider than 0.3 um over a run above 1 um | the 0.48 um rails keep 0.33 um or more to any other Metal1 (`M1_WIDE_SPACE`, checked in the script) |
| Mn.e | 0.24 um beside Metal2 to 5 wider than 0.39 um over a run above 1 um | the only wide lines, the 1 um Metal3 straps, keep 0.5 um to any riser (`STRAP_SPACE`, `MN_WIDE_SPACE`); tracks, risers and rail lines are 0.2 um |
| TM2.bR | 5 um beside wide TopMetal2 | no TopMetal2 is drawn |
| Act.c, Cnt.f | active beyond a gate, contact to gate | gate-to-diffusion pitch and active steps set from the gate length |

The script draws every device itself, with the contact and gate geometry of the kit's PCells. All
coordinates are integer nanometres on the 5 nm grid.

### 2.3 Size

The core is 60.6 x 35.6 um (2158.6 um^2 including the flip-flops' outer tracks, signoff's
`ms_osc.area_um2`). The rows are 4.6, 9.8, 9.3 and 4.9 um high, and their channels hold 5, 2, 1
and 5 tracks. A flip-flop takes 16.0 x 4.6 um in its row and 3.5 um of outer tracks.

### 2.4 Extracted core

DRC is the kit's KLayout deck (main and maximal rule sets), and LVS and extraction are Magic and
netgen through signoff, with capacitance only. Their results and those of the two planted faults
of the drawn core are given in the datasheet, section 9. tie_pitch is caught by DRC (LU.a and
LU.b), and ref_ring_even adds a 21st reference stage, drawn again by `make layout`, which latches
the reference ring so that ring_start fails. Every bench that holds ms_osc simulates the
extracted netlist, and the `cells.spice` of each of its runs opens with "ms_osc, extracted by
Magic".

The extracted wiring of each net class (Magic's capacitance to every other net, ground included) is
given in the next table, and its total in the datasheet, section 9. It comes from a run of `signoff
run signoff/marten_osc.toml` on the present layout (verdict SIGNOFF PASS).

| Net class | Wiring (fF) |
|---|---|
| each flip-flop's ckb, ckp | 4.6 to 4.8 |
| each flip-flop's ma, mb, sa, sb | 2.3 to 4.0 |
| flip-flop stack nodes (n7, p6, n12, p11 and others) | 0.0 to 2.2 |
| sensing ring nodes | 3.3 to 3.6 |
| reference ring nodes | 2.1 to 3.7 |
| outs, outr | 3.4, 4.6 |
| cks, ROUT, QS0 | 1.9, 2.7, 4.2 |
| coupling between the two rings' nodes, in all | 2.5 |

A sensing node's wiring is its loads' poly (four gate columns across a channel of about 1.5 um
and the contact row), about 10 um of Metal3 along a rail past three reference stages, and the
vias. The coupling between the rings is mostly where a reference node of row 2 crosses a sensing
stage in the channel (0.1 to 0.2 fF each) and where the two loops' closures meet on the middle
rail (0.16 fF between outs and outr).

The ringstart bench's steady periods at each corner, from the same run, are given below. They
are the mean of periods 7 to 12 of the buffered ring outputs, with ms_osc loaded by its next
stages. Ripple is the largest departure of periods 7 to 12 from that mean, in either ring, and
is at the level of the bench's time-step noise (the largest step is a hundredth of the sensing
period).

| Corner | Sensing period (ns) | Reference period (ns) | Ripple (%) |
|---|---|---|---|
| tt | 14.222 | 75.058 | 0.060 |
| ss_cold | 50.604 | 194.244 | 0.036 |
| sf_cold | 23.681 | 98.746 | 0.054 |
| ff_cold | 7.460 | 41.760 | 0.111 |
| ff_hot | 6.896 | 52.172 | 0.025 |

The drawn rings are 8 to 17 % faster than the schematic with its estimated junction areas (tt
16.679 and 82.859 ns, ss_cold 56.934 and 212.023 ns, ff_cold 8.961 and 46.185 ns, the same deck
run by hand on the schematic ms_osc). Each inner node of a stack is given 0.95 um^2 a side in
`ms_stage_s`, while the drawn stack shares a 0.18 um diffusion between two gates (0.45 um^2 a side
in the extracted netlist).

The clock-to-output of the first counter stages in steady state is given below: from the rising
clock (cks or ROUT) at VDD/2 to the rising QS0 or QR0 at VDD/2, the mean of the last four toggles
in the ringstart deck, and the 90 to 10 % fall of ckb. The extracted and schematic runs are those
of the periods above.

| Corner | CK to QS0, schematic (ns) | CK to QS0, extracted (ns) | ROUT to QR0, extracted (ns) | ckb fall, schematic (ns) | ckb fall, extracted (ns) | Sensing period, extracted (ns) |
|---|---|---|---|---|---|---|
| tt | 1.64 | 3.47 | 3.44 | 0.20 | 0.34 | 14.2 |
| ss_cold | 4.99 | 11.96 | 11.97 | 0.55 | 1.34 | 50.6 |
| ff_cold | 0.82 | 1.66 | 1.64 | 0.13 | 0.19 | 7.5 |

At these corners the clock-to-output is under a quarter of the sensing period, but about twice
the schematic's.

### 2.5 Open points

- The flip-flops' internal nets carry 2.3 to 4.8 fF, against about 1.5 fF aimed at, so their
  clock-to-output is about twice the schematic's. The cell is one row of 16 gate columns, and its
  clocks and latch nodes span 4 to 9 um with ckb and ckp side by side in every clocked column. A
  cell with the transmission gates and keepers as split-gate columns, its internal nets on
  Metal1, about half as wide, is the next step.
- Ring nodes carry 2.1 to 3.7 fF and outs and outr 3.4 and 4.6 fF, against about 1.5 and 2 fF
  aimed at. Most of it is the loads' own poly and the Metal3 past three reference stages.
- The schematic's junction areas of the stacks' inner nodes are about twice the drawn ones.
- ms_osc and the blocks inside it carry no estimated wire loads, so LVS compares the layout with
  the files in `spice/` themselves.
- Antenna rules and density are not run on the core (signoff runs density only on finished
  tiles).

## 3. Sensor-rail logic

Every block on the sensor rail is static CMOS of sg13_lv devices. Leakage at ff_hot sets most
sizes, because the disabled-current limit covers the whole rail. In this kit a longer nmos leaks
more than a minimum-length one (the halo implant), and a 0.2 um wide nmos leaks less than a
0.15 um one (narrow-width effect). Off-state nmos are therefore 2-stacks of 0.2/0.13 um, and pmos
that stand off are long (0.3 to 0.5 um).

### 3.1 Toggle flip-flops (ms_tff, ms_tffl, ms_ovf)

All three are static transmission-gate master-slave flip-flops that act on the rising edge of
CK, with an asynchronous clear. The clock is buffered twice (CK to ckb to ckp), so one small
inverter is the only load on the ring output. The stages are listed below.

| stage | transparent while | path |
|---|---|---|
| master | CK low | Q through TG1 to ma, NOR(ma, CLR) to mb, clocked keeper mb to ma |
| slave | CK high | mb through TG2 to sa, inverter to sb, clocked NOR(sb, CLR) back to sa |
| outputs | | Q = INV(sb) (also the toggle input), QB = INV(sa) |

Every keeper is clocked and off while its latch is transparent, so no write fights a keeper at
any corner, and a disabled keeper always sees its own complement on its output. The clear forces
mb low through the master NOR in either clock level, and sa low through the clocked slave NOR. QB
is one gate after the slave gate, so the ripple path is CK, ckb, ckp, TG2, QB. The next ripple
stage is clocked from QB.

ms_tff is the fast version for bits 0 and 1 of each ring (up to 250 MHz at ff_cold). ms_tffl is
the low-leakage version for the counter stages above bit 1, which run at a quarter of the ring
rate or less. Every nmos that can stand off across the whole rail is a 2-stack, and every pmos is
0.15/0.5 um, which leaks about 4.5 times less than at 0.13 um and still drives half as much at
ss_cold. ms_ovf is ms_tffl with the toggle input tied to VSS and no QB, so the slave takes a 1 on
every rising clock edge. Clocked from QB13, it sets when bit 13 carries out and holds until CLR,
so a count cannot wrap to a small number. After a clear released with CK high, its master holds
mb low, so only a rising edge after a low phase sets it.

The middle nodes of the CLR 2-stacks float while CLR is low, and charge injection takes them
below VSS. Each carries a 0.1 fF wire load, with which ngspice stalled less often in long counter
runs.

### 3.2 Ripple counters (ms_cnt_s, ms_cnt_r)

Both counters are chains of ms_tffl clocked QB to CK from bit 1's QB in ms_osc, so they count the
ring's rising edges up. ms_cnt_s holds bits 2 to 13 and the sticky overflow ms_ovf as bit 14.
ms_cnt_r holds bits 2 to 9, which ms_tcd decodes. CLR clears every bit asynchronously.

### 3.3 Terminal-count detector, EOC latch and RUN gate (ms_tcd)

A static AND tree decodes all-ones of QR0 to QR5, and of QR0 to QR9 when MODE is high. Its nodes
are listed below.

| node | function |
|---|---|
| n1, n2 | NAND3(QR0..QR2), NAND3(QR3..QR5) |
| n3, t3, m3 | NAND4(QR6..QR9), NAND2(MODE, n3), INV(t3) |
| ARM | NOR3(n1, n2, m3) |
| D' | NOR2(ARM, EOC) |

ARM feeds a master-slave flip-flop of ms_tff's topology clocked by ROUT, through D' into the
master. On the rising edge of ROUT the slave takes sa = ARM or EOC, so the latch sets on the 64th
(or 1024th) counted reference edge and, once set, holds until CLR. EOC = INV(INV(sa)). The gate
NOR2(sa, GOB) = GO and not EOC is taken straight from the slave node and passes six ms_stage_s
stages, the sensing ring's own, before it becomes RUN. The stop delay from the ROUT edge to RUN
falling is therefore I1, TG2 (its pmos passes the 1 as ckb falls), the NOR pull-down and six
sensing-stage delays. The stages place the count's error band near its centre (below), and they
track f1 because they are the ring's own. RUN's rise is delayed alike for both rings.

**The stopped ring's last edge.** When RUN falls, the sensing NAND forces its output high. If
that output was already high (the ring's output low), the edge in flight reaches the output and
is counted. If it had just gone low after a counted edge, the shortened pulse dies in the six
stages and no edge follows. `make stopphase` (benches/stopphase.py, outside CI) stops the
sensing ring alone in the extracted ms_osc, through 1 kOhm, at 16 phases of its period after its
sixth counted edge, with the first two counter stages and their shifter loads. The runs of
2026-12-25 (tt, 27 C, 0.8 V, and ss, -40 C, 0.7 V) are given below.

| corner | phases with no further edge | phases with one further edge | counter against the edges | ring after the stop |
|---|---|---|---|---|
| tt | 0.032 to 0.157 | 0.220 to 0.970 | equal at every phase | idle, output high |
| ss, -40 C, 0.7 V | 0.031 to 0.157 | 0.219 to 0.969 | equal at every phase | idle, output high |

The count therefore follows one rule at both corners: the edge in flight is counted when RUN
falls more than theta = 0.16 to 0.22 sensing periods after the last counted edge. With RUN
rising at 0, the first sensing and reference edges t1 and t1r after it, and RUN falling delta
after the 64th reference edge, the sequencer's reading is

    D = floor(64 R + c),   c = (t1r f2 - 1) R + delta f1 - t1 f1 + 1 - theta,

so the error D - 64 R lies in (c - 1, c], a band one code wide whose place is set by c. The
sequencer's subtraction of one edge is part of c: without it the band would sit a code higher.
c at each corner is given below with theta = 0.19. t1 f1, t1r f2 and R come from the
whole-circuit bench's hand runs with the four-stage delay (section 8.2), at tt with six stages
from the six-stage hand run; delta f1 with six stages is run J's agree bench (section 7.5), which
read the four-stage delta f1 within 0.003 of the whole bench at tt. At ss_cold the inputs come
from the agree bench's record of its conversion (history document "Drawn core, model and logic:
record of runs", section 2). That deck saves QS0 and not the sensing ring, so its t1 f1 of 1.44
is QS0's first toggle, which lags the ring's first edge by the first counter stage's
clock-to-output. It is not the t1 of the formula, so the table gives no c at ss_cold.

| corner | t1 f1 | t1r f2 | R | delta f1, four stages | c, four stages | delta f1, six stages | c, six stages | band, six stages |
|---|---|---|---|---|---|---|---|---|
| tt | 1.096 | 1.016 | 5.24 | 0.497 | 0.30 | 0.695 | 0.49 | -0.51 to +0.49 |
| ss_cold | 1.44, QS0's first toggle | 1.05 | 3.86 | 0.492 | not measured | 0.687 | not measured | not measured |
| sf_cold | 1.128 | 1.030 | 4.16 | 0.507 | 0.31 | 0.702 | 0.51 | -0.49 to +0.51 |
| ff_cold | 1.068 | 1.012 | 5.48 | 0.481 | 0.29 | 0.690 | 0.49 | -0.51 to +0.49 |
| ff_hot | 1.032 | 1.001 | 7.43 | 0.469 | 0.25 | 0.670 | 0.45 | -0.55 to +0.45 |

The hand run at tt with six stages reads -0.42 code, inside its band. The six stages (present
design) moved c up by about 0.2 at each corner where it is given, which centres the band at tt,
sf_cold, ff_cold and ff_hot. The six-stage c outside tt pairs run J's delta f1 with first edges
measured with four stages, which the stop delay does not move; no whole-circuit run of six
stages was made there. At ss_cold, c has not been measured with the six-stage delay, and a sweep
of the stop phase over whole conversions is not built.

The same ROUT edge toggles QR0, so ARM falls one ms_tff clock-to-output plus a NAND3 and a NOR3
after the edge. The master input closes within I1 and I2 of the edge, and once sa is set, the EOC
term holds D' low by itself, so the latch's hold need is a few gate delays shorter than ARM's
fall. The block bench benches/blocks/tcd.sp measures both.

The stop path (I1 nmos 0.4 um, TG2 pmos 0.3 um, NOR pull-down 1.0 um, all at 0.13 um) is widened
for speed, and the last stage of the chain drives both rings' NAND enables (about 40 fF).
Everything else is sized for leakage. The tree's pmos are 0.5 um long, because the tree has a
whole reference period to settle and a slow tree only helps hold.

### 3.4 Input buffers (ms_lsd)

GO, CLR and MODE arrive from kit buffers on VHOST (0 or 1.08 to 1.32 V) and pass two VDD-rail
inverters. A high input lies above VDD, which only turns the first pmos off harder, so no static
current flows in either state, and thin-oxide gates stand 1.32 V. CLR is the heaviest load (27
flip-flop clears of about 0.8 fF each and its wire, section 5). Nothing here is timing-critical,
because CLEAR lasts at least four host cycles and waits for EOC to read 0, so edges of 10 to
20 ns at ss_cold are enough and leakage sets the sizes.

## 4. Up-shifters (ms_lsh)

Each of the 16 outputs (COUNT[14:0], EOC) leaves the sensor rail through a non-inverting
up-shifter whose pull-up is a Wilson current mirror on VHOST. Its devices are listed below.

| device | connection | role |
|---|---|---|
| MN0, MP0 | IN to inb, on VDD | the shifter's own complement, the only VDD-rail devices |
| MN1 | gate inb, drain a | sinks the mirror's input current |
| MP2 | diode, VHOST to b | mirror reference |
| MP1 | VHOST to a, gate b | mirror output |
| MP3 | b to x, gate a | Wilson cascode |
| MN2 | gate IN, drain x | pulls x down |
| MP4, MP5 | VHOST to x (gate OUT), VHOST to a (gate x) | weak keepers |
| MN6, MP6 | x to OUT on VHOST | output inverter |

With IN low, MN1 pulls a low, MP3 conducts and the mirror charges x through the diode. When OUT
falls, MP4 takes x to VHOST, and with a at 0, MP3 holds b at VHOST, so MP1 is off and no current
flows. With IN high, MN2 pulls x low against a current limited by the diode and the weak MP4. The
mirror copies it into a, which turns MP3 off, and MP5 takes a to VHOST, so the contention ends by
itself and no static current remains. Without MP4 and MP5, x and a stop a threshold short of the
rail and the output inverter draws tens of nA for microseconds.

The worst contention is x falling at sf_cold (a slow nmos at 0.7 V against fast pmos at 1.32 V).
The worst speed is x rising at ss_cold, where 1.08 V barely covers two slow pmos thresholds in
the diode and MP3 path. The wide diode (2/0.2 um) keeps b high, which about halved x's rise time
at ss_cold at no cost at sf_cold.

## 5. Analog top (ms_core)

ms_core instantiates the three input buffers, ms_osc, both ripple counters, ms_tcd and the 16
up-shifters. RUNS and RUNR of ms_osc are tied to RUN, so both rings start from the same edge.
Outside the drawn ms_osc every net between blocks carries an estimated wire load at 0.1 fF/um of
route. The estimate places the sensing counter as a row of 13 flip-flops (about 210 um), the
reference counter and ms_tcd beside ms_osc, and the 16 up-shifters in a row along the host edge.
The loads are listed below.

| net | route | load |
|---|---|---|
| CLR, to 27 flip-flop clears | about 500 um | 50 fF |
| each count bit and EOC, to its shifter | about 100 um | 10 fF |
| reference bits, to ms_tcd's AND tree | about 60 um | 6 fF |
| RUN, to both ring enables | about 40 um | 4 fF |
| GO, MODE, ROUT and each counter's first flip-flop | about 20 um | 2 fF |

## 6. Sequencer (marten_seq)

### 6.1 Design

marten_seq (`rtl/marten_seq.sv`) runs the analog core from the 1.2 V host domain. It is one state
machine clocked by the host clock (1 to 50 MHz), built from sg13g2_stdcell. It clears the core,
starts the rings, waits for end-of-conversion, lets the count settle, reads it twice and
multiplies it by the trim word. rst_n clears every register at once and is released through two
flip-flops. eoc passes a two-flip-flop synchroniser, and a third flip-flop gives its rising edge.
The count is not synchronised, because it is read only after SETTLE, when no bit can move.

The states are listed below. The timer counts cycles in the present state and restarts at every
change of state.

| state | outputs | leaves for | when |
|---|---|---|---|
| IDLE | clr | CLEAR | a rising edge of req |
| CLEAR | clr, busy | RUN | synchronised eoc is 0 and 4 cycles have passed (20 after reset or ERR) |
| | | ERR | 256 cycles with eoc still high |
| RUN | go, busy | SETTLE | a 0 to 1 of the synchronised eoc |
| | | ERR | 65,536 cycles without it |
| SETTLE | busy | READ | 32 cycles |
| READ | busy | MULTIPLY | two successive reads of cnt agree (compared from the third cycle on) |
| | | ERR | four compares without agreement |
| MULTIPLY | busy | DONE | one cycle |
| DONE | valid | CLEAR | a rising edge of req |
| ERR | clr, err | CLEAR | a rising edge of req |

The outputs are decoded from the next state and registered, so they carry no glitch. mode is
latched into mode_o when a conversion is requested and held until the next request. A request
while busy is ignored. The agreed read is the one multiplied.

A reset or a time-out can stop the rings mid-run, and each ring then completes the cycle in
flight. The first CLEAR after either therefore lasts at least 20 cycles, so that the last edge of
the reference ring reaches its counter while CLR is still high. At 50 MHz this is 400 ns, against
a reference period of up to 210 ns at ss_cold plus a stop delay of up to 35 ns. At 1 MHz a single
cycle would be long enough.

The reading is formed in MULTIPLY from the agreed count C (15 bits, bit 14 the sticky overflow):

    D       = C[13:0] - 1             (0 stays 0)
    READING = round(D * TRIM / 2^14)  in 1024-cycle mode
    READING = round(16 * D * TRIM / 2^14)  in 64-cycle mode

TRIM = 16384 is a gain of 1.0, and rounding is half up. One is taken off so that, with the stop
delay after EOC, the count's error band sits about its centre (section 3.3). The factor 16 puts both modes on one scale. READING
saturates at 65535 when bit 14 is set (ovf is then high) or when the product exceeds 16 bits (ovf
stays low).

The latency from eoc at the pin to valid is 39 host cycles (2 of synchroniser, 1 of edge
detection, 32 of SETTLE, 3 of READ and 1 of MULTIPLY). The latency from the request, as the
datasheet gives it (section 4), is measured by `tb/latency_tb.sv`: marten_seq at 1 MHz in
1024-cycle mode, around a stand-in whose eoc rises 350 host cycles after go. `make seq-smoke` runs
it after the smoke bench (`tb/seq_smoke_tb.sv`).

### 6.2 Full bench

`tb/seq_tb.sv` runs marten_seq around the conversion model (section 7) with the typical table
(`model/table_tt.txt`, 0.8 V). Between them, `core_model` adds what the circuit has: 3 ns from
the host to the sensor rail on go, clr and mode (ms_lsd), 4 ns back on eoc and the count
(ms_lsh), a further 8 ns per counter stage on each count bit, so that a carry reaches the host
bit by bit as in the ripple counter, and a slow fall of eoc after CLR (600 ns for the first
conversion, 45 ns after it). Stuck and missing EOC are forced on the host side of the shifters.
The two faults of the count are made there too: a count that keeps moving (one step every 7 ns
from eoc on) and a late carry (bit 4 wrong until the first read of READ has been taken). Overflow
is made by raising the model's sensing frequency from the bench, so that the model's own counter
passes 2^14 and sets its sticky bit. The model is not edited.

Each reading is checked against the model's own count. With N the model's `expected_count` at its
terminal reference edge, D = N - 1 and the expected reading is computed from D as in section 6.1.
The checks made on every good conversion are the following.

| check | passes when |
|---|---|
| valid, no err | valid high and err low at the end |
| one model conversion | the model's conversion counter rose by exactly one |
| reading from the model's count | READING equals the value from D and TRIM |
| ovf | ovf is high exactly when N is 2^14 or more |
| captured count | the agreed read equals N |
| DONE outputs | busy, go and clr low |
| eoc to valid latency | at most 2 + 32 + 12 host cycles |
| CLEAR length | at least 4 cycles (20 after reset or ERR) |

A conversion that must end in ERR is checked for err without valid, for clr high with go and
busy low, and for the length of its time-out. Monitors on every cycle count unknown outputs, go
and clr high together, go reaching the core while the core's own EOC is high, and mode_o moving
during a conversion. Each of these is one check at the end of the run.

The cases run at both host clocks unless marked. Each case that fails is printed by name as a
miss.

| case | host clock | what it shows |
|---|---|---|
| first conversion after power-up, EOC still high | 50 MHz | CLEAR holds until eoc falls |
| 1024 and 64 cycles, TRIM 1.0, back to back | both | readings, restart from DONE with EOC high |
| 64 against 1024 at one temperature | both | within 16 codes |
| TRIM 0, 65535 and 12000, both modes | both | the trim's extremes |
| -40 and 125 C, both modes, TRIM 17000 | both | the count over the table's range |
| late ripple, 25 ns a stage, both modes | 50 MHz | SETTLE covers the ripple |
| REQ in CLEAR, RUN, SETTLE and READ | both | one go, one busy, one valid, right reading |
| MODE moved in CLEAR and RUN | both (64 cycles only at 1 MHz) | the mode latched at REQ is kept |
| rst_n for two cycles mid-run | both | IDLE outputs at once, next conversion right after 20 cycles of CLEAR |
| rst_n for 2 ns mid-run, request at once, reference period 300 ns, stop delay 35 ns, 16 phases of the reference ring | 50 MHz | every reading right, so the stopped ring's last edge falls within CLEAR |
| count moving through READ | both | ERR 41 cycles after eoc (after four compares), valid low, reading and ovf kept, next conversion right |
| late carry, changed between the first two reads | both (64 cycles only at 50 MHz) | one retry in READ, the settled count read |
| stuck EOC (high) | 50 MHz | ERR after 256 cycles of CLEAR, next conversion right |
| missing EOC (never rises) | 50 MHz | ERR after 65,536 cycles of RUN, next conversion right |
| overflow, R = 17 at 1024 cycles | 50 MHz | ovf high, READING 65535, next conversion right |
| product past 16 bits, R = 40 at 64 cycles, TRIM 65535 | 50 MHz | READING 65535 with ovf low |

The planted fault `seq_no_scale` leaves out the factor 16 of the 64-cycle reading. Every
64-cycle reading with a trim above zero then fails, so the row seq_bench fails under it.

### 6.3 Reset test

`tb/reset_tb.sv` drives eoc high and every bit of cnt unknown ('x) while rst_n is low, first from
time zero and then again in the middle of a conversion. A stand-in core clears the count and
drops eoc once CLR has been high for 300 ns, and raises eoc with a known count 200 cycles after
go. Every output bit is checked for X or Z on every host cycle, in reset and after it, until the
first conversion ends with valid. The figure `reset_x` is the number of unknown output bits
found, and the test also fails (by 1000) if a conversion does not end with the stand-in's
reading.

### 6.4 Bench figures

The command bench `seq` (`benches/seq.py`, `make seq`) compiles and runs both benches in Icarus
and prints the figures below. They come from the model at its typical table, not from
transistors. The figures are from a hand run of `python3 benches/seq.py` on 2026-12-25, on the
present RTL with the long CLEAR of 20 cycles.

| figure | value | limit |
|---|---|---|
| failures | 0 | 0 |
| checks | 501 | at least 100 |
| reset_x | 0 | 0 |

### 6.5 OpenROAD flow

`flow/flow.py` (`make flow`, and the command bench `flow`) runs the stock OpenROAD flow scripts
from synthesis to the filled, routed design on the ihp-sg13g2 platform. It copies `flow/` into its
working folder ($SIGNOFF_DIR, or `build/flow` by hand) and writes nothing into the flow's own
tree. Yosys reads the SystemVerilog with read_slang. The settings that differ from the platform's
defaults are listed below.

| setting | value | reason |
|---|---|---|
| clock | 20 ns (50 MHz), uncertainty 0.2 ns setup, 0.05 ns hold | host clock |
| host ports | input and output delay 4 ns max, 0 min; driver sg13g2_buf_4, 10 fF load | |
| eoc, cnt, rst_n | max delay 20 ns without clock latency, no hold check | asynchronous inputs |
| CORNERS | slow fast | the flow repairs both Liberty corners |
| HOLD_SLACK_MARGIN | 0.1 ns | |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.60 | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | Liberty's fanout limit of 8 |
| tracks, Metal1 to Metal5 | 0.48 µm in x, 0.42 µm in y | the cells' grid |
| global routing adjustment | 0.3 | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells in the fill |

After the flow, one OpenSTA session in OpenROAD reads the final database, the kit's slow (1.08 V,
125 °C) and fast (1.32 V, -40 °C) Liberty as two corners, the flow's SDC and the parasitics that
OpenRCX extracted from the routed design. It propagates the clocks and applies
`set_timing_derate` of 0.95 early and 1.05 late to cell and net delays. `slack_slow_ns` and
`slack_fast_ns` are the worse of setup and hold slack at each corner. `violations` is the sum of
detailed routing's violations (its DRC report) and of the nets that `check_antennas` flags on the
routed wires. Note that the flow's extraction rules hold one corner, so both corners read the
same nominal parasitics.

The flow's figures are given below, from run F (`signoff sim` of the flow bench, 2026-12-25, with
the long CLEAR of 20 cycles). Run I, a clean-clone CI run, read the same figures.

| figure | value | limit |
|---|---|---|
| violations (routing, antenna) | 0 | 0 |
| slack_slow_ns | 0.297 | at least 0 |
| slack_fast_ns (hold) | 0.095 | at least 0 |
| derate_pct | 5 | at least 5 |

The worst setup path runs from trim through the multiplier to reading. The worst hold path is
eoc_s to eoc_d in the synchroniser. The picture `seq_layout.png` is made by `flow/plot.py` from
the flow's own routing view.

![marten_seq routed on ihp-sg13g2](seq_layout.png)

### 6.6 What was not run

The flow's `make lvs` fails as installed and is not used. The flow's timing is OpenSTA's on the
flow's parasitics, not signoff's timing checks of a digital block, which this configuration of
kind models does not make. No gate-level simulation of the routed netlist was run, and the
synchroniser's mean time between failures was not computed.

## 7. Conversion model

### 7.1 The model

`model/marten_model.sv` is a real-number SystemVerilog model of ms_core's conversion, run in
Icarus (`iverilog -g2012`). It has ms_core's digital ports and meaning, and keeps each ring as a
phase that advances at its own frequency. The frequencies and the stop delay come from a table of
ring-bench figures at the operating temperature and supply.

With RUN rising at t0, the sensing ring's counted (rising) edges fall at t0 + k/f1 and the
reference ring's at t0 + k/f2, k = 1, 2, ..., so the first counted edge of each ring comes one own
period after RUN. The EOC latch takes the AND tree's all-ones of QR0..QR5 (and of QR6..QR9 in
1024-cycle mode) on the reference edge that also toggles QR0, so it sets on the Nth counted edge,
N = 64 or 1024:

    t_eoc = t0 + N / f2

RUN = GO and not EOC reaches both ring enables after the stop delay delta. A stopped ring idles
high, and the model lets the sensing ring complete the cycle in flight, adding one edge after the
stop (the transistors add it only when RUN falls more than about 0.19 periods after the last
edge, section 3.3). The model's count on COUNT[14:0] is therefore

    COUNT = floor(N R + delta f1) + 1,    R = f1 / f2

and the sequencer subtracts the one edge of the cycle in flight before it scales the count. Bit
14 is set by the carry out of bit 13 and cleared only by CLR. The EOC latch powers up set, so
that a conversion must begin with CLR, as on silicon.

The model leaves out three effects of the circuit, each below one code in a 64-cycle count: the
first counted edges after RUN, which come about one own period after it (section 3.3), the
buffer delays between each ring and its first counter stage, and the race at the sensing ring's
NAND that can drop the cycle in flight when RUN falls just as the NAND output starts to fall.
COUNT changes at the sensing edge itself, with no ripple delay through the counter.

### 7.2 Ports and variables

The ports are those of ms_core, on the sensor side of the level shifters:

| port | direction | function |
|---|---|---|
| go | in | GO, starts the rings while EOC is low |
| clr | in | CLR, clears both counters and EOC, level-sensitive |
| mode | in | MODE, 1 for 1024 reference cycles, 0 for 64 |
| eoc | out | EOC, set on the Nth reference edge |
| cnt[14:0] | out | COUNT, sensing edges since CLR, bit 14 sticky |

Benches can read the following module variables:

| variable | unit | meaning |
|---|---|---|
| expected_count | codes (real) | floor(N R + delta f1) + 1 of the last conversion, the value that cnt settles to |
| t_eoc | ns | time of the last EOC rising edge |
| f1_hz, f2_hz, ratio, delta_s | Hz, Hz, 1, s | the interpolated operating point |
| conversions | 1 | number of conversions ended by EOC |

The task `set_point(temp_c, vdd_v)` moves the operating point between conversions.

### 7.3 The table

The model reads its table at time 0 from the plusargs `+marten_table=PATH +marten_temp=C
+marten_vdd=V` (defaults: `model/table_tt.txt`, 27 C, 0.8 V, with the project root as the working
folder). Each line holds `temp_c vdd_v f1_hz f2_hz delta_s`, and a line starting with `#` is a
comment. The model interpolates linearly in temperature along each supply, then linearly between
the two supplies that bracket the operating point. A missing table, a line that does not hold
exactly five numbers, a frequency or supply that is not positive, and a point outside the table
each stop the simulation with `$fatal`.

`model/table_tt.txt` is generated by `model/make_table.py` from the typical tsweep on the
extracted ms_osc (tt, 0.8 V, 13 temperatures from -40 to 125 C), the run from which
`model/correction.toml` is fitted. Its stop delay is held at delta f1 = 0.5 of a sensing period at
every temperature, because the whole-circuit bench read 0.49 to 0.51 at four corners with the
four-stage stop delay that the design had when the table was made; with the present six stages
the table's value is low by about 0.14, which the sequencer bench, the table's only user in CI,
does not see (it checks the sequencer's logic, not the count's last code). To make it again:

    python3 model/make_table.py TSWEEP.csv 0.8 0.5 model/table_tt.txt

### 7.4 The agree bench

`benches/agree.py` is a command bench that runs at every corner on the extracted ms_osc. Its
steps are as follows:

1. Each ring runs alone in ms_osc (the ring benches' deck, section 8.1) at the corner's process
   and supply at -40, -25, 27 and 125 C, a set that holds every corner's own temperature.
2. One 64-cycle conversion runs on transistors at the corner: ms_osc with both enables on RUN,
   ms_tcd and ms_cnt_r wired as in ms_core. GO and CLR come from sources through 2 kOhm with
   100 ps edges, MODE through 2 kOhm. QS0, QS1 and EOC each drive an ms_lsh, QS1B drives the
   first ms_tffl of ms_cnt_s, and the nets carry ms_core's wire loads. The transistor count is
   the number of QS0 toggles after RUN rises. The transient ends four sensing periods after EOC
   rises (ngspice's `stop when` and `resume`, EOC watched from 5 ns after GO, since it floats
   near VDD/2 at power-up under CLR), or, where EOC never rises, two reference periods past the
   64th.
3. The rings' frequencies make the model's table in the run folder. Its stop delay is the one
   value taken from the transistor conversion (the 64th ROUT edge to RUN falling), held at the
   same share of a sensing period at the other temperatures, since delta f1 moves the count by
   less than one code.
4. The model counts one 64-cycle conversion at the corner's temperature in Icarus, and one
   1024-cycle conversion at each table temperature.

The transistor conversion bounds its largest step at a hundredth of a sensing period (a
two-hundredth of a QS0 period) and uses the ring benches' method (trap, reltol 1e-4). The bench's
`minutes` in the configuration is 60.

The bench prints these figures:

| figure | row | meaning |
|---|---|---|
| count_err_pct | model_agreement | \|model count - transistor count\| / transistor count x 100, 64 cycles |
| step_c | quant_step | one 1024-cycle code in C, the coarsest between neighbouring table temperatures |
| model_count, transistor_count | | the two 64-cycle counts |
| reference_edges | | ROUT edges from RUN to EOC on transistors (64 when the tree is right) |
| delta_f1 | | stop delay on transistors, in sensing periods |
| spread_max_pct | | worst half-window spread of the ring runs |
| agree_runtime_s | | the bench's own run time |

The transfer is flattest at the cold end, so the table holds -25 C beside -40 C and step_c is
taken over that 15 C interval there. With -40, 27 and 125 C alone the secant over the colder
interval read finer than the step at -40 C itself.

### 7.5 Agreement at each corner

The counts at each corner are given below, from run J (clean-clone CI of commit 9254696,
extracted ms_osc with the other blocks as schematics, six-stage stop delay, table at -40, -25, 27
and 125 C). The rows model_agreement and quant_step take their worst figures from the same runs
(datasheet, section 5).

| corner | model | transistors | delta f1 |
|---|---|---|---|
| tt | 340 | 339 | 0.696 |
| ss_cold | 247 | 247 | 0.687 |
| sf_cold | 268 | 268 | 0.702 |
| ff_cold | 361 | 361 | 0.690 |
| ff_hot | 487 | 486 | 0.670 |

The model counts the edge in flight whenever RUN falls after it has started, while the stopped
ring on transistors counts it only when RUN falls more than about 0.19 sensing periods after
the last edge (section 3.3), and the first edges after RUN come later on transistors (1.1 sensing
and 1.02 reference periods, against one in the model). The model's count is therefore up to one
code above the transistors' at some ratios, as at tt and ff_hot here.

### 7.6 Planted fault

`tests/faults/ref_stage_length.patch` draws one stage of the reference ring with a 5 um nmos
in place of 0.5 um. The reference ring then runs slower, and the row conv_time fails (2978 us
at ss_cold in a hand run of 2026-12-25); the fault entry reruns that row's five short runs. The
model's table, which the agree bench builds from the same rings, moves with it, so no fault is
aimed at model_agreement itself.

## 8. Benches

### 8.1 Ring benches

Every command bench that times a ring (tsweep, mismatch, supply, convtime and the rings alone of
agree) runs benches/ringsim.py, one ngspice transient a ring and temperature on the extracted
ms_osc. One ring runs while the other is held off, and it drives its buffer and its first two
counter stages inside ms_osc, as in ms_core. The frequency is that of the buffered ring output
(cks or ROUT), timed from the ring's own RUN edge. The first counter stage's own delay moves over
its first toggles after a clear, so its output is not a steady measure of the ring's period.

The largest step is a twentieth of a stage delay of the guessed period, so a run costs about 40 N
points a guessed period (N = 7 and 21 stages) whatever the corner, and nearly all of its CPU time
goes into evaluating the kit's PSP devices. The window sets the cost. Its settings are listed
below.

| setting | value |
|---|---|
| lead, t = 0 to RUN (LEAD) | 0.5 period |
| periods skipped after RUN (SETTLE) | 0.5 |
| periods measured (PERIODS) | 2 |
| spare for the first edge (SPARE) | 1 period |
| margin on the guess (MARGIN) | 10 % |
| method | trap, reltol 1e-4 |

The first rising edge after RUN comes 1.01 to 1.15 periods after RUN, and the period that it starts
differs from the later ones by no more than they differ from each other. A settle of half a period
skips only an edge that the power-up left in flight at RUN. A lead of a quarter period is too short,
because the sensing ring at ss_cold then still has an edge in flight at RUN. Two periods are the
fewest that the frequency measurement accepts, because it compares the periods of the window with
each other. This window reads every ring within 0.003 % of a window of four periods after a settle
of two (extracted ms_osc, tt and ss_cold, runs of 2026-12-25), against the 0.02 % that the ring
benches must repeat.

A run whose guess was off is repeated at the full cost of a run, because the step follows the
guess. The sensing guess is 14 ns, a tenth below the period at tt, -40 C, and a guess that finds
too few edges is tripled. The reference ring starts from four sensing periods at its first
temperature where that is longer than 66 ns. At ff, 0.9 V, -40 C the periods lie more than a
tenth below both first guesses, so the first run of each ring is repeated there.

The history of the window's settings is kept in the history document "Ring sizing: record of the
studies", section 5.

### 8.2 Whole-circuit bench

`benches/whole.sp` runs ms_core on transistors with marten_seq cosimulated in Icarus through
XSPICE d_cosim (`build/cosim/marten_seq_cosim.vvp`, made by `make cosim`), and makes two
64-cycle conversions back to back at a 50 MHz host clock. It gives the figure `whole.code_err` of
the rows function_tt and function: the worse of the two |d - 64 f1/f2|, where d is the
sequencer's reading divided by 16 (TRIM = 1.0) and f1, f2 are the mean frequencies of the run's
own rings.

The signals cross between the sequencer and ms_core as in the product, as the next table shows.
Nothing ideal sits in or between ms_core's blocks, and the XSPICE gates act on host signals only.

| signal | path |
|---|---|
| go, clr, mode_o | sequencer output, dac_bridge (0 to VHOST, 100 ps edges), kit `sg13g2_buf_1` on VHOST, GO_H, CLR_H, MODE_H |
| CNT_H0..14, EOC_H | ms_lsh output, one kit `sg13g2_buf_4` input on VHOST as load, adc_bridge at VHOST/2, sequencer |
| host clock | generated inside the cosimulated host (tb/marten_seq_cosim.sv) from one pulse a quarter period wide, through an adc_bridge; it reaches no analog block |
| rst_n, REQ, PRE, BOOT | sources through adc_bridges; req = REQ or valid |

The `sg13g2_buf_4` input (3.3 to 4.0 fF in the kit's typical 1.2 V Liberty) is heavier than the D
pin of the host's `sg13g2_dfrbp_1` on both edges, and it has 4 devices against the flip-flop's
34. The loads hang on the shifters' VHOST outputs and the rings run from VDD, so they cannot move
f1 or f2.

The run starts from a power-up ramp (both rails from 0 V in 2 ns), whose operating point is
trivial. The sequence is given below, with times in host cycles T.

| time | event |
|---|---|
| 0 to 20 ns | BOOT holds CLR high; sequencer and host in reset |
| 20 ns to 5.5 T | PRE forces GO high and CLR low: the rings run and the counters take a count, so the first conversion starts from an unreset counter |
| 2 T | rst_n rises |
| 4.75 T | REQ rises; CLEAR from 5.25 T; from 5.5 T go, clr and mode_o are the sequencer's |
| first valid | req follows valid, so the second conversion starts from DONE with EOC high and the first count held |
| 2 ns after the second valid | the run stops (two d_dff count the valids); err stops it at once |

Each conversion k is judged inside its own RUN window (ms_core's node `run`), and every edge is
timed from RUN, never counted from t = 0. The figures are listed below.

| figure | meaning |
|---|---|
| d1, d2 | reading / 16, sampled 1 ns after valid |
| r1, r2 | f1/f2, each from the ring's buffered counted output (`xcore.xosc.cks`, `xcore.rout`), 4th rising edge to the last before RUN falls |
| code_err | max over k of \|d_k - 64 r_k\| |
| nref1, nref2 | reference edges from RUN rising to EOC rising (64 is right) |
| eoc_w1_ns | EOC width at the first conversion, until the second CLEAR clears it |
| eoc_held | 1 if EOC never fell before the next CLR and RUN rose once per conversion |
| t1s_cyc1, t1r_cyc1 | RUN to each ring's first counted edge, in own periods |
| dfs1, dfs2 | delta f1: 64th reference edge to RUN falling, times f1 |
| f1_mhz, f2_mhz, seq_err, run_time_s | conversion 1's frequencies, the sequencer's err, wall-clock seconds |

A valid that never comes fails the measures `tv1` and `tv2`, on which every figure rests, so the
run is void rather than a small number. A conversion with 8 or fewer sensing or reference edges
inside RUN also fails.

The deck runs with gear, KLU and reltol 1e-3, with trtol 20 for the XSPICE devices (`set
xtrtol`, since ngspice lowers trtol to 1 for the whole circuit when an XSPICE device is present)
and a largest step of 0.2 ns at every corner (`tstep_max`). Its own `.options` line follows the
one that signoff writes (gear, reltol 1e-4) and overrides it. reltol 1e-3 lowers both ring
frequencies by a few per cent, but the count and 64 f1/f2 come from the same waveforms, so
code_err is not moved. The frequencies printed here are therefore not the rings' own, which come
from the ring benches. A larger step bound lets the step control accept steps that carry a ring
output or a clock inverter across a whole edge, and the point after such a step has no solution
('timestep too small'). Larger bounds at the slower corners moved the count (0.3 ns at tt) or
left the first reading unknown (0.4 ns at 0.7 V), so 0.2 ns is kept everywhere. No run at 0.1 ns
was made, so 0.2 ns itself is not checked against a finer bound.

A run takes 67 to 92 minutes of one core at tt, sf_cold, ff_cold and ff_hot with every core busy
(table below), and ss_cold about 160 at 0.2 ns with the present deck. The five corners do not fit
CI's time beside the other rows, so the bench's `minutes` in the configuration is 20, every corner
is cut, and the rows function_tt and function stand in `signoff/pending` with the hand-run figures
below. A run loads the .vvp once at its start, so `make cosim` must follow every RTL change before a
run. signoff links the .vvp into the run folder under a lower-case name (`cosim*`), so a copy of a
run's deck needs that link beside it.

The present deck's figures are given below, from hand runs on 2026-12-25 (the deck that `signoff
sim` writes for the corner, run with ngspice on one thread with other runs beside it, extracted
ms_osc, four-stage stop delay). The ss_cold run used the deck before the host clock moved into
the cosimulated host, and the others the present deck. Each is judged from the deck's own
measures, and their waveforms were not read.

| corner | d1, d2 | 64 r1, 64 r2 | code_err | wall time |
|---|---|---|---|---|
| tt | 335, 335 | 335.24, 335.25 | 0.246 | 81 min |
| ss_cold | 245, 245 | 245.46, 245.46 | 0.459 | 129 min |
| sf_cold | 266, 266 | 266.04, 266.04 | 0.036 | 92 min |
| ff_cold | 351, 351 | 350.86, 350.78 | 0.219 | 67 min |
| ff_hot | 475, 475 | 475.46, 475.67 | 0.668 | 79 min |
| tt, six-stage stop delay | 335, 335 | 335.42, 335.38 | 0.419 | 83 min |

The first five runs had the four-stage stop delay, with which the bench read delta f1 of 0.49
to 0.51 at four corners. The last is the present design at tt (hand run of 2026-12-25, the deck
that `signoff sim` wrote, 3,804 s of processor time beside CI): delta f1 0.695, t1 f1 1.096, t1r
f2 1.016, so c = 0.49 and its error of -0.42 code lies inside the band (-0.51, +0.49]. The rule that decides the stopped ring's last edge, and the error band that it
gives, are in section 3.3.

### 8.3 Recorded runs outside CI

`benches/conv1024.sp` is the whole-circuit bench in 1024-cycle mode with one conversion. It
checks the reading against 1024 f1/f2 from its own rings (conv_ok = 1 for code_err of 1 code or
less, 1024 reference edges, ovf low, err low). `make conv1024` runs it at tt and then
`benches/blocks/cnt_ovf.sp` (ms_cnt_s clocked alone through 4,100 carries, bit 14 sticky), and
fails unless both checks read 1. It has run only on the rings stacked two high (history document
"Recorded runs outside CI", section 1), and on the present rings it needs about 5.5 hours at tt.

`make coupling` runs both rings together in the extracted core against each alone
(`benches/coupling.py`). `make crossings` runs each block's shortest bench once more at seven
corner crossings between the locked corners (`benches/records.toml`, `signoff sim`), with the
benches that hold a shifter at both ends of the host rail. The block benches are the decks in
`benches/blocks/` (tff, cnt, tcd, lsh, lsd, leak) and `benches/ringstart.sp`.
`benches/crossings_table.py` turns the crossings' logs into tables. The results of these runs
are kept in the history documents "Recorded runs outside CI" and "Block benches at the corner
crossings".
