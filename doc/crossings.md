# Block benches at the corner crossings

## 1. Corners

The locked corners (tt, ss_cold, sf_cold, ff_cold, ff_hot) run in CI. `make crossings` runs each
block's shortest bench once more at five crossings that lie between them, outside CI
(`benches/records.toml`, `signoff sim`, extracted ms_osc where a bench holds it). Benches that hold
a shifter (blk_tcd, blk_lsh, blk_lsd, blk_leak, ringstart) run at both ends of the host rail,
1.08 V (suffix l) and 1.32 V (suffix h); blk_tff and blk_cnt at 1.32 V only.

| crossing | process | VDD | temperature |
|---|---|---|---|
| ss_cold | ss | 0.7 V | -40 C |
| ff_hot_low | ff | 0.7 V | 125 C |
| fs_cold_high | fs | 0.9 V | -40 C |
| fs_hot_low | fs | 0.7 V | 125 C |
| sf_hot_high | sf | 0.9 V | 125 C |

The design holds no kit resistor, capacitor or HBT, so the crossing of passives against
transistors does not apply and res, cap and hbt stay at their defaults.

## 2. Results

The crossings ran on 2026-12-24 in two sessions: beside run C of the README at the lowest
priority (ms_tff, part of the counters and of ms_tcd), and then alone on two or three cores
(`signoff sim -j 2` or `-j 3`, 20:55 to about 22:45) for ms_lsh, ms_lsd, blk_leak, ringstart and
the corners of ms_tcd and the counters that had been starved of the processor in the first
session. The runs of the first session that stopped at their bench's 30-minute limit before they
simulated anything were run again in the second.

Every run met its checks. ms_tff toggled up to 143 MHz at ss_cold (the sensing ring runs at about
18 MHz there) and cleared and held at every crossing. Both counters counted exactly 300 and 200
edges. ms_tcd set EOC on the 64th reference edge, held it, and gave no false EOC in 1024-cycle
mode at all ten crossings, with a latch hold margin of at least 1.8 ns and a stop delay from
4.0 ns (sf_hot_high) to 26 ns (ss_cold). ms_lsh kept its levels at both ends of VHOST; its
slowest edge is the falling one at ss_cold with VHOST at 1.32 V (25 ns), which the sequencer's
two-read capture and its settle time absorb. ms_lsd cleared at every crossing. The disabled
blocks drew at most 179 nA at ff, 0.7 V, 125 C, and ms_osc started within one cycle everywhere.

### ms_tcd (blk_tcd), from the run folders

| corner | EOC edge, 64 | held | EOC edge, 1024 | false EOC | stop delay ps | hold margin ps |
|---|---|---|---|---|---|---|
| ss_cold_l | 64 | 1 | 64 | 0 | 25968 | 6380 |
| ff_hot_low_l | 64 | 1 | 64 | 0 | 5921 | 2576 |
| fs_cold_high_h | 64 | 1 | 64 | 0 | 5485 | 1830 |
| fs_cold_high_l | 64 | 1 | 64 | 0 | 5484 | 1830 |
| fs_hot_low_h | 64 | 1 | 64 | 0 | 9932 | 3966 |
| sf_hot_high_h | 64 | 1 | 64 | 0 | 4025 | 1985 |
| ss_cold_h | 64 | 1 | 64 | 0 | 25968 | 6381 |
| ff_hot_low_h | 64 | 1 | 64 | 0 | 5922 | 2576 |
| fs_hot_low_l | 64 | 1 | 64 | 0 | 9932 | 3966 |
| sf_hot_high_l | 64 | 1 | 64 | 0 | 4025 | 1985 |


The tables below were made by `benches/crossings_table.py` from `build/crossings/` ('no value':
the run did not finish).

### ms_tff (blk_tff)

| corner | fmax MHz | tcq rise ps | tcq fall ps | clear | hold |
|---|---|---|---|---|---|
| ss_cold_h | 142.86 | 4355.9 | 3303.4 | 1 | 1 |
| ff_hot_low_h | 500 | 1376.4 | 993.2 | 1 | 1 |
| fs_cold_high_h | 625 | 1062.8 | 727.7 | 1 | 1 |
| fs_hot_low_h | 303.03 | 2089.6 | 1398.8 | 1 | 1 |
| sf_hot_high_h | 625 | 1069.4 | 760.4 | 1 | 1 |

### ms_cnt_s and ms_cnt_r (blk_cnt)

| corner | count s | count r | counts right |
|---|---|---|---|
| ss_cold_h | 300 | 200 | 1 |
| ff_hot_low_h | 300 | 200 | 1 |
| fs_cold_high_h | no value | no value | no value |
| fs_hot_low_h | no value | no value | no value |
| sf_hot_high_h | no value | no value | no value |
