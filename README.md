# marten-sense

A temperature-to-digital converter for the always-on domain of a near-threshold IoT
sensor-node processor, at transistor level on IHP SG13G2 (sg13_lv devices). Two ring
oscillators are counted against each other, with no reference clock: a sensing ring at minimum
channel length, whose threshold is the kit's highest and whose frequency rises with temperature,
and a reference ring with a longer nmos, whose lower threshold leaves it mobility-limited and
slowing with temperature. Their ratio R = f1/f2 rises monotonically from -40 to 125 C. The
sensor rail is 0.7-0.9 V; a 1.2 V host reads the count through level shifters, and a host-clocked
sequencer synchronises end-of-conversion, captures the count and applies a one-point gain trim.
The technique, channel-length threshold engineering, follows the preprint "A 850 um^2 low-power
Smart Temperature Sensor for IoT Applications" (Johny and Jayagowri, Research Square, 2026),
sections 1-3; in this kit the longer device has the lower threshold (doc/sizing.md).

```
  host 1.2 V domain                          sensor rail VDD (0.7-0.9 V)
 +---------------------+  GO, CLR, MODE   +--------------------------------------------------+
 | marten_seq (RTL)    |--> ms_lsd x3 --->|  ms_tcd: AND tree arms the EOC latch; the next    |
 | CLEAR until eoc=0   |                  |  reference edge sets it; CLR resets it;          |
 | wait eoc 0->1       |                  |  RUN = GO & !EOC, after a 4-stage stop delay     |
 | settle, read twice  |<-- ms_lsh x16 ---|  +----------- ms_osc -------------------------+ |
 | (D-1)*TRIM/2^14     |  COUNT[14:0],EOC |  | ms_ring_s: NAND + 6 stages, L 0.13, k 4     | |
 +---------------------+                  |  |   -> ms_tff, ms_tff   (sense bits 0,1)      | |
   CLK RST_N REQ MODE TRIM[15:0]          |  | ms_ring_r: NAND + 20 stages, Ln 0.5, k 4    | |
   BUSY VALID ERR OVF READING[15:0]       |  |   -> ms_tff, ms_tff   (ref bits 0,1)        | |
                                          |  +---------------------------------------------+ |
                                          |  ms_cnt_s: bits 2..14 (14: sticky overflow)      |
                                          |  ms_cnt_r: bits 2..9  -> ms_tcd (MODE: 64/1024)  |
                                          +--------------------------------------------------+
```

Status: the whole circuit on transistors, with the core ms_osc drawn (layout/ms_osc.py, gdstk),
clean in DRC and LVS and extracted; every bench that holds ms_osc simulates its extracted
netlist. **This is not a signed-off design**: see the results and `signoff/pending`.

## Set-up and use (a fresh machine of this kind)

    make setup && make run      # the main job: build, then both sign-off configurations
    make setup && make test     # the tests: pytest, then both sign-off configurations (what CI runs)

`.ci/run` runs `make setup`, `make test` and prints `signoff/pending` and its wall time; it works
with an empty HOME. The project needs **signoff** (on PATH on this machine), the project's
sign-off tool. `signoff run signoff/marten.toml` judges every locked row of the specification
over its corners and mismatch samples; `signoff run signoff/marten_osc.toml` judges the drawn
core (DRC, LVS, extraction, ring_start on ms_osc alone, and two planted faults). The last line
of each is its verdict. **Only `SIGNOFF PASS` is signed off**; `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`. It also needs ngspice 45 (with XSPICE
d_cosim and Icarus' ivlng), Icarus Verilog, Magic, Netgen, KLayout and the IHP SG13G2 kit under
`$PDK_ROOT`, which this machine kind provides; `.ci/setup` checks for them and installs make,
git and the Python packages (numpy, scipy, matplotlib, pytest, gdstk).

Other targets: `make tables` (threshold against length, gm/ID, stage delay, in ngspice),
`make sizing` (the design sweep over twelve process-supply points; ~40 CPU-minutes),
`make rings` (types out the ring netlists), `make layout` and `make layout-plot` (the drawn core
and its picture), `make correction` (fits `model/correction.toml` from a typical tsweep of the
extracted core), `make seq-smoke` (the sequencer's smoke bench in Icarus), and the recorded runs
outside CI: `make crossings`, `make coupling`, `make conv1024` (doc/crossings.md, doc/records.md).

## Results

All figures come from the **schematic** (ngspice, the kit's corner and mismatch models, junction
areas and estimated wire loads); no block is drawn or extracted yet. Runs: **A** = `.ci/run` from a
fresh clone of commit "Ring benches: six measured periods" (8 cores, shared with other jobs),
`signoff run signoff/marten.toml` whole, started 00:37 on 2026-12-24; **B** = `signoff sim` of single
benches on the same schematics, 2026-12-23/24 (the bench named; power and idle as committed;
ringstart, supply and tsweep at ss_cold before or after the changes noted). The verdict of
run A was SIGNOFF FAIL: two tsweep points (ss_cold at 0.8 and 0.9 V) stopped at ngspice's
operating point, and the whole bench timed out at every corner as planned; the operating-point
fault was mended afterwards (each ring transient now starts from zero; run B re-ran ss_cold).
The next CI run is the first whole run of this commit.

| row | limit | worst figure | where | state | run |
|---|---|---|---|---|---|
| ratio_slope | >= 0.05 %/C | 0.099 %/C | ss_cold, 0.7 V (run B from a zero start: ss_cold 0.8 V 0.134, 0.9 V 0.132) | met at all twelve points (ten in A, two in B) | A, B |
| trim_error | within +-5 C | 12.28 C | ss_cold, 0.7 V (also ss_cold 0.9 V 11.43 and 0.8 V 9.42 in B; ff_hot 0.7 V 9.78, sf_cold 0.7 V 9.25, ff_hot 0.8 V 6.62, ff_hot 0.9 V 6.16; tt 0.8 V 1.64) | **not met**: out of reach (doc/attempts/trim_error.md) | A, B |
| mismatch_cold | mean +- 3 sigma within +-2.5 C | +5.84 C (mean +2.45, sigma 1.13) | tt, 30 samples | **not met** | A |
| mismatch_hot | mean +- 3 sigma within +-2.5 C | -3.05 C (mean -0.37, sigma 0.89) | tt, 30 samples | **not met** | A |
| conv_time | <= 400 us | 123.2 us (f2 = 14.39 MHz, 52 host cycles at 1 MHz) | ss_cold | met | A |
| power_conv | <= 40 uW | 24.2 uW | tt | met | A (and B) |
| idle_current | <= 1 uA | 0.457 uA | ff_hot | met | A |
| function_tt | within +-1 code | not measured in CI (the run needs over an hour); a run of benches/whole.sp by hand at tt took 103 min and gave 0.27 code (D = 272 in both conversions, 64 R = 272.26, 64 reference edges, delta f1 = 0.22; doc/bench-whole.md) | tt | **pending** (R11) | A (time-out at 15 min); hand run |
| function | within +-1 code | not measured | every corner | **pending** (R11) | A (time-outs) |
| ring_start | <= 3 cycles | 1 cycle at every corner (A, from an operating point); 1 cycle at tt from a zero start (B) | every corner | met | A, B |
| model_agreement | <= 1 % | no model yet | | pending | |
| seq_bench, seq_checks, seq_reset | 0 / >= 100 / 0 | no full bench yet (smoke bench: 76 passed, 0 failed) | | pending | `make seq-smoke` |
| flow_routed, flow_slack_*, flow_derate | | no flow yet | | pending | |
| supply_sensitivity (stretch) | <= 0.2 C/mV | 0.56 C/mV | tt, 27 C | not met (gates nothing) | A |
| quant_step (stretch) | <= 0.25 C | no model yet (design figure about 0.24 C a code) | | | |

Other figures (run A, tsweep): R = f1/f2 from 3.12 (ss_cold, 0.7 V, -40 C) to 6.15 (ff_hot, 0.9 V,
125 C); f2 at least 14.4 MHz (ss_cold). tt, 0.8 V, 27 C: f1 = 176.7 MHz, f2 = 41.6 MHz.
Run times (run B, on a machine shared with other jobs): tsweep 6-11 minutes a point, mismatch
about 2 minutes a sample, power 14 minutes, idle 10, ringstart 3, convtime 0.5-1.3, supply 5; the whole bench advances
about 40 ns of circuit time a minute and is stopped at its 15-minute budget. Run A's CI wall time
was 2,870 s (48 minutes) on a machine shared with other jobs; the budget of 240 CPU-minutes (R11) is exceeded, mostly by the five whole-bench runs that stop at their 15-minute budget and by tsweep (12 points) and mismatch (30 samples).

The typical correction (`model/correction.toml`, c0..c2 and D27 = 4350) was fitted by
`python -m marten.correction` from a tsweep at tt, 0.8 V of the same rings, run before the ring
benches were cut to six measured periods; its fit residual is 1.49 C (the ratio's curvature past
second order).

## Files

`spice/` one block a file (hand-written; the two ring netlists are typed out by
`spice/gen_rings.py`) · `benches/` decks and command benches (`benches/blocks/` block decks) ·
`marten/` measurement code (frequency, ratio, slope, trim, correction, trimmed error) with
`tests/` · `sizing/` tables and the design sweep · `rtl/` the sequencer · `tb/` its smoke bench,
the d_cosim wrapper and the latency bench · `model/correction.toml` (generated by
`make correction`) · `signoff/` the configuration, the locked limits' copy and the pending list ·
`doc/` sizing, design notes, review table, block notes, attempts · `doc/design_review.rst`
(cases of the second review).
