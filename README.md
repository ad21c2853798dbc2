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

`.ci/run` runs `make setup`, `make test` and prints `signoff/pending` and its wall time; it works
with an empty HOME. `make signoff` runs the two configurations side by side, the drawn core's on
one thread and the main one on ten (`MAIN_JOBS`), and prints both verdicts.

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

Figures come from **run C**: `.ci/run` from a fresh clone of commit c2c50dc ("Drawn core as the
leaf everywhere ..."), 8 cores, with one more ngspice run of the whole bench and the crossings (at low priority) beside it, started
15:58 on 2026-12-24. ms_osc is its **extracted layout** (Magic, capacitance only) in every bench
that holds it; the other blocks are schematics with junction areas and estimated wire loads.
Run C's verdicts: `signoff/marten.toml` SIGNOFF FAIL, `signoff/marten_osc.toml` SIGNOFF FAIL
(reasons below). The commit that follows it changes the ringstart deck (a shorter probe), the
minutes of ringstart (25) and of the whole bench (45, with function_tt and function pending),
the whole deck's step (0.2 ns at every corner) and the order in which CI starts the two
configurations, plus documents; it was checked by the runs named **D**, not by a whole CI run.

| row | limit | worst figure | where | state | run |
|---|---|---|---|---|---|
| ratio_slope | >= 0.05 %/C | 0.125 %/C | ss_cold, 0.8 V (greatest 0.169 at sf_cold, 0.7 V) | met at all twelve points | C |
| trim_error | within +-5 C | 11.07 C | ss_cold, 0.9 V (tt 0.7 / 0.8 / 0.9 V: 4.13, 0.36, 3.08 C) | **not met**, pending (doc/attempts/trim_error.md) | C |
| mismatch_cold | mean +- 3 sigma within +-2.5 C | +2.30 C (mean +0.45, sigma 0.62) | tt, 30 samples | met | C |
| mismatch_hot | mean +- 3 sigma within +-2.5 C | -2.01 C (mean -0.39, sigma 0.54) | tt, 30 samples | met | C |
| conv_time | <= 400 us | 250.9 us | ss_cold | met | C |
| power_conv | <= 40 uW | 28.6 uW | tt | met | C |
| idle_current | <= 1 uA | 0.711 uA | ff_hot | met | C |
| function_tt | within +-1 code | not measured in CI: the run passed 65 minutes; 0.333 code in a hand run (`signoff sim`, extracted ms_osc, six-stage stop delay) | tt | **pending** (note 30) | C; hand run |
| function | within +-1 code | not measured in CI: ff_cold and sf_cold stopped in their second conversion (first within 0.55 and 0.005 code), tt, ff_hot and ss_cold passed 65 minutes; hand runs (`signoff sim`, extracted ms_osc): ss_cold 0.459 code (present design, 129 minutes), ff_hot 0.263 (six-stage stop delay) | every corner | **pending** (note 30) | C; hand run |
| ring_start (marten.toml) | <= 3 cycles | 1 cycle at every corner in D; in C 1 cycle at tt, ss_cold, sf_cold, and ff_cold and ff_hot timed out at 10 minutes | every corner | met (D) | C, D |
| ring_start (marten_osc.toml) | <= 3 cycles | 1 cycle at every corner in D; every run starved at low priority in C | every corner | met (D) | C, D |
| DRC, LVS, extraction of ms_osc | clean, match | no violation; 356 devices and 12 ports match; 188 fF | | met | C |
| faults (marten_osc.toml) | caught | tie_pitch caught by DRC; ref_ring_even caught by ring_start (settle_cycles 99) | | both caught (D: SIGNOFF PASS of marten_osc.toml) | C, D |
| model_agreement | <= 1 % | no model yet | | pending | |
| seq_bench, seq_checks, seq_reset | 0 / >= 100 / 0 | no full bench yet (smoke bench: 82 passed, 0 failed) | | pending | `make seq-smoke` |
| flow_routed, flow_slack_*, flow_derate | | no flow yet | | pending | |
| supply_sensitivity (stretch) | <= 0.2 C/mV | 0.63 C/mV | tt, 27 C | not met (gates nothing) | C |
| quant_step (stretch) | <= 0.25 C | no model yet | | | |

Other figures of run C (tsweep, extracted ms_osc): R = f1/f2 from 3.84 (ss_cold, 0.7 V, -40 C) to
7.58 (ff_hot, 0.9 V, 125 C); f2 at least 5.15 MHz (ss_cold, 0.7 V). tt, 0.8 V, 27 C: f1 = 70.45 MHz,
f2 = 13.32 MHz, R = 5.29. The refitted correction (`model/correction.toml`, 1/x, least worst error,
D27 = 5415) leaves 0.36 C at tt, 0.8 V. Each tsweep point took about 21 minutes and each mismatch
sample about 6.5 minutes; the whole bench's five points began 58 minutes into the run. Run C's
wall time was 7,415 s (124 minutes), over CI's 120-minute cut-off: the whole bench ran to its
65 minutes; it now has 45 (note 30), which should bring CI to about 100 minutes (an estimate from run C's phases; no CI has run it). Runs D, on the tree of the commit that follows run C, 2026-12-24: `signoff run
signoff/marten_osc.toml` (SIGNOFF PASS, 18:05 to 18:31) and `signoff sim` of ringstart
(marten.toml) at the five corners with the deck's final probe rule (18:32).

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
