# The sequencer: logic, bench and flow

## 1. Design

marten_seq (`rtl/marten_seq.sv`) runs the analog core from the 1.2 V host domain. It is one
state machine clocked by the host clock (1 to 50 MHz), built from sg13g2_stdcell. It clears the
core, starts the rings, waits for end-of-conversion, lets the count settle, reads it twice and
multiplies it by the trim word. rst_n clears every register at once and is released through two
flip-flops. eoc passes a two-flip-flop synchroniser, and a third flip-flop gives its rising edge.
The count is not synchronised, because it is read only after SETTLE, when no bit can move.

The states are listed below as built. The timer counts cycles in the present state and restarts
at every change of state.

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
while busy is ignored. The agreed read is the one multiplied (review S13).

A reset or a time-out can stop the rings mid-run, and each ring then completes the cycle in
flight. The first CLEAR after either lasts at least 20 cycles, so that the last edge of the
reference ring reaches its counter while CLR is still high. At 50 MHz this is 400 ns, against a
reference period of up to 210 ns at ss_cold plus a stop delay of up to 26 ns. The 12 cycles used
before (240 ns) left no margin. With them, the bench's short reset at a 300 ns reference period
read one reference period short in 3 of 16 phases (section 4). At 1 MHz a single cycle would be
long enough.

The reading is formed in MULTIPLY from the agreed count C (15 bits, bit 14 the sticky overflow):

    D       = C[13:0] - 1             (0 stays 0)
    READING = round(D * TRIM / 2^14)  in 1024-cycle mode
    READING = round(16 * D * TRIM / 2^14)  in 64-cycle mode

TRIM = 16384 is a gain of 1.0, and rounding is half up. One is taken off because the stopped
sensing ring completes the cycle in flight. The factor 16 puts both modes on one scale (review
R5). READING saturates at 65535 when bit 14 is set (ovf is then high) or when the product
exceeds 16 bits (ovf stays low).

The latency from eoc at the pin to valid is 39 host cycles (2 of synchroniser, 1 of edge
detection, 32 of SETTLE, 3 of READ and 1 of MULTIPLY), within the budget of 12 cycles beyond
SETTLE.

## 2. Full bench

`tb/seq_tb.sv` runs marten_seq around the conversion model (`model/marten_model.sv`) with the
typical table (`model/table_tt.txt`, 0.8 V). Between them, `core_model` adds what the circuit
has: 3 ns from the host to the sensor rail on go, clr and mode (ms_lsd), 4 ns back on eoc and
the count (ms_lsh), a further 8 ns per counter stage on each count bit, so that a carry reaches
the host bit by bit as in the ripple counter, and a slow fall of eoc after CLR (600 ns for the
first conversion, 45 ns after it). Stuck and missing EOC are forced on the host side of the
shifters. The two faults of the count are made there too: a count that keeps moving (one step
every 7 ns from eoc on) and a late carry (bit 4 wrong until the first read of READ has been
taken). Overflow is made by raising the model's sensing frequency from the bench, so that the
model's own counter passes 2^14 and sets its sticky bit. The model is not edited.

Each reading is checked against the model's own count. With N the model's `expected_count` at
its terminal reference edge, D = N - 1 and the expected reading is computed from D as in
section 1. The checks made on every good conversion are the following.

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
| first conversion after power-up, EOC still high | 50 MHz | CLEAR holds until eoc falls (review R1) |
| 1024 and 64 cycles, TRIM 1.0, back to back | both | readings, restart from DONE with EOC high |
| 64 against 1024 at one temperature | both | within 16 codes (review R5) |
| TRIM 0, 65535 and 12000, both modes | both | the trim's extremes |
| -40 and 125 C, both modes, TRIM 17000 | both | the count over the table's range |
| late ripple, 25 ns a stage, both modes | 50 MHz | SETTLE covers the ripple (review R2) |
| REQ in CLEAR, RUN, SETTLE and READ | both | one go, one busy, one valid, right reading |
| MODE moved in CLEAR and RUN | both (64 cycles only at 1 MHz) | the mode latched at REQ is kept |
| rst_n for two cycles mid-run | both | IDLE outputs at once, next conversion right after 20 cycles of CLEAR |
| rst_n for 2 ns mid-run, request at once, reference period 300 ns, stop delay 26 ns, 16 phases of the reference ring | 50 MHz | every reading right, so the stopped ring's last edge falls within CLEAR (review V5) |
| count moving through READ | both | ERR 41 cycles after eoc (after four compares), valid low, reading and ovf kept, next conversion right (review V1) |
| late carry, changed between the first two reads | both (64 cycles only at 50 MHz) | one retry in READ, the settled count read (review V1) |
| stuck EOC (high) | 50 MHz | ERR after 256 cycles of CLEAR, next conversion right |
| missing EOC (never rises) | 50 MHz | ERR after 65,536 cycles of RUN, next conversion right |
| overflow, R = 17 at 1024 cycles | 50 MHz | ovf high, READING 65535, next conversion right |
| product past 16 bits, R = 40 at 64 cycles, TRIM 65535 | 50 MHz | READING 65535 with ovf low |

## 3. Reset test

`tb/reset_tb.sv` drives eoc high and every bit of cnt unknown ('x) while rst_n is low, first from
time zero and then again in the middle of a conversion. A stand-in core clears the count and
drops eoc once CLR has been high for 300 ns, and raises eoc with a known count 200 cycles after
go. Every output bit is checked for X or Z on every host cycle, in reset and after it, until the
first conversion ends with valid. The figure `reset_x` is the number of unknown output bits
found, and the test also fails (by 1000) if a conversion does not end with the stand-in's
reading. Removing the reset of `reading` alone gave reset_x = 4176 in a trial run.

## 4. Figures

The command bench `seq` (`benches/seq.py`, `make seq`) compiles and runs both benches in Icarus
and prints the figures below. They come from the model at its typical table, not from
transistors. Hand run of `python3 benches/seq.py`, 2026-12-24 (not under signoff).

| figure | value | limit |
|---|---|---|
| failures | 0 | 0 |
| checks | 501 | at least 100 |
| reset_x | 0 | 0 |
| run time | 4.8 s | |

The planted fault `tests/faults/seq_no_scale.patch` leaves out the factor 16 of the 64-cycle
reading. Applied by hand with `patch -p1` to a copy of the project, it gave failures = 24 of 501
checks (each 64-cycle reading with a trim above zero, including the short resets and the late
carry, the saturation of the 64-cycle product, and the comparison of 64 and 1024 cycles at both
clocks), so the row seq_bench fails under it. The reset test still gave reset_x = 0.

Three faults of the sequencer itself were applied by hand to copies of `rtl/marten_seq.sv` and
run through the same bench. They are not kept as patches. Their results are listed below.

| fault | failures of 501 | cases that fail |
|---|---|---|
| READ never goes to ERR | 10 | count moving through READ |
| READ goes to MULTIPLY at its third cycle without a compare | 11 | count moving through READ, late carry (no retry) |
| READ goes to MULTIPLY at its second cycle without a compare | 19 | count moving through READ, late carry (wrong count) |
| long CLEAR of 12 cycles | 28 | short rst_n at 300 ns (phases 0 to 2 read one reference period short), CLEAR length after reset or ERR |

## 5. OpenROAD flow

`flow/flow.py` (`make flow`, and the command bench `flow`) runs the stock OpenROAD flow scripts
from synthesis to the filled, routed design on the ihp-sg13g2 platform. It copies `flow/` into
its working folder ($SIGNOFF_DIR, or `build/flow` by hand) and writes nothing into the flow's own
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

After the flow, one OpenSTA session in OpenROAD reads the final database, the kit's slow
(1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty as two corners, the flow's SDC and the
parasitics that OpenRCX extracted from the routed design. It propagates the clocks and applies
`set_timing_derate` of 0.95 early and 1.05 late to cell and net delays. `slack_slow_ns` and
`slack_fast_ns` are the worse of setup and hold slack at each corner. `violations` is the sum of
detailed routing's violations (its DRC report) and of the nets that `check_antennas` flags on the
routed wires. Note that the flow's extraction rules hold one corner, so both corners read the
same nominal parasitics.

The figures are from the hand run of 2026-12-24 under `signoff sim signoff/marten.toml flow`.
An earlier hand run of the flow in `build/flow`, and run E of the README, gave the same figures.
With the long CLEAR of 20 cycles (run F, `signoff sim`, 2026-12-25) the flow gave 0 violations
and slacks of 0.297 ns (slow) and 0.095 ns (fast, hold).

| figure | value | limit |
|---|---|---|
| violations (routing, antenna) | 0 (0, 0) | 0 |
| slack_slow_ns (setup 6.712, hold 0.296) | 0.296 | at least 0 |
| slack_fast_ns (setup 12.049, hold 0.087) | 0.087 | at least 0 |
| derate_pct | 5 | at least 5 |
| run time | 482 s on two cores | |

The worst setup path runs from trim through the multiplier to reading. The worst hold path is
eoc_s to eoc_d in the synchroniser. Without the derate the same design gives 7.169 and 0.338 ns
at slow and 12.241 and 0.106 ns at fast. The block holds 79 flip-flops and 2,419 combinational
cells, 32,763 µm² of cells in a die of 341.7 by 341.7 µm.

The picture `doc/seq_layout.png` is made by `flow/plot.py` from the flow's own routing view.

![marten_seq routed on ihp-sg13g2](seq_layout.png)

## 6. What was not run

The flow's `make lvs` fails as installed and is not used. The flow's timing is OpenSTA's on the
flow's parasitics, not signoff's timing checks of a digital block, which this configuration of
kind models does not make. No gate-level simulation of the routed netlist was run, and the
synchroniser's mean time between failures was not computed.
