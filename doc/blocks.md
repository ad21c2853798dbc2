# marten-sense: circuit description of the blocks

## 1. Sensor-rail logic

Every block on the sensor rail (VDD, 0.7 to 0.9 V) is static CMOS of sg13_lv devices. Leakage at
ff_hot sets most sizes, because the disabled-current limit covers the whole rail. In this kit a
longer nmos leaks more than a minimum-length one (the halo implant), and a 0.2 um wide nmos
leaks less than a 0.15 um one (narrow-width effect). Off-state nmos are therefore 2-stacks of
0.2/0.13 um, and pmos that stand off are long (0.3 to 0.5 um).

### 1.1 Toggle flip-flops (ms_tff, ms_tffl, ms_ovf)

All three are static transmission-gate master-slave flip-flops that act on the rising edge of
CK, with an asynchronous clear. The clock is buffered twice (CK to ckb to ckp), so one small
inverter is the only load on the ring output.

| stage | transparent while | path |
|---|---|---|
| master | CK low | Q through TG1 to ma, NOR(ma, CLR) to mb, clocked keeper mb to ma |
| slave | CK high | mb through TG2 to sa, inverter to sb, clocked NOR(sb, CLR) back to sa |
| outputs | | Q = INV(sb) (also the toggle input), QB = INV(sa) |

Every keeper is clocked and off while its latch is transparent, so no write fights a keeper at
any corner, and a disabled keeper always sees its own complement on its output. The clear
forces mb low through the master NOR in either clock level, and sa low through the clocked
slave NOR. QB is one gate after the slave gate, so the ripple path is CK, ckb, ckp, TG2, QB. The
next ripple stage is clocked from QB.

ms_tff is the fast version for bits 0 and 1 of each ring (up to 250 MHz at ff_cold). ms_tffl is
the low-leakage version for the counter stages above bit 1, which run at a quarter of the ring
rate or less: every nmos that can stand off across the whole rail is a 2-stack, and every pmos
is 0.15/0.5 um, which leaks about 4.5 times less than at 0.13 um and still drives half as much
at ss_cold. ms_ovf is ms_tffl with the toggle input tied to VSS and no QB, so the slave takes a
1 on every rising clock edge. Clocked from QB13, it sets when bit 13 carries out and holds until
CLR, so a count cannot wrap to a small number. After a clear released with CK high, its master
holds mb low, so only a rising edge after a low phase sets it.

The middle nodes of the CLR 2-stacks float while CLR is low, and charge injection takes them
below VSS. Each carries a 0.1 fF wire load, with which ngspice stalled less often in long
counter runs.

### 1.2 Ripple counters (ms_cnt_s, ms_cnt_r)

Both counters are chains of ms_tffl clocked QB to CK from bit 1's QB in ms_osc, so they count
the ring's rising edges up. ms_cnt_s holds bits 2 to 13 and the sticky overflow ms_ovf as bit
14. ms_cnt_r holds bits 2 to 9, which ms_tcd decodes. CLR clears every bit asynchronously.

### 1.3 Terminal-count detector, EOC latch and RUN gate (ms_tcd)

A static AND tree decodes all-ones of QR0 to QR5, and of QR0 to QR9 when MODE is high:

| node | function |
|---|---|
| n1, n2 | NAND3(QR0..QR2), NAND3(QR3..QR5) |
| n3, t3, m3 | NAND4(QR6..QR9), NAND2(MODE, n3), INV(t3) |
| ARM | NOR3(n1, n2, m3) |
| D' | NOR2(ARM, EOC) |

ARM feeds a master-slave flip-flop of ms_tff's topology clocked by ROUT, through D' into the
master. On the rising edge of ROUT the slave takes sa = ARM or EOC, so the latch sets on the
64th (or 1024th) counted reference edge and, once set, holds until CLR. EOC = INV(INV(sa)), and
The gate NOR2(sa, GOB) = GO and not EOC is taken straight from the slave node and passes four
ms_stage_s stages, the sensing ring's own, before it becomes RUN. The stop delay from the ROUT
edge to RUN falling is therefore I1, TG2 (its pmos passes the 1 as ckb falls), the NOR pull-down
and four sensing-stage delays, a little over half a sensing period at every corner, because
the reading is best centred when delta f1 is near 0.55 and the stages track f1. RUN's rise is delayed alike
for both rings.

The same ROUT edge toggles QR0, so ARM falls one ms_tff clock-to-output plus a NAND3 and a NOR3
after the edge. The master input closes within I1 and I2 of the edge, and once sa is set, the
EOC term holds D' low by itself, so the latch's hold need is a few gate delays shorter than ARM's
fall (benches/blocks/tcd.sp measures both).

The stop path (I1 nmos 0.4 um, TG2 pmos 0.3 um, NOR pull-down 1.0 um, all at 0.13 um) is
widened for speed, and the last stage of the chain drives both rings' NAND enables (about
40 fF). Everything else is
sized for leakage: the tree's pmos are 0.5 um long (the tree has a whole reference period to
settle, and a slow tree only helps hold).

### 1.4 Input buffers (ms_lsd)

GO, CLR and MODE arrive from kit buffers on VHOST (0 or 1.08 to 1.32 V) and pass two VDD-rail
inverters. A high input lies above VDD, which only turns the first pmos off harder, so no static
current flows in either state; thin-oxide gates stand 1.32 V. CLR is the heaviest load: 27
flip-flop clears (about 0.8 fF each) and some 500 um of wire, about 50 fF (section 3). Nothing here is
timing-critical (CLEAR lasts at least four host cycles and waits for EOC to read 0), so edges of
10 to 20 ns at ss_cold are enough and leakage sets the sizes.

## 2. Up-shifters (ms_lsh)

Each of the 16 outputs (COUNT[14:0], EOC) leaves the sensor rail through a non-inverting
up-shifter whose pull-up is a Wilson current mirror on VHOST.

| device | connection | role |
|---|---|---|
| MN0, MP0 | IN to inb, on VDD | the shifter's own complement, the only VDD-rail devices |
| MN1 | gate inb, drain a | sinks the mirror's input current |
| MP2 | diode, VHOST to b | mirror reference |
| MP1 | VHOST to a, gate b | mirror output |
| MP3 | b to x, gate a | Wilson cascode |
| MN2 | gate IN, drain x | pulls x down |
| MP4, MP5 | VHOST to x (gate OUT), VHOST to a (gate x) | weak keepers |
| MN6, MP6 | x to OUT on VHOST | output inverter |

With IN low, MN1 pulls a low, MP3 conducts and the mirror charges x through the diode; when OUT
falls, MP4 takes x to VHOST, and with a at 0, MP3 holds b at VHOST, so MP1 is off and no current
flows. With IN high, MN2 pulls x low against a current limited by the diode and the weak MP4;
the mirror copies it into a, which turns MP3 off, and MP5 takes a to VHOST, so the contention
ends by itself and no static current remains. Without MP4 and MP5, x and a stop a threshold
short of the rail and the output inverter draws tens of nA for microseconds.

The worst contention is x falling at sf_cold (a slow nmos at 0.7 V against fast pmos at
1.32 V); the worst speed is x rising at ss_cold, where 1.08 V barely covers two slow pmos
thresholds in the diode and MP3 path. The wide diode (2/0.2 um) keeps b high, which about
halved x's rise time at ss_cold at no cost at sf_cold.

## 3. The analog top (ms_core)

ms_core instantiates the three input buffers, ms_osc, both ripple counters, ms_tcd and the 16
up-shifters. RUNS and RUNR of ms_osc are tied to RUN, so both rings start from the same edge.
Outside the drawn ms_osc every net between blocks carries an estimated wire load at 0.1 fF/um
of route, from a placement with the sensing counter as a row of 13 flip-flops (about 210 um),
the reference counter and ms_tcd beside ms_osc, and the 16 up-shifters in a row along the host
edge: CLR to 27 flip-flop clears about 500 um (50 fF), each count bit and EOC about 100 um to
its shifter (10 fF), the reference bits about 60 um to ms_tcd's AND tree (6 fF), RUN about 40
um (4 fF), and the short hops to each counter's first flip-flop, GO, MODE and ROUT about 20 um
(2 fF).
