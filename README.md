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
netlist. A real-number model of the conversion (model/marten_model.sv) agrees with the
transistors, and the sequencer has a self-checking bench around it, a reset test and a routed
block from the kit's stock OpenROAD flow. The datasheet is doc/datasheet.md. **This is not a
signed-off design**: see the results and `signoff/pending`.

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
CI: `make crossings`, `make coupling`, `make conv1024` (doc/crossings.md, doc/records.md).

## Results

Figures come from **run G**: `.ci/run` from a fresh clone of commit 90c4437 ("CI: every main run
starts at once ..."), 8 cores, empty HOME, started 04:09 on 2026-12-25, wall time 5,978 s
(100 minutes). ms_osc is its **extracted layout** (Magic, capacitance only) in every bench that
holds it; the other blocks are schematics with junction areas and estimated wire loads. Run G's
verdicts: `signoff/marten.toml` **SIGNOFF OPEN** (everything that failed is in `signoff/pending`),
`signoff/marten_osc.toml` **SIGNOFF PASS**. The commits after it change the overflow record's
deck (not run in CI), `signoff/pending` (keys and reasons) and documents.

| row | limit | worst figure | where | source | state | run |
|---|---|---|---|---|---|---|
| ratio_slope | >= 0.05 %/C | 0.126 %/C | ss_cold, 0.8 V (greatest 0.170 at sf_cold, 0.7 V) | extracted ms_osc | met at all twelve points | G |
| trim_error | within +-5 C | 11.07 C | ss_cold, 0.9 V (tt 0.7 / 0.8 / 0.9 V: 4.13, 0.45, 3.08 C) | extracted ms_osc | **not met**, pending, out of reach (doc/attempts/trim_error.md) | G |
| mismatch_cold | mean +- 3 sigma within +-2.5 C | +2.26 C (mean +0.48, sigma 0.59) | tt, 30 samples | extracted ms_osc | met | G |
| mismatch_hot | mean +- 3 sigma within +-2.5 C | -2.06 C (mean -0.42, sigma 0.54) | tt, 30 samples | extracted ms_osc | met | G |
| conv_time | <= 400 us | 258.9 us (60 host cycles of latency) | ss_cold | extracted ms_osc + RTL in Icarus | met | G |
| power_conv | <= 40 uW | 28.6 uW | tt | schematic with extracted ms_osc | met | G |
| idle_current | <= 1 uA | 0.711 uA | ff_hot | schematic with extracted ms_osc | met | G |
| function_tt | within +-1 code | 0.652 code (d1 = d2 = 335 against 64 f1/f2 = 335.65), 58 minutes | tt | schematic with extracted ms_osc | met | G |
| function | within +-1 code | tt 0.652 code; the other four corners cut at 75 minutes (hand runs of the present design: ss_cold 0.459, sf_cold 0.112, ff_cold 0.682, ff_hot 0.158 code) | every corner | schematic with extracted ms_osc | **not met in CI's time**, pending (doc/attempts/function.md) | G (tt); hand runs (other corners; ss_cold before 2026-12-25) |
| ring_start (marten.toml) | <= 3 cycles | 1 cycle | every corner | schematic with extracted ms_osc | met | G |
| ring_start, DRC, LVS, extraction, faults (marten_osc.toml) | | 1 cycle at every corner; no violation; 356 devices match; tie_pitch and ref_ring_even caught | | extracted ms_osc (layout) | met (SIGNOFF PASS) | G |
| model_agreement | <= 1 % | 0.41 % (model 247, transistors 246) | ss_cold (0 % at the other four) | model against schematic with extracted ms_osc | met | G |
| seq_bench, seq_checks, seq_reset | 0 / >= 100 / 0 | 0 failures, 501 checks, 0 unknown bits | | RTL and model in Icarus | met | G |
| flow_routed, flow_slack_slow, flow_slack_fast, flow_derate | 0 / >= 0 / >= 0 / >= 5 % | 0 violations, 0.297 ns, 0.095 ns (hold), 5 % | kit slow and fast Liberty | RTL through OpenROAD | met | G |
| faults (marten.toml) | caught | tcd_tap_moved caught by model_agreement, seq_no_scale by seq_bench | | as their rows | met | G |
| supply_sensitivity (stretch) | <= 0.2 C/mV | 0.63 C/mV | tt, 27 C | extracted ms_osc | not met (gates nothing) | G |
| quant_step (stretch) | <= 0.25 C | 0.200 C | ss_cold | model (table from extracted ms_osc) | met | G |

Other figures of run G (tsweep, extracted ms_osc): R = f1/f2 from 3.84 (ss_cold, 0.7 V, -40 C) to
7.58 (ff_hot, 0.9 V, 125 C); f2 at least 5.15 MHz (ss_cold, 0.7 V). The correction
(`model/correction.toml`, 1/x, least worst error, D27 = 5415, fitted on run C's tsweep at tt,
0.8 V) leaves 0.45 C there. All 67 runs of the main configuration started at once: each tsweep
point took 74 to 77 minutes, each mismatch sample 41 to 42 minutes and the agree bench 78 to
85 minutes a corner on the shared cores, the rows 85 minutes in all; the whole bench at tt, at
raised priority, 58 minutes; the planted faults 15 minutes after the rows. The ring figures,
mismatch, power, idle current and the agree bench read as in run E (commit 2e44490, 108 minutes).
The error budget and the datasheet's tables and curves come from run G (`make budget` and
`make datasheet-plots` with `RUN` set to its folder).

Recorded runs outside CI are in doc/records.md (1024-cycle conversion, counter overflow, ring
coupling) and doc/crossings.md (block benches at the corner crossings).

## Files

`spice/` one block a file (hand-written; the two ring netlists are typed out by
`spice/gen_rings.py`) · `benches/` decks and command benches (`benches/blocks/` block decks) ·
`marten/` measurement code (frequency, ratio, slope, trim, correction, trimmed error), the error
budget, the datasheet's tables and curves, with `tests/` · `sizing/` tables and the design sweep ·
`rtl/` the sequencer · `tb/` its benches (smoke, full bench around the model, reset test,
latency) and the d_cosim wrapper · `model/` the conversion's real-number model, its typical table
(generated by `model/make_table.py`) and `correction.toml` (generated by `make correction`) ·
`flow/` the sequencer's OpenROAD flow script · `signoff/` the configurations, the locked limits'
copies and the pending list · `doc/` datasheet, sizing, model, logic, layout, the whole bench,
crossings, recorded runs, block notes, design notes, attempts and the review table
(`doc/design_review.rst`) · `layout/` the drawn core's gdstk script and its picture ·
`tests/faults/` the planted faults.
