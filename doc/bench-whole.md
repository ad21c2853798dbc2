# The whole-circuit bench and the latency bench

## benches/whole.sp

Rows `function_tt` and `function` (figure `whole.code_err`, at `fclk_mhz = 50`, limit 1 code).

**What it simulates.** ms_core on transistors (every block of `benches/core_includes.inc`) with
marten_seq cosimulated in Icarus by XSPICE d_cosim (`build/cosim/marten_seq_cosim.vvp`, made by
`make cosim`). The interface is the product's: go, clr and mode_o leave the sequencer through
dac_bridges (0..VHOST, 100 ps edges) into kit `sg13g2_buf_1` cells on VHOST that drive GO_H,
CLR_H and MODE_H; each of CNT_H0..14 and EOC_H loads the D pin of a kit `sg13g2_dfrbp_1` on VHOST,
clocked by the host clock, and enters the sequencer through an adc_bridge at VHOST/2. The host
clock is a 50 MHz pulse with 100 ps edges through a tree of five kit buffers. Every bridge, gate
and the d_cosim have their delays set (XSPICE's default is 1 ns). Nothing ideal sits between
ms_core's blocks; the few XSPICE gates act on host signals only (req = REQ or valid, and the
PRE/BOOT forcing below).

**Sequence.** VDD and VHOST ramp from 0 in 2 ns with CLR_H forced high (BOOT) and the sequencer
and host flops in reset. From 20 ns to 5.5 host cycles the host forces GO_H high and CLR_H low
(PRE): the rings run and the counters take a count, so the first conversion starts from an
unreset counter (review R1). REQ rises at 4.75 cycles, the sequencer enters CLEAR at 5.25, PRE
ends at 5.5; from then on go, clr and mode_o are the sequencer's alone. req follows valid, so the
second conversion starts from DONE at once, with EOC still high and the first count held (R1).
The transient (up to 50 µs, two conversions with f2 down to the 3 MHz budget floor) stops a few
ns after the second rising edge of valid, counted by two d_dff, or at once if err rises.

**Figures.** For each conversion k, inside its own RUN window (ms_core's node `run`):
`d_k` = the sequencer's reading / 16 (TRIM = 1.0, 64-cycle mode; the reading bits through
dac_bridges, sampled 1 ns after valid); `r_k` = f1/f2, each the mean frequency of the ring's
buffered counted output (`xcore.xosc.cks`, `xcore.rout`) from its 4th rising edge to its last
one before RUN falls. `code_err` = max |d_k − 64 r_k|. A valid that never comes fails the
measures `tv1`/`tv2` on which every figure rests, so the run is void, never a small number (checked
on a copy of the tt results with valid's second edge removed: `tv2` failed, ngspice errors
followed, and signoff's parser reports the run as failed). For the record: `nref1/2` (reference
edges from RUN rising to EOC rising, R3), `eoc_w1_ns`, `eoc_held` (EOC never fell before CLR
and RUN rose once per conversion), `t1s_cyc1`/`t1r_cyc1` (RUN to each ring's first counted edge,
in own periods, R4), `dfs1/2` (δ·f1: 64th reference edge to RUN falling, times f1, R4), `f1_mhz`,
`f2_mhz`, `seq_err`, `run_time_s`.

**Results** (runs by hand in a scratch folder with the header of `signoff sim`: the kit's corner
libraries, stdcell netlist, `.temp`, `.param vdd vhost fclk_mhz=50`; blocks as of 24 Dec, rings
of NAND + 6 and NAND + 20 stages, as f1 and f2 show):

| corner | d1 | d2 | r1 | r2 | code_err | nref | eoc_w1 | δ·f1 | first edges (own periods) | f1, f2 MHz | run time |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt (op start, SPARSE) | 272 | 272 | 4.2540 | 4.2542 | 0.27 | 64, 64 | 802 ns | 0.216, 0.216 | 1.15, 1.03 | 176.9, 41.6 | 103 min |

Runs at tt with `.options klu` and at ss_cold were still going when this was written; sf_cold,
ff_cold and ff_hot were not run (see run time).

**Run time: over the 15-minute rule.** A run costs ~2 s of CPU per simulated ns at tt while the
rings run and ~0.6 s/ns at ss_cold (KLU). Each accepted time step takes ~6 Newton iterations of
~11 ms each: ~1,940 PSP transistors (ms_core 1,363, the 16 host flip-flops 544, buffers 32) at
~5 µs per device and iteration; the steps average ~60 ps because the two rings, the counters and
the shifters switch asynchronously (about ten edges per ns at tt). Two 64-cycle conversions with
the sequencer's CLEAR, SETTLE (32 cycles) and reads are ~5 µs at tt and ~11 µs at ss_cold. What
was measured on 250 ns windows at tt (the first conversion's start):

| change | Newton iterations | effect on the figures |
|---|---|---|
| as committed (reltol 1e-4, trtol 7, tmax 1 ns) | 27,000 | reference |
| tmax 0.1 ns instead of 1 ns | 28,700 | none |
| trtol 30 (`set xtrtol=30`) | 16,300 | f1 −0.35 %, f2 −0.14 % |
| reltol 1e-3 | 14,500 | f1 −0.5 %, f2 −0.15 % |
| without the 16 host flip-flops | 24,400 (and 35 % less load time) | not judged |
| abstol 1e-10, vntol 1e-5 | 26,600 | none |

Even all of these together leave the tt run near 30 minutes, so the bench as specified (five
corners, each one run) cannot meet "no run over 15 min" nor the 240 CPU-minute CI budget, which
the architecture estimated by hand (review R11). The choice (a bench `minutes`, fewer corners in
CI, looser tolerances, or a lighter host load) is the owner's; none is made here.

**Traps met.**
- ngspice lowers `trtol` from 7 to 1 for the whole circuit when any XSPICE `A` device is present
  ("Reducing trtol to 1 for xspice 'A' devices"): several times the time steps. `set xtrtol=7`
  (a control variable, not an option) restores ngspice's default.
- ngspice's default solver, SPARSE 1.3, spent 31 ms per factorisation on ms_cnt_s alone at
  ss_cold (fill-in; 12.6 of 15.7 s), against 0.1 ms with KLU; the first ss_cold run sat in gmin
  stepping for 40 minutes. `.options klu`.
- The operating point with the supplies at full value: gmin stepping fails on ms_osc (ring and
  flip-flops together; either alone converges), source stepping takes ~50 s at tt, and with the
  host bridges it failed outright, since source stepping scales the sources behind the
  adc_bridges and CLR then read 0, leaving the latches unreset. With CLR low the operating point
  has no solution either. The deck therefore starts from a power-up ramp (all at 0 V: trivial).
- d_cosim prints "Warning simulated event is in the past" at every rejected time step after it
  has advanced (some 17,000 times in a tt run): harmless, but the log is large.
- adc_bridge and dac_bridge take vector ports (`[a] [b]`) even for one bit.
- In `.control`, ngspice expands `$NAME` before `shell` sees it; the run time is printed with
  `set dol = "$"` and `$dol{PPID}`. signoff strips anything after a ` ;` or a `$ ` in a line.
- A failed `meas` inside a loop voids a signoff run (its name is used again), so edge counts are
  taken from sample vectors (`gt`, products, `mean*length`), never by measuring until failure.
- `timeout` puts its child in its own process group: stop a run by the `timeout` process's id.

## tb/latency_tb.sv

marten_seq at 1 MHz in 1024-cycle mode around a behavioural stand-in whose eoc rises exactly
K = 350 host cycles after go rises (1 ns after that clock edge, the synchroniser's worst case) and
falls 100 ns after clr rises. It counts the cycles from the edge before req rises to the edge at
which valid rises, takes K away, and checks the reading; it exits 1 with no figure if valid never
rises (watchdog K + 2000 cycles), if err rises, or if the reading is wrong.

    iverilog -g2012 -s latency_tb -o build/seq/latency.vvp rtl/marten_seq.sv tb/latency_tb.sv
    vvp -n build/seq/latency.vvp

Result: `latency_first = 52` (after reset: CLEAR lasts CLEAR_MIN_LONG = 12), `latency_next = 44`
(from DONE: CLEAR 4), `latency_cycles = 52`. The 52 cycles are: 1 to take req, 12 CLEAR, 2 of
eoc synchroniser and 1 to act on its edge, 32 SETTLE, 3 READ, 1 MULTIPLY. At 1 MHz that is 52 µs,
against the architecture's budget of ≤ 14 µs at 1 MHz beside 1024/f2 ≤ 341 µs; SETTLE alone is
32 µs there, sized in host cycles for 50 MHz. conv_time stays below 400 µs only if
1024/f2 ≤ 348 µs, i.e. f2 ≥ 2.95 MHz at ss_cold.
