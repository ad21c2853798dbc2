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
sections 1-3; in this kit the longer device has the lower threshold (design description,
section 1.1, doc/design.md).

```
  host 1.2 V domain                          sensor rail VDD (0.7-0.9 V)
 +---------------------+  GO, CLR, MODE   +--------------------------------------------------+
 | marten_seq (RTL)    |--> ms_lsd x3 --->|  ms_tcd: AND tree arms the EOC latch; the next    |
 | CLEAR until eoc=0   |                  |  reference edge sets it; CLR resets it;          |
 | wait eoc 0->1       |                  |  RUN = GO & !EOC, after a 6-stage stop delay     |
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
netlist. A real-number model of the conversion (model/marten_model.sv) agrees with the
transistors, and the sequencer has a self-checking bench around it, a reset test and a routed
block from the kit's stock OpenROAD flow. The datasheet is doc/datasheet.md, and the design
description doc/design.md. **This is not a signed-off design**: see the results and
`signoff/pending`.

## Set-up and use (a fresh machine of this kind)

    make setup && make run      # the main job: build, then both sign-off configurations
    make setup && make test     # the tests: pytest, then both sign-off configurations (what CI runs)

`.ci/run` runs `make setup` and `make test`, then prints `signoff/pending`, each bench's
core-minutes (`make cost`: the sum of its runs' processor time) and its wall time; it works with
an empty HOME. `make signoff` runs the two configurations side by side, the drawn core's on one
thread at raised priority and the main one on as many threads as the machine has cores
(`MAIN_JOBS`, from `nproc`), where signoff starts the locked rows' runs longest first, and prints
both verdicts with each configuration's processor time.

The project needs **signoff** (on PATH on this machine), the project's
sign-off tool. `signoff run signoff/marten.toml` judges every locked row of the specification
over its corners and mismatch samples; `signoff run signoff/marten_osc.toml` judges the drawn
core (DRC, LVS, extraction, ring_start on ms_osc alone, and two planted faults). The last line
of each is its verdict. **Only `SIGNOFF PASS` is signed off**; `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`. It also needs ngspice 45 (with XSPICE
d_cosim and Icarus' ivlng), Icarus Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD-flow-scripts
(`$FLOW_HOME`) and the IHP SG13G2 kit under
`$PDK_ROOT`, which this machine kind provides; `.ci/setup` checks for them and installs make,
git and the Python packages (numpy, scipy, matplotlib, pytest, gdstk).

Other targets: `make tables` (threshold against length, gm/ID, stage delay, in ngspice),
`make sizing` (the design sweep over twelve process-supply points; ~40 CPU-minutes),
`make rings` (types out the ring netlists), `make layout` and `make layout-plot` (the drawn core
and its picture), `make correction` (fits `model/correction.toml` from a typical tsweep of the
extracted core), `make seq-smoke` (the sequencer's smoke bench in Icarus), `make seq` (its full
bench around the model and the reset test), `make flow` (the sequencer through the stock
OpenROAD flow), `make budget` and `make datasheet-plots` (the error budget, and the datasheet's
tables and curves, from a run folder: `RUN=... RUN_NAME="..."`), and the recorded runs outside
CI: `make crossings`, `make coupling`, `make conv1024` (doc/history/crossings.md,
doc/history/records.md), `make stopphase` (the sensing ring's stop at 16 phases; design
description, section 3.3) and `make sensitivity` (the rings' trimmed error per device shift, on
the schematic; section 1.5).

## Results

Two clean-clone CI runs stand behind this table. **Run I** is `.ci/run` from a fresh clone of
commit 82cdf9f, 8 cores, empty HOME, started 16:37 on 2026-12-25, with the whole bench's
`minutes` at 95: its first 45 minutes held the five whole-bench corners and three agree runs on
the eight threads, and the ring benches started only as those ended, so the run would have
passed CI's cut-off. It was stopped after 95 minutes with part of its rows done, and the
whole bench is now cut at 20 minutes at every corner (commit fdb7f7f); no clean-clone run of
that configuration has ended yet. Rows that run I did not reach keep **run G**'s figures
(clean-clone CI of commit 90c4437, 100 minutes). ms_osc is its **extracted layout** (Magic,
capacitance only) in every bench that holds it; the other blocks are schematics with junction
areas and estimated wire loads. In run I `signoff/marten_osc.toml` ended **SIGNOFF PASS** (64
minutes on one thread); `signoff/marten.toml` did not end.

| row | limit | worst figure | where | source | state | run |
|---|---|---|---|---|---|---|
| ratio_slope | >= 0.05 %/C | 0.126 %/C | ss_cold, 0.8 V (run I at tt 0.7 / 0.8 / 0.9 V: 0.150, 0.147, 0.149) | extracted ms_osc | met at all twelve points | G |
| trim_error | within +-5 C | 11.07 C | ss_cold, 0.9 V (run I at tt 0.7 / 0.8 / 0.9 V: 4.13, 0.36, 3.08 C) | extracted ms_osc | **not met**, pending (three attempts on the product's rings to come) | G |
| mismatch_cold | mean +- 3 sigma within +-2.5 C | +2.26 C (mean +0.48, sigma 0.59) | tt, 30 samples | extracted ms_osc | met | G |
| mismatch_hot | mean +- 3 sigma within +-2.5 C | -2.06 C (mean -0.42, sigma 0.54) | tt, 30 samples | extracted ms_osc | met | G |
| conv_time | <= 400 us | 258.9 us (60 host cycles of latency) | ss_cold | extracted ms_osc + RTL in Icarus | met | G |
| power_conv | <= 40 uW | 28.57 uW | tt | schematic with extracted ms_osc | met | hand run, 2026-12-25 |
| idle_current | <= 1 uA | 0.711 uA | ff_hot | schematic with extracted ms_osc | met | hand run, 2026-12-25 |
| function_tt | within +-1 code | 0.246 code (d1 = d2 = 335 against 64 f1/f2 = 335.24), 81 minutes | tt | schematic with extracted ms_osc | **not measured in CI's time**, pending | hand run, 2026-12-25 |
| function | within +-1 code | 0.668 code (ff_hot); sf_cold 0.036, ff_cold 0.219 | every corner but ss_cold (0.459 with the deck before the host clock moved) | schematic with extracted ms_osc | **not measured in CI's time**, pending | I (ff_cold, ff_hot); hand runs |
| ring_start (marten.toml) | <= 3 cycles | 1 cycle | every corner | schematic with extracted ms_osc | met | G |
| ring_start, DRC, LVS, extraction, faults (marten_osc.toml) | | 1 cycle at every corner; no violation; devices match; tie_pitch and ref_ring_even caught | | extracted ms_osc (layout) | met (SIGNOFF PASS) | I |
| model_agreement | <= 1 % | 0.41 % | ss_cold (0 % at the other four) | model against schematic with extracted ms_osc | met | I |
| seq_bench, seq_checks, seq_reset | 0 / >= 100 / 0 | 0 failures, 501 checks, 0 unknown bits | | RTL and model in Icarus | met | hand run, 2026-12-25 |
| flow_routed, flow_slack_slow, flow_slack_fast, flow_derate | 0 / >= 0 / >= 0 / >= 5 % | 0 violations, 0.297 ns, 0.095 ns (hold), 5 % | kit slow and fast Liberty | RTL through OpenROAD | met | I |
| faults (marten.toml) | caught | ref_stage_length: conv_time 2978 us at ss_cold; seq_no_scale by seq_bench | | as their rows | caught by hand; not reached in run I | hand run (ref_stage_length), G (seq_no_scale) |
| supply_sensitivity (stretch) | <= 0.2 C/mV | 0.63 C/mV | tt, 27 C | extracted ms_osc | not met (gates nothing) | G |
| quant_step (stretch) | <= 0.25 C | 0.200 C | ss_cold | model (table from extracted ms_osc) | met | I |

The whole circuit's figures are hand runs of the present deck (2026-12-25, one thread each,
every core busy): tt 0.246 code in 81 minutes, sf_cold 0.036 in 92, ff_cold 0.219 in 67,
ff_hot 0.668 in 79; ss_cold needs about 160 (design description, section 8.2, doc/design.md).
They are judged from the deck's own measures; their waveforms were not read. Run I's
ff_cold run read the same figure as the hand run, to every digit.

Core-minutes (processor time summed over a bench's runs) in run I, as far as it went, and the
hand runs where it did not reach a bench:

| bench | runs | core-minutes | longest run | source |
|---|---|---|---|---|
| whole | 5 | about 400 to finish (ff_cold 65.6 and ff_hot 79.8 in run I; tt 72, sf_cold 83, ss_cold about 140 by hand); 100 at most with the cut at 20 minutes | 79.8 (run I) | I, hand runs |
| agree | 5 | 159.1 | 40.2 (ff_hot) | I |
| tsweep | 12 | about 180 (three points: 15.3, 14.7, 16.1) | 16.1 | I |
| mismatch | 30 | about 96 (3.2 a sample) | 3.2 | hand run at tt |
| flow | 1 | 33.9 | 33.9 | I |
| ringstart | 5 | about 31 (6.2 at tt) | 6.2 | hand run |
| power, idle | 1 + 1 | 12.2 + 13.1 | 13.1 | hand runs |
| convtime, supply, seq | 5 + 1 + 1 | about 10 | 5.5 (ref_stage_length fault, ss_cold) | hand runs |
| marten_osc.toml (DRC, LVS, extraction, ring_start, two faults) | | 63.9 (ring_start 40.4, its fault 22.4) | 9.9 | I |

With the whole bench cut at 20 minutes the main configuration comes to about 640 core-minutes,
about 90 minutes of CI on 8 cores with the drawn core's stream beside it and the planted faults
after the rows, against the architecture's 60 minutes and 450 core-minutes; with the whole bench
run out it would be about 940, past CI's cut-off of 120 minutes. These are estimates from run I
and the hand runs, not a finished CI run.

Recorded runs outside CI are in doc/history/records.md (1024-cycle conversion, counter overflow,
ring coupling) and doc/history/crossings.md (block benches at the corner crossings).

## Files

`spice/` one block a file (hand-written; the two ring netlists are typed out by
`spice/gen_rings.py`) · `benches/` decks and command benches (`benches/blocks/` block decks) ·
`marten/` measurement code (frequency, ratio, slope, trim, correction, trimmed error), the error
budget, the datasheet's tables and curves, with `tests/` · `sizing/` tables and the design sweep ·
`rtl/` the sequencer · `tb/` its benches (smoke, full bench around the model, reset test,
latency) and the d_cosim wrapper · `model/` the conversion's real-number model, its typical table
(generated by `model/make_table.py`) and `correction.toml` (generated by `make correction`) ·
`flow/` the sequencer's OpenROAD flow script · `signoff/` the configurations, the locked limits'
copies and the pending list · `doc/` the datasheet (`doc/datasheet.md`), the design description
(`doc/design.md`) and the review table (`doc/design_review.rst`) · `doc/history/` the past
documents: design notes (`design-notes.md`), the attempts at trim_error and function
(`attempts/trim_error.md`, `attempts/function.md`), the run records of the sizing studies, the
whole-circuit bench and the core, model and logic (`sizing-record.md`,
`whole-bench-record.md`, `core-model-logic-record.md`), the sizing sweep (`sizing-sweep.md`,
generated), recorded runs (`records.md`) and the corner crossings (`crossings.md`) · `layout/`
the drawn core's gdstk script and its picture · `tests/faults/` the planted faults.
