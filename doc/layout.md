# ms_osc: the drawn core

ms_osc holds both rings of marten-sense, the buffers that take their outputs to the counters,
and the first two counter stages of each ring: 244 devices in four rows on IHP SG13G2. The
layout is drawn by `layout/ms_osc.py` (gdstk), which reads every device, size, stack and stage
count from the schematics in `spice/`, so a re-sized ring is drawn again by `make layout`. The
GDS (`build/layout/ms_osc.gds`) is built, never committed.

![ms_osc layout](ms_osc_layout.png)

The picture is made by `make layout-plot` (`layout/plot_layout.py`, KLayout with the kit's
layer colours).

## 1. Floorplan

The rows are stacked as listed below, bottom up. Neighbouring rows are mirrored so that they
share a rail, and the pmos of two rows share one NWell.

| Row | Contents | Direction of the rings |
|---|---|---|
| 0 | sensing buffer (two inverters), flip-flops of bits QS0 and QS1 | |
| 1 | enable NANDs of both rings, then ring stages | out, left to right |
| 2 | ring stages | back, right to left |
| 3 | reference buffer (ROUT), flip-flops of bits QR0 and QR1 | |

Along the ring rows the stages of the two rings alternate in proportion to their counts (one
sensing stage to three reference stages today), each ring in its own order, so that a gradient
across the core moves both rings alike. Each ring runs out along row 1 and back along row 2, so
its loop closes over one row at the left edge, where the buffer taps sit. The counter stages
are placed beside the rings, in the rows above and below them, each next to its own ring's
buffer. Where a sensing stage meets a reference stage the gap between them is widened, so that
the ring rows take the counter rows' width.

The script chooses the number of ring rows from the total width of the rings (an even number,
so that each loop still closes at its start), and splits any nmos wider than 2 um and any pmos
wider than 1 um into fingers. A variant of the schematics with a 5 um sensing nmos, a
three-deep reference stack and 8 + 24 stages, drawn into build/ and checked with
`signoff run --only drc,lvs`, gave six rows and 50.3 x 40.1 um, with no DRC error and an LVS
match of 318 devices. Its rings were not simulated.

## 2. Construction

Every row holds, from its VSS rail up, the nmos band, a channel of Metal2 tracks and the pmos
band under the VDD rail. A block is one stage, NAND, buffer or part of a flip-flop: gate columns
over an nmos and a pmos active strip, each gate shared by both where the nets allow. Every
terminal that leaves its block rises or falls on a Metal1 lane to its net's track; a net whose
nmos pin shares a lane with another net's pmos pin is given the lower track. Metal3 risers join
rows, and Metal3 straps at the left edge join the rails. The tracks of ring nodes keep their
neighbouring tracks empty, and the risers stand 1.26 um apart, because a neighbour at the
minimum space adds about 0.2 fF/um to a node and couples one ring into the other.

The latch-up and wide-line rules are met by construction, through the script's constants, as
the next table shows.

| Rule | Requirement | By construction |
|---|---|---|
| LU.b, LU.a | every N+ and P+ device area within 20 um of a substrate or NWell tie | ties under every rail at a 10 um pitch (`TIE_PITCH`), so every device lies within about 7 um of a tie (5 um along a rail, half a row across) |
| M1.e | 0.22 um beside Metal1 wider than 0.3 um over a run above 1 um | the 0.48 um rails keep 0.33 um or more to any other Metal1 (`M1_WIDE_SPACE`, checked in the script) |
| Mn.e | 0.24 um beside Metal2 to 5 wider than 0.39 um over a run above 1 um | the only wide lines, the 1 um Metal3 straps, keep 0.5 um to any riser (`STRAP_SPACE`, `MN_WIDE_SPACE`); tracks and risers are 0.2 um |
| TM2.bR | 5 um beside wide TopMetal2 | no TopMetal2 is drawn |
| Act.c, Cnt.f | active beyond a gate, contact to gate | gate-to-diffusion pitch and active steps set from the gate length |

The script draws every device itself, with the contact and gate geometry of the kit's PCells. All
coordinates are integer nanometres on the 5 nm grid.

## 3. Size

The core is 46.5 x 25.8 um (1221.6 um^2 over its rails, signoff's `ms_osc.area_um2`). The rows'
channels hold 7, 9, 6 and 7 tracks.

## 4. Results

All figures in this section come from one whole run of `signoff run signoff/marten_osc.toml`
on the layout described here (verdict SIGNOFF PASS), except the schematic periods, as noted.
DRC is the kit's KLayout deck (main and maximal rule sets); LVS and extraction are Magic and
netgen through signoff; the row is simulated on the extracted netlist, with capacitance only.

| Check | Result |
|---|---|
| DRC | no violation |
| LVS | 244 devices and 12 ports match |
| Extraction | 195.5 fF of wiring capacitance |
| Planted fault `tests/faults/tie_pitch.patch` | caught by DRC (40 LU.a and 38 LU.b violations) |

The row ring_start is met at every corner, as the next table shows. Its periods are the
ringstart bench's steady periods (the mean of periods 7 to 12) of the buffered ring outputs,
with ms_osc loaded by its next stages. Ripple is the largest departure of periods 7 to 12 from
that mean, in either ring.

| Corner | ring_start (cycles) | Sensing period (ns) | Reference period (ns) | Ripple (%) |
|---|---|---|---|---|
| tt | 1 | 6.224 | 24.960 | 0.71 |
| ss_cold | 1 | 26.098 | 73.992 | 0.60 |
| sf_cold | 1 | 11.331 | 34.983 | 0.40 |
| ff_cold | 1 | 3.146 | 13.502 | 0.48 |
| ff_hot | 1 | 2.734 | 16.096 | 0.20 |

The limit is 3 cycles. The drawn wiring slows both rings against the schematic with its
estimated wire loads, the sensing ring most and most at low overdrive, as the next table shows.
The schematic periods come from the same deck run by hand in ngspice on the schematic ms_osc,
at the same corners and settings (ripple 0.002 to 0.19 %).

| Corner | Sensing, schematic (ns) | Sensing, extracted (ns) | Change (%) | Reference, schematic (ns) | Reference, extracted (ns) | Change (%) | R, schematic | R, extracted |
|---|---|---|---|---|---|---|---|---|
| tt | 5.618 | 6.224 | +10.8 | 24.023 | 24.960 | +3.9 | 4.276 | 4.010 |
| ss_cold | 22.013 | 26.098 | +18.6 | 68.620 | 73.992 | +7.8 | 3.117 | 2.835 |
| sf_cold | 10.007 | 11.331 | +13.2 | 33.229 | 34.983 | +5.3 | 3.320 | 3.087 |
| ff_cold | 2.932 | 3.146 | +7.3 | 13.119 | 13.502 | +2.9 | 4.474 | 4.292 |
| ff_hot | 2.585 | 2.734 | +5.8 | 15.818 | 16.096 | +1.8 | 6.120 | 5.887 |

The wiring of a sensing node is 2.7 to 3.8 fF (7.7 fF on outs, where the loop closes), against
0.5 fF estimated in the schematic, since each sensing stage drives its next stage past three
reference stages. The ripple is the two rings beating through about 7 fF of coupling between
their nodes.

## 5. Open points

- The LVS schematics are the files in `spice/` less their estimated wire loads (the `XCW`
  lines), written to `build/layout/schematic/` by `make layout`, until those lines are taken
  out of `spice/` itself.
- R is near the whole number 4 at tt on the extracted core, where the rings' coupling could
  pull them together; the coupled run near whole-number R is still to be made.
- Antenna rules and density are not run on the core (signoff runs density only on finished
  tiles).
