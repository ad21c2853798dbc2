# ms_osc: the drawn core

ms_osc holds both rings of marten-sense, the buffers that take their outputs to the counters,
and the first two counter stages of each ring: 356 devices in four rows on IHP SG13G2. The
layout is drawn by `layout/ms_osc.py` (gdstk), which reads every device, size, stack and stage
count from the schematics in `spice/`, so a re-sized ring is drawn again by `make layout`. The
GDS (`build/layout/ms_osc.gds`) is built, never committed.

![ms_osc layout](ms_osc_layout.png)

The picture is made by `make layout-plot` (`layout/plot_layout.py`, KLayout with the kit's
layer colours).

## 1. Floorplan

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
sensing block to three reference blocks today), each ring in its own order, so that a
gradient across the core moves both rings alike. Both rings run out along row 1 and back along
row 2, so both loops close at the left edge, the reference loop outermost. The rows turn
between two reference blocks, with more reference blocks after the last sensing block of
row 1 than before the first sensing block of row 2, so that the sensing ring turns inside the
reference ring. Each flip-flop has its clock input at its left and QB at its right, so that
QB feeds the next stage's clock over a few um.

Every ring stage and NAND is drawn with one finger a device up to 5 um of nmos and 2 um of
pmos width, and the stack in series on one active. An enable nmos that needs more fingers than
its stack takes the extra ones at the NAND's left end.

## 2. Construction

Every row holds, from its VSS rail up, the nmos band, a channel of Metal2 tracks and the pmos
band under the VDD rail. The actives of a row sit at the channel side of their bands, so that
every gate and drain reaches the channel over the least poly and Metal1. A terminal that stays
in the channel rises or falls on a Metal1 lane to its net's track. The track count and order of
each channel are chosen for the least estimated wiring, since each extra track lengthens every
gate and lane across the channel, while two tracks side by side at the minimum space add about
0.2 fF/um to each.

A ring node that would pass a block of the other ring does not use the channel. It runs on
Metal3 along a rail, where only the rail and its ties lie below it, and drops on Metal2 to a
via at its driver's drain and at each load's gate. A load's gates are contacted in a poly row
between the band and that rail, so the drop is about 0.7 um long. The rails are used as
follows.

| Rail | Nodes on Metal3 |
|---|---|
| between rows 1 and 2 (VSS) | sensing nodes of row 1, both rings' turns at the right edge and closures at the left edge |
| top of row 2 (VDD) | sensing nodes of row 2, outs to the sensing buffer |
| bottom of row 1 (VDD) | reference nodes of row 1 that pass a sensing block |
| core edges (VSS) | nmos-side nets of the flip-flops, on up to five tracks 0.84 um apart beyond the rail |

Reference nodes of row 2 that pass a sensing block stay in the channel, since both of that
row's rails carry sensing nodes. No sensing node has a channel track. The static nets CLR and
ROUT's path to row 0 use Metal3 risers at the left edge, and Metal3 straps at the left edge
join the rails.

The flip-flop is one row of seven blocks, 16.0 um wide, in which every column holds one gate
net over both actives, so that no clock crosses the other in the channel. Its nets that reach
only the nmos side, or cross the channel on one lane (ckb, ckp, ma, sa, sb, n7, n12), run on
the tracks beyond the core's edge; mb, Q, p6, p11 and CLR stay in the channel.

The latch-up and wide-line rules are met by construction, through the script's constants, as
the next table shows.

| Rule | Requirement | By construction |
|---|---|---|
| LU.b, LU.a | every N+ and P+ device area within 20 um of a substrate or NWell tie | ties under every rail at a 10 um pitch (`TIE_PITCH`), so every device lies within about 8 um of a tie (5 um along a rail, at most 5.9 um across) |
| M1.e | 0.22 um beside Metal1 wider than 0.3 um over a run above 1 um | the 0.48 um rails keep 0.33 um or more to any other Metal1 (`M1_WIDE_SPACE`, checked in the script) |
| Mn.e | 0.24 um beside Metal2 to 5 wider than 0.39 um over a run above 1 um | the only wide lines, the 1 um Metal3 straps, keep 0.5 um to any riser (`STRAP_SPACE`, `MN_WIDE_SPACE`); tracks, risers and rail lines are 0.2 um |
| TM2.bR | 5 um beside wide TopMetal2 | no TopMetal2 is drawn |
| Act.c, Cnt.f | active beyond a gate, contact to gate | gate-to-diffusion pitch and active steps set from the gate length |

The script draws every device itself, with the contact and gate geometry of the kit's PCells. All
coordinates are integer nanometres on the 5 nm grid.

## 3. Size

The core is 60.6 x 35.6 um (2158.6 um^2 including the flip-flops' outer tracks, signoff's
`ms_osc.area_um2`). The rows are 4.6, 9.8, 9.3 and 4.9 um high, and their channels hold 5, 2,
1 and 5 tracks. A flip-flop takes 16.0 x 4.6 um in its row and 3.5 um of outer tracks.

## 4. Results

All figures in this section come from one whole run of `signoff run signoff/marten_osc.toml`
on the layout described here (verdict SIGNOFF PASS), except those marked as schematic runs or
as runs of earlier layouts. DRC is the kit's KLayout deck (main and maximal rule sets); LVS and
extraction are Magic and netgen through signoff; the row is simulated on the extracted netlist,
with capacitance only.

| Check | Result |
|---|---|
| DRC | no violation |
| LVS | 356 devices and 12 ports match |
| Extraction | 188.2 fF of wiring capacitance |
| Planted fault `tests/faults/tie_pitch.patch` | caught by DRC (43 LU.a and 39 LU.b violations) |
| Planted fault `tests/faults/ref_ring_even.patch` | a 21st reference stage, drawn again by `make layout`: the reference ring latches and ring_start reads 99 cycles (tt, `signoff sim` of the patched copy) |

Every bench that holds ms_osc simulates this extracted netlist: the `cells.spice` of each run of
tsweep, mismatch, whole and ringstart under `signoff run signoff/marten.toml` opens with
"ms_osc, extracted by Magic" (run C of the README).

### 4.1 Wiring

The next table gives the extracted wiring of each net class (Magic's capacitance to every
other net, ground included). The first column is the core as first drawn, with the ring sizes
of that time (stacks of two, 2.0 um sensing nmos); the second is the same script run on the
present `spice/` (stacks of four, 5.0 um sensing nmos), drawn into `build/` and extracted
by `signoff run --only drc,lvs,pex` (both clean); the third is this layout.

| Net class | First layout, earlier sizes (fF) | First layout, present sizes (fF) | This layout (fF) |
|---|---|---|---|
| each flip-flop's ckb, ckp | 6.7 to 7.2 | 6.7 to 7.2 | 4.6 to 4.8 |
| each flip-flop's ma, mb, sa, sb | 4.1 to 5.9 | 4.1 to 5.9 | 2.3 to 4.0 |
| flip-flop stack nodes (n7, p6, n12, p11 and others) | 0.0 to 1.9 | 0.0 to 1.9 | 0.0 to 2.2 |
| sensing ring nodes | 2.7 to 3.7 | 15.3 to 23.3 | 3.3 to 3.6 |
| reference ring nodes | 1.9 to 3.4 | 8.3 to 15.8 | 2.1 to 3.7 |
| outs, outr | 7.7, 5.6 | 38.7, 25.1 | 3.4, 4.6 |
| cks, ROUT, QS0 | 1.8, 1.8, 5.5 | 1.8, 1.8, 5.5 | 1.9, 2.7, 4.2 |
| coupling between the two rings' nodes, in all | 6.6 | 30.9 | 2.5 |
| all wiring | 196 | 775 | 188 |

A sensing node's wiring is its loads' poly (four gate columns across a channel of about 1.5 um
and the contact row), about 10 um of Metal3 along a rail past three reference stages, and the
vias. The coupling between the rings is now mostly where a reference node of row 2 crosses a
sensing stage in the channel (0.1 to 0.2 fF each) and where the two loops' closures meet on the
middle rail (0.16 fF between outs and outr).

### 4.2 Ring periods

The row ring_start is met at every corner, as the next table shows. Its periods are the
ringstart bench's steady periods (the mean of periods 7 to 12) of the buffered ring outputs,
with ms_osc loaded by its next stages. Ripple is the largest departure of periods 7 to 12 from
that mean, in either ring.

| Corner | ring_start (cycles) | Sensing period (ns) | Reference period (ns) | Ripple (%) |
|---|---|---|---|---|
| tt | 1 | 14.222 | 75.058 | 0.060 |
| ss_cold | 1 | 50.604 | 194.244 | 0.036 |
| sf_cold | 1 | 23.681 | 98.746 | 0.054 |
| ff_cold | 1 | 7.460 | 41.760 | 0.111 |
| ff_hot | 1 | 6.896 | 52.172 | 0.025 |

The limit is 3 cycles. The ripple is now at the level of the bench's time-step noise (the
schematic gives 0.108 % at ff_cold with the same 100 ps step bound), against 0.2 to 0.7 % on the
first layout with the earlier sizes. The next table compares the extracted periods with the
schematic's, which come from the same deck run by hand in ngspice on the schematic ms_osc with
its estimated wire loads, at the same corners and settings. The schematic was not run at
sf_cold and ff_hot.

| Corner | Sensing, schematic (ns) | Sensing, extracted (ns) | Change (%) | Reference, schematic (ns) | Reference, extracted (ns) | Change (%) | R, schematic | R, extracted |
|---|---|---|---|---|---|---|---|---|
| tt | 16.679 | 14.222 | -14.7 | 82.859 | 75.058 | -9.4 | 4.968 | 5.278 |
| ss_cold | 56.934 | 50.604 | -11.1 | 212.023 | 194.244 | -8.4 | 3.724 | 3.839 |
| ff_cold | 8.961 | 7.460 | -16.8 | 46.185 | 41.760 | -9.6 | 5.154 | 5.598 |

The drawn rings are faster than the schematic, because the schematic's junction areas are
larger than the drawn ones: each inner node of a stack is given 0.95 um^2 a side in
`ms_stage_s`, while the drawn stack shares a 0.18 um diffusion between two gates (0.45 um^2 a
side in the extracted netlist), which outweighs the wiring above the estimates. The first
layout, run by hand on the present sizes in the same deck, gave 22.62 and 88.96 ns at tt; at
ss_cold it gave 98.10 and 251.44 ns, and its sensing period settled only after 9 periods
(ripple 1.07 %), which misses ring_start.

### 4.3 First counter stage

The next table gives the clock-to-output of the first counter stages in steady state: from the
rising clock (cks or ROUT) at VDD/2 to the rising QS0 or QR0 at VDD/2, the mean of the last
four toggles in the ringstart deck, and the 90 to 10 % fall of ckb. Schematic and extracted
runs are the ones of section 4.2.

| Corner | CK to QS0, schematic (ns) | CK to QS0, extracted (ns) | ROUT to QR0, extracted (ns) | ckb fall, schematic (ns) | ckb fall, extracted (ns) | Sensing period, extracted (ns) |
|---|---|---|---|---|---|---|
| tt | 1.64 | 3.47 | 3.44 | 0.20 | 0.34 | 14.2 |
| ss_cold | 4.99 | 11.96 | 11.97 | 0.55 | 1.34 | 50.6 |
| ff_cold | 0.82 | 1.66 | 1.64 | 0.13 | 0.19 | 7.5 |

The first layout on the present sizes gave 4.17 ns at tt and 14.17 ns at ss_cold. At these
three corners the flip-flop's clock-to-output is under a quarter of the sensing period, but
about twice the schematic's.

## 5. Open points

- The flip-flops' internal nets carry 2.3 to 4.8 fF, against about 1.5 fF aimed at, so their
  clock-to-output is about twice the schematic's. The cell is one row of 16 gate columns, and
  its clocks and latch nodes span 4 to 9 um with ckb and ckp side by side in every clocked
  column. A cell with the transmission gates and keepers as split-gate columns, its internal
  nets on Metal1, about half as wide, is the next step.
- Ring nodes carry 2.1 to 3.7 fF and outs and outr 3.4 and 4.6 fF, against about 1.5 and 2 fF
  aimed at. Most of it is the loads' own poly and the Metal3 past three reference stages.
- The schematic's junction areas of the stacks' inner nodes are about twice the drawn ones, so
  the schematic rings are 8 to 17 % slower than the drawn ones.
- The estimated wire loads are gone from ms_osc and the blocks inside it, so LVS compares the
  layout with the files in `spice/` themselves.
- Antenna rules and density are not run on the core (signoff runs density only on finished
  tiles).
