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

The design holds no kit resistor or HBT, but every schematic wire load is the kit's
`cparasitic`, which the capacitor corners scale by 0.9 (bcs) and 1.1 (wcs). The five crossings
above keep the capacitors typical; the locked corners pair slow transistors with wcs and fast
with bcs. Two more crossings, run on 2026-12-25 and recorded in section 3, pair them the other
way: ss, 0.7 V, -40 C with bcs, and ff, 0.9 V, 125 C with wcs.

## 2. Results

The crossings ran in three sessions. On 2026-12-24 they ran beside run C (clean-clone CI of commit
c2c50dc) at the lowest priority (ms_tff, part of the counters and of ms_tcd), and then alone on two
or three cores (`signoff sim -j 2` or `-j 3`, 20:55 to 22:49) for ms_lsh, ms_lsd, blk_leak,
ringstart and the corners of ms_tcd and the counters that had been starved of the processor in the
first session. The runs of the first session that stopped at their bench's 30-minute limit before
they simulated anything were run again in the second. The counter bench stopped at that limit in
both sessions at fs_cold_high_h, fs_hot_low_h and sf_hot_high_h. These three ran on the schematics
on 2026-12-25 from 02:52 to 03:17 UTC, alone on three cores with one run a core (`signoff sim -j 3`)
and a limit of 60 minutes. Each took 23 to 25 minutes of its core (31,000 to 35,000 time steps over
the 8 us window with trtol=1), so the default limit of 30 minutes left no room for a shared
processor. Copies of the three decks that also wrote their waveforms (03:22 to 03:45 UTC, same
cores) gave the same counts. In them both counters advance by one on every clock edge, and the
slowest carry of the three crossings (fs_hot_low_h, 255 to 256) reaches bit 8 26.7 ns after its
clock edge, about 3.5 ns a stage, well inside the sequencer's SETTLE (32 cycles, 640 ns at 50 MHz).

Every run met its checks. ms_tff toggled up to 143 MHz at ss_cold (the sensing ring runs at about
18 MHz there) and cleared and held at every crossing. Both counters counted exactly 300 and 200
edges at all five crossings, with every bit at its rail when read. ms_tcd set EOC on the 64th
reference edge, held it, and gave no false EOC in 1024-cycle mode at all ten crossings, with a
latch hold margin of at least 1.8 ns and a stop delay from 4.0 ns (sf_hot_high) to 26 ns
(ss_cold). ms_lsh kept its levels at both ends of VHOST; its slowest edge is the falling one at
ss_cold with VHOST at 1.32 V (25 ns), which the sequencer's two-read capture and its settle time
absorb. ms_lsd cleared at every crossing. The disabled blocks drew at most 179 nA at ff, 0.7 V,
125 C, and ms_osc started within one cycle everywhere.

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


The tables below were made by `benches/crossings_table.py` from `build/crossings/` and the run
folders. The counters' rows for fs_cold_high_h, fs_hot_low_h and sf_hot_high_h come from the third
session.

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
| fs_cold_high_h | 300 | 200 | 1 |
| fs_hot_low_h | 300 | 200 | 1 |
| sf_hot_high_h | 300 | 200 | 1 |

### ms_lsh (blk_lsh)

| corner | rise ps | fall ps | peak IH uA | IH high nA | levels |
|---|---|---|---|---|---|
| ss_cold_h | 4062.1 | 25048 | 25.856 | 0.011016 | 1 |
| ff_hot_low_h | 1000.8 | 1050.9 | 54.79 | 10.569 | 1 |
| fs_cold_high_h | 599.49 | 1253 | 62.574 | 0.03675 | 1 |
| fs_hot_low_h | 1378.3 | 1538 | 36.659 | 4.2394 | 1 |
| sf_hot_high_h | 648.23 | 861.48 | 56.123 | 1.8732 | 1 |
| ss_cold_l | 3051.5 | 10621 | 17.58 | 0.0054956 | 1 |
| ff_hot_low_l | 869.21 | 1208.5 | 35.963 | 9.3522 | 1 |
| fs_cold_high_l | 549.8 | 3463.2 | 40.025 | 0.014436 | 1 |
| fs_hot_low_l | 1238.3 | 1888.2 | 25.47 | 3.6866 | 1 |
| sf_hot_high_l | 562.19 | 1134.1 | 41.613 | 1.692 | 1 |

### ms_lsd (blk_lsd)

| corner | rise ps | fall ps | ID high nA | clears |
|---|---|---|---|---|
| ss_cold_h | 5057.3 | 9465.4 | 0.026436 | 1 |
| ff_hot_low_h | 3347.5 | 3246.3 | 0.93411 | 1 |
| fs_cold_high_h | 2295.5 | 2033.7 | 0.072326 | 1 |
| fs_hot_low_h | 4671.9 | 4016.7 | 0.44625 | 1 |
| sf_hot_high_h | 2403.8 | 2410.5 | 0.16435 | 1 |
| ss_cold_l | 5160.3 | 9424.7 | 0.026426 | 1 |
| ff_hot_low_l | 3398 | 3224.8 | 0.93354 | 1 |
| fs_cold_high_l | 2377.6 | 2025.7 | 0.071914 | 1 |
| fs_hot_low_l | 4731.5 | 3983.4 | 0.44572 | 1 |
| sf_hot_high_l | 2500.6 | 2400.6 | 0.16933 | 1 |

### disabled blocks (blk_leak)

| corner | worst total nA | states |
|---|---|---|
| ss_cold_h | 0.436368 | 1 |
| ff_hot_low_h | 179.332 | 1 |
| fs_cold_high_h | 1.21484 | 1 |
| fs_hot_low_h | 49.9966 | 1 |
| sf_hot_high_h | 44.3286 | 1 |
| ss_cold_l | 0.436348 | 1 |
| ff_hot_low_l | 179.332 | 1 |
| fs_cold_high_l | 1.21477 | 1 |
| fs_hot_low_l | 49.9966 | 1 |
| sf_hot_high_l | 44.3287 | 1 |

### ms_osc start-up (ringstart)

| corner | settle cycles | ripple % |
|---|---|---|
| ss_cold_h | 1 | 0.13501 |
| ff_hot_low_h | 1 | 0.044985 |
| fs_cold_high_h | 1 | 0.12826 |
| fs_hot_low_h | 1 | 0.046496 |
| sf_hot_high_h | 1 | 0.036589 |
| ss_cold_l | 1 | 0.11777 |
| ff_hot_low_l | 1 | 0.013985 |
| fs_cold_high_l | 1 | 0.054189 |
| fs_hot_low_l | 1 | 0.052128 |
| sf_hot_high_l | 1 | 0.02573 |

## 3. Capacitor crossings (2026-12-25)

The two capacitor crossings ran outside CI with `signoff sim` (`benches/records.toml`, corners
ss_cold_bcs_l/h and ff_hot_wcs_l/h), two or three runs at a time beside other runs, from 19:55
to 21:10 UTC. ms_tcd gained two stop-delay stages during the session (design description,
section 3.3): blk_tcd, ringstart and blk_cnt ran with the four-stage delay, blk_leak and blk_lsd
with six, and blk_tff and blk_lsh hold no ms_tcd. blk_cnt ran with ms_core's wire loads on its
count bits and CLR (10, 6 and 50 fF), the other benches with their own. The tables were made by
`benches/crossings_table.py build/crossings_cap`, and blk_leak's totals read from its run logs.

Every run met its checks but one. blk_tff at ss_cold_bcs_h stopped with 'timestep too small' at
1.79 us on node clr (the deck's reltol 1e-3 with trtol 1); the same deck with reltol 1e-4, run
by hand, ran through with fmax 142.857 MHz, clear and hold right, so the stop is the simulator's
and not the flip-flop's. The bench's own setting was not changed, and its row below stays as the
run gave it.

| bench | corner | figures |
|---|---|---|
| blk_tff | ss_cold_bcs_h | no value (timestep too small; by hand at reltol 1e-4: fmax 142.857 MHz, clear 1, hold 1) |
| blk_tff | ff_hot_wcs_h | fmax 833.33 MHz, tcq 805.9 / 599.2 ps, clear 1, hold 1 |
| blk_cnt | ss_cold_bcs_h, ff_hot_wcs_h | 300 and 200 counts, right |
| blk_tcd | ss_cold_bcs_l/h | EOC on the 64th edge, held, no false EOC; stop delay 25.8 ns; hold margin 6.32 ns |
| blk_tcd | ff_hot_wcs_l/h | the same; stop delay 3.28 ns; hold margin 1.62 ns |
| blk_lsh | ss_cold_bcs_l / h | rise 2.94 / 4.03 ns, fall 10.5 / 25.7 ns, levels right |
| blk_lsh | ff_hot_wcs_l / h | rise 0.38 / 0.45 ns, fall 0.86 / 0.69 ns, levels right |
| blk_lsd | ss_cold_bcs_l/h | rise 4.9 / 4.8 ns, fall 9.0 / 9.1 ns, clears |
| blk_lsd | ff_hot_wcs_l/h | rise 2.4 ns, fall 1.9 ns, clears |
| blk_leak | ss_cold_bcs_l/h | 0.49 nA worst total, states right |
| blk_leak | ff_hot_wcs_l/h | 197.9 nA worst total, states right |
| ringstart | all four | one settle cycle; ripple 0.02 to 0.16 % |

Against the typical-capacitor crossings at the same process and temperature, the capacitors move
the figures by a few per cent: ms_tcd's stop delay at ss_cold is 25.8 against 26.0 ns and its
hold margin 6.32 against 6.38 ns, ms_lsh's slowest fall 25.7 against 25.0 ns.
