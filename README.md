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

**Run J** is `.ci/run` from a fresh clone of commit 9254696 with the specification's folder
beside it, 8 cores, empty HOME, started 21:12 on 2026-12-25. Other runs of the same session
shared the machine for its first 50 minutes (a whole-circuit hand run, a block bench and the last
of the capacitor crossings). It ended `SIGNOFF OPEN` for `signoff/marten.toml`, with every row
met except the three in `signoff/pending` (trim_error, and function_tt and function, whose runs
are cut at 20 minutes), and `SIGNOFF PASS` for `signoff/marten_osc.toml`; its wall time was
5,384 s. ms_osc is its **extracted layout** (Magic, capacitance only) in every bench that holds
it, and the other blocks are schematics with junction areas and estimated wire loads. Commits
after 9254696 change documents, comments in the RTL and in ms_tcd, the stop-phase bench outside
CI (it now fails on a broken rule; run again at tt with the same figures) and the sequencer
bench's short-reset case (35 ns stop delay; `make seq` by hand: 0 failures in 501 checks).
**Run K**, `.ci/run` from a fresh clone of 79b0bd4, 8 cores, empty HOME, nothing else running,
ended the same way: `SIGNOFF OPEN` with the same three rows open, `SIGNOFF PASS` for the drawn
core, 5,080 s of wall time and 522 core-minutes counted. The commits after 79b0bd4 change no
circuit, no deck that a bench writes and no RTL: they move one waveform helper of the agree and
stop-phase benches into marten.waveform, add the sensor-rail note to the datasheet generator's
power_conv and idle_current rows, and change documents; pytest was run on them, not `.ci/run`.

| row | limit | worst figure | where | source | state | run |
|---|---|---|---|---|---|---|
| ratio_slope | >= 0.05 %/C | 0.1256 %/C | ss_cold, 0.8 V (tt 0.7 / 0.8 / 0.9 V: 0.150, 0.147, 0.149) | extracted ms_osc | met at all twelve points | J |
| trim_error | within +-5 C | 11.07 C | ss_cold, 0.9 V (tt 0.7 / 0.8 / 0.9 V: 4.13, 0.36, 3.08 C) | extracted ms_osc | **not met**, pending (three attempts on the product's rings to come) | J |
| mismatch_cold | mean +- 3 sigma within +-2.5 C | +2.32 C (mean +0.46, sigma 0.62) | tt, 30 samples | extracted ms_osc | met | J |
| mismatch_hot | mean +- 3 sigma within +-2.5 C | -2.04 C (mean -0.40, sigma 0.55) | tt, 30 samples | extracted ms_osc | met | J |
| conv_time | <= 400 us | 258.9 us (60 host cycles of latency) | ss_cold | extracted ms_osc + RTL in Icarus | met | J |
| power_conv | <= 40 uW | 29.10 uW, sensor rail (VDD) only; the host rail is not included | tt | schematic with extracted ms_osc | met | J |
| idle_current | <= 1 uA | 0.718 uA, sensor rail (VDD) only; the host rail is not included | ff_hot | schematic with extracted ms_osc | met | J |
| function_tt | within +-1 code | 0.419 code (d1 = d2 = 335 against 64 f1/f2 = 335.42), 83 minutes | tt | schematic with extracted ms_osc | **not measured in CI's time**, pending | hand run, 2026-12-25 |
| function | within +-1 code | tt 0.419 with the six-stage stop delay; with the four-stage delay before it ff_hot 0.668, tt 0.246, ff_cold 0.219, sf_cold 0.036, ss_cold 0.459 | every corner | schematic with extracted ms_osc | **not measured in CI's time**, pending | hand runs, 2026-12-25 |
| ring_start (marten.toml) | <= 3 cycles | 1 cycle | every corner | schematic with extracted ms_osc | met | J |
| ring_start, DRC, LVS, extraction, faults (marten_osc.toml) | | 1 cycle at every corner; no violation; devices match; tie_pitch and ref_ring_even caught | | extracted ms_osc (layout) | met (SIGNOFF PASS) | J |
| model_agreement | <= 1 % | 0.295 % | tt (0.206 % at ff_hot, 0 at the other three) | model against schematic with extracted ms_osc | met | J |
| seq_bench, seq_checks, seq_reset | 0 / >= 100 / 0 | 0 failures, 501 checks, 0 unknown bits | | RTL and model in Icarus | met | J |
| flow_routed, flow_slack_slow, flow_slack_fast, flow_derate | 0 / >= 0 / >= 0 / >= 5 % | 0 violations, 0.297 ns, 0.095 ns (hold), 5.000 % read back from OpenSTA | kit slow and fast Liberty | RTL through OpenROAD | met | J |
| faults (marten.toml) | caught | ref_stage_length on conv_time, seq_no_scale on seq_bench | | as their rows | caught | J |
| supply_sensitivity (stretch) | <= 0.2 C/mV | 0.63 C/mV | tt, 27 C | extracted ms_osc | not met (gates nothing) | J |
| quant_step (stretch) | <= 0.25 C | 0.200 C | ss_cold | model (table from extracted ms_osc) | met | J |

The whole circuit's figures are hand runs (one thread each, every core busy; design description,
section 8.2). They are judged from the deck's own measures, and their waveforms were not read.

Core-minutes (processor time summed over a bench's runs) in run J, as `make cost` printed them:

| bench | runs | core-minutes | longest run |
|---|---|---|---|
| tsweep | 12 | 150.6 | 13.3 |
| agree | 5 | 133.8 | 33.1 |
| mismatch | 30 | 83.5 | 2.9 |
| ringstart (marten.toml, marten_osc.toml) | 5 + 5 | 34.0 + 34.2 | 8.5 |
| flow | 1 | 27.6 | 27.6 |
| faults (ref_stage_length, seq_no_scale, ref_ring_even) | 5 + 1 + 5 | 12.4 + 0.1 + 19.0 | 6.3 |
| idle, power, convtime, supply, seq | 1 + 1 + 5 + 1 + 1 | 9.5 + 8.9 + 7.1 + 2.7 + 0.1 | 9.5 |
| whole | 5 | not counted: cut at 20 minutes each, about 100 | 20 |
| total counted | | 523.6 | |

With the five whole-bench runs the main configuration spent about 624 core-minutes, and run J
took 90 minutes on 8 cores, against the architecture's 60 minutes and 450 core-minutes. The whole
bench run out at its five corners would add about 300 core-minutes, and its ss_cold run alone
would outlast CI's cut-off of 120 minutes.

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
