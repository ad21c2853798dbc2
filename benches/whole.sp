whole: ms_core with marten_seq cosimulated, two 64-cycle conversions back to back
* ---------------------------------------------------------------------------------------------
* whole.sp: the whole circuit and its sequencer at 50 MHz
* ---------------------------------------------------------------------------------------------

.include $ROOT/benches/core_includes.inc

* ============================================================================== supplies, clock
* The run starts from a power-up ramp, whose operating point (all at 0 V) is trivial. From the
* supplies at full value gmin stepping failed on ms_osc, and source stepping through the
* host's bridges left CLR low and the latches unreset.
Vdd   vdd   0 pwl(0 0 2n {vdd})
Vhost vhost 0 pwl(0 0 2n {vhost})
* The host clock reaches the sequencer alone and runs inside the cosimulated host. This source
* gives it the period: one pulse a quarter period wide, whose fall is the first rising edge.
Vclkq clkq_s 0 pwl(0 0 10p {vhost} {0.25e-6/fclk_mhz} {vhost} {0.25e-6/fclk_mhz+10p} 0)

* ========================================================= host: rst_n, REQ, PRE, MODE, TRIM
* mode = 0 (64 cycles), trim = 16384 (1.0). PRE runs the rings from 20 ns to 5.5 host cycles
* with CLR low, so the first conversion starts from an unreset counter.
Vrst   rst_s   0 pwl(0 0 {2e-6/fclk_mhz} 0 {2e-6/fclk_mhz+100p} {vhost})
Vreq   req_s   0 pwl(0 0 {4.75e-6/fclk_mhz} 0 {4.75e-6/fclk_mhz+100p} {vhost} {7.75e-6/fclk_mhz} {vhost}
+ {7.75e-6/fclk_mhz+100p} 0)
Vpre   pre_s   0 pwl(0 0 20n 0 20.1n {vhost} {5.5e-6/fclk_mhz} {vhost} {5.5e-6/fclk_mhz+100p} 0)
Vnboot nboot_s 0 pwl(0 0 20n 0 20.1n {vhost})
Vlo    lo_s    0 0
Vhi    hi_s    0 {vhost}
Ahost [clkq_s rst_s req_s pre_s nboot_s lo_s lo_s hi_s lo_s lo_s lo_s lo_s lo_s lo_s lo_s lo_s lo_s lo_s lo_s lo_s lo_s]
+ [clkq_d rst_d reqs_d pre_d nboot_d mode_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d
+ t2_d t1_d t0_d] abr
* req = REQ or valid, so the second conversion starts from DONE at once. clr is forced
* high until 20 ns (BOOT), since d_cosim drives every output 0 until its first event, then
* forced low with go high during PRE.
Areq [reqs_d valid_d] req_d dor
Ago [go_d pre_d] gox_d dor
Anpre pre_d npre_d dinv
Aboot nboot_d boot_d dinv
Aclrb [clr_d boot_d] clrb_d dor
Aclr [clrb_d npre_d] clrx_d dand

* ===================================================================== sequencer, cosimulated
Aseq [clkq_d rst_d req_d mode_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d
+ t1_d t0_d c14_d c13_d c12_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d eoc_d]
+ [go_d clr_d modeo_d busy_d valid_d err_d ovf_d rd15_d rd14_d rd13_d rd12_d rd11_d rd10_d rd9_d rd8_d
+ rd7_d rd6_d rd5_d rd4_d rd3_d rd2_d rd1_d rd0_d] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/marten_seq_cosim.vvp"] delay=200p

* --- sequencer outputs to ms_core: dac_bridge (the host flop's edge) -> kit buffer on VHOST
Ahdac [gox_d clrx_d modeo_d] [go_s clr_s mode_s] dach
XBG go_h go_s vhost 0 sg13g2_buf_1
XBC clr_h clr_s vhost 0 sg13g2_buf_1
XBM mode_h mode_s vhost 0 sg13g2_buf_1

* --- the analog top
Xcore go_h clr_h mode_h cnt_h0 cnt_h1 cnt_h2 cnt_h3 cnt_h4 cnt_h5 cnt_h6 cnt_h7 cnt_h8 cnt_h9 cnt_h10
+ cnt_h11 cnt_h12 cnt_h13 cnt_h14 eoc_h vdd vhost 0 ms_core

* ====================================================== ms_core outputs: host loads, sequencer
* sg13g2_buf_4's input (3.3-4.0 fF) is heavier than the host flip-flop's D pin on both edges,
* with 4 devices instead of 34
XL0  ld0  cnt_h0  vhost 0 sg13g2_buf_4
XL1  ld1  cnt_h1  vhost 0 sg13g2_buf_4
XL2  ld2  cnt_h2  vhost 0 sg13g2_buf_4
XL3  ld3  cnt_h3  vhost 0 sg13g2_buf_4
XL4  ld4  cnt_h4  vhost 0 sg13g2_buf_4
XL5  ld5  cnt_h5  vhost 0 sg13g2_buf_4
XL6  ld6  cnt_h6  vhost 0 sg13g2_buf_4
XL7  ld7  cnt_h7  vhost 0 sg13g2_buf_4
XL8  ld8  cnt_h8  vhost 0 sg13g2_buf_4
XL9  ld9  cnt_h9  vhost 0 sg13g2_buf_4
XL10 ld10 cnt_h10 vhost 0 sg13g2_buf_4
XL11 ld11 cnt_h11 vhost 0 sg13g2_buf_4
XL12 ld12 cnt_h12 vhost 0 sg13g2_buf_4
XL13 ld13 cnt_h13 vhost 0 sg13g2_buf_4
XL14 ld14 cnt_h14 vhost 0 sg13g2_buf_4
XLE  lde  eoc_h   vhost 0 sg13g2_buf_4
Acore [cnt_h14 cnt_h13 cnt_h12 cnt_h11 cnt_h10 cnt_h9 cnt_h8 cnt_h7 cnt_h6 cnt_h5 cnt_h4 cnt_h3 cnt_h2
+ cnt_h1 cnt_h0 eoc_h] [c14_d c13_d c12_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d
+ eoc_d] abr

* ========================================= observation of the sequencer, stop after second valid
Aobs [go_d valid_d err_d rd15_d rd14_d rd13_d rd12_d rd11_d rd10_d rd9_d rd8_d rd7_d rd6_d rd5_d rd4_d
+ rd3_d rd2_d rd1_d rd0_d] [gos_m valid_m err_m rd15_m rd14_m rd13_m rd12_m rd11_m rd10_m rd9_m rd8_m
+ rd7_m rd6_m rd5_m rd4_m rd3_m rd2_m rd1_m rd0_m] dacm
Av1 nv1_d valid_d NULL NULL v1_d nv1_d dff
Av2 nv2_d nv1_d NULL NULL v2_d nv2_d dff
Astop [v2_d] [stop2] dacm

* ============================================================== XSPICE models, every delay set
.model abr adc_bridge(in_low={vhost/2} in_high={vhost/2} rise_delay=20p fall_delay=20p)
.model dach dac_bridge(out_low=0 out_high={vhost} out_undef={vhost/2} input_load=1f t_rise=100p t_fall=100p)
.model dacm dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=100p t_fall=100p)
.model dor d_or(rise_delay=20p fall_delay=20p input_load=1f)
.model dand d_and(rise_delay=20p fall_delay=20p input_load=1f)
.model dinv d_inverter(rise_delay=20p fall_delay=20p input_load=1f)
.model dff d_dff(clk_delay=2n set_delay=2n reset_delay=2n ic=0)

* ========================================================================== simulator settings
* KLU, since SPARSE spent 30 ms a factorisation on ms_cnt_s alone. reltol 1e-3 holds in this deck
* only: it moves both ring frequencies by a few per cent, but the count and 64 f1/f2 come from
* the same waveforms.
.options method=gear reltol=1e-3 klu
.save v(vdd) v(xcore.xosc.cks) v(xcore.rout) v(xcore.run) v(xcore.eoc) v(xcore.clr) v(gos_m) v(valid_m)
+ v(err_m) v(stop2) v(rd0_m) v(rd1_m) v(rd2_m) v(rd3_m) v(rd4_m) v(rd5_m) v(rd6_m) v(rd7_m) v(rd8_m)
+ v(rd9_m) v(rd10_m) v(rd11_m) v(rd12_m) v(rd13_m) v(rd14_m) v(rd15_m)

* Largest time step. Above it the step control accepts steps that cross whole edges and the
* point after them has no solution ('timestep too small'). At the slower corners a larger bound
* ran but moved the ring frequencies by more than a percent and the count with them (0.3 ns at
* tt read 332 against 335), and 0.4 ns left the first reading unknown at 0.7 V (Design
* description, section 8.2). So every corner keeps 0.2 ns.
.csparam tstep_max=0.2e-9

.control
set dol = "$"
* The run stops a few ns after the second valid, or at once if the sequencer raises err; a
* missing valid then fails the measures below. 50 us holds two conversions with f2 down to 3 MHz.
stop when v(stop2) > 0.5
stop when v(err_m) > 0.5

* XSPICE devices make ngspice lower trtol to 1 for the whole circuit; 20 with a bounded step
* cost 30 % fewer Newton iterations than 7.
set xtrtol=20
tran 0.1n 50u 0 $&tstep_max
rusage all > rusage.txt
write whole.raw

* ============================================================================== sequence times
* A measure that fails leaves its vector as set before it, so every time starts at -1 and a
* conversion whose times are missing or out of order is counted as bad, not read as zero.
meas tran vddv find v(vdd) at=50n
let half = vddv/2
let tv1 = -1
let tv2 = -1
let tg1 = -1
let tg2 = -1
let tcl2 = -1
let tend = -1
meas tran tv1 when v(valid_m)=0.5 rise=1
meas tran tv2 when v(valid_m)=0.5 rise=2
meas tran tg1 when v(gos_m)=0.5 rise=1
meas tran tg2 when v(gos_m)=0.5 rise=2
if tv1 > 0
  meas tran tcl2 when v(xcore.clr)=$&half rise=1 td=$&tv1
end
meas tran tend when v(stop2)=0.5 rise=1

* ====================================================== edges, sample by sample, for counting
let np = length(time)
let tm = time[1,np-1]
let ds = v(xcore.xosc.cks) gt half
let es = ds[1,np-1] * (1 - ds[0,np-2])
let dr = v(xcore.rout) gt half
let er = dr[1,np-1] * (1 - dr[0,np-2])
let du = v(xcore.run) gt half
let eu = du[1,np-1] * (1 - du[0,np-2])
let de = v(xcore.eoc) gt half
let fe = (1 - de[1,np-1]) * de[0,np-2]
* ngspice's vector(2) holds 0 and 1, so every per-conversion vector starts from zeros
let tgs = vector(2) * 0
let tgs[0] = tg1
let tgs[1] = tg2
let tvs = vector(2) * 0
let tvs[0] = tv1
let tvs[1] = tv2
let tnx = vector(2) * 0
let tnx[0] = tcl2
let tnx[1] = tend
let dv = vector(2) * 0
let rv = vector(2) * 0
let errv = vector(2) * 0
let nrv = vector(2) * 0
let dfv = vector(2) * 0
let f1v = vector(2) * 0
let f2v = vector(2) * 0
let t1sv = vector(2) * 0
let t1rv = vector(2) * 0
let held = 1
let eoc_w1_ns = 0
* A conversion is good when GO, RUN's rise and fall, EOC and valid came in order and both rings
* gave more than 8 edges inside RUN; code_err is printed only when both conversions are good.
let good = 0

* ========================================================================= each conversion
let k = 0
while k < 2
  let tg = tgs[k]
  let tv = tvs[k]
  let tn = tnx[k]
  let trr = -1
  let trf = -1
  let ter = -1
  let ns = 0
  let nr = 0
  let nref = 0
  let timed = 0
  if tg > 0
    meas tran trr when v(xcore.run)=$&half rise=1 td=$&tg
    meas tran ter when v(xcore.eoc)=$&half rise=1 td=$&tg
  end
  if trr > tg
    meas tran trf when v(xcore.run)=$&half fall=1 td=$&trr
  end
  if trf > trr
    if ter > trr
      if tv > ter
        if tn > tv
          let timed = 1
        end
      end
    end
  end
  if timed = 0
    echo "whole: conversion $&k has GO $&tg, RUN $&trr to $&trf, EOC $&ter, valid $&tv, next $&tn: out of order or missing"
  end

  * the reading, a ns after valid
  if timed = 1
    let ts = tv + 1n
    let rdg = 0
    let w = 1
    foreach node rd0_m rd1_m rd2_m rd3_m rd4_m rd5_m rd6_m rd7_m rd8_m rd9_m rd10_m rd11_m rd12_m rd13_m rd14_m rd15_m
      let vb = -1
      meas tran vb find v($node) at=$&ts
      if vb > 0.5
        let rdg = rdg + w
      end
      let w = 2 * w
    end
    let dv[k] = rdg/16

    * edges inside RUN, and reference edges up to EOC
    let win = (tm gt trr) * (tm lt trf)
    let ns = mean(es * win) * length(win)
    let nr = mean(er * win) * length(win)
    let nref = mean(er * (tm gt trr) * (tm lt ter)) * length(win)
    let nrv[k] = nref
    * EOC held: it never falls before the next CLR, and RUN rises once in the conversion. A count
    * from mean times length is a whole number only to rounding, so it is compared with a margin.
    let nfall = mean(fe * (tm gt ter) * (tm lt tn)) * length(win)
    let nrun = mean(eu * (tm gt tg) * (tm lt tv)) * length(win)
    if nfall > 0.5
      let held = 0
    end
    if abs(nrun - 1) > 0.5
      let held = 0
    end
  end
  if ns < 8.5
    echo "whole: conversion $&k had $&ns sensing edges inside RUN"
  end
  if nr < 8.5
    echo "whole: conversion $&k had $&nr reference edges inside RUN"
  end

  * both rings' frequencies inside RUN, and the stop's timing
  if ns > 8.5
    if nr > 8.5
      let good = good + 1
      let ms = ns - 1
      let mr = nr - 1
      meas tran ts1 when v(xcore.xosc.cks)=$&half rise=1 td=$&trr
      meas tran tsa when v(xcore.xosc.cks)=$&half rise=4 td=$&trr
      meas tran tsb when v(xcore.xosc.cks)=$&half rise=$&ms td=$&trr
      meas tran tr1 when v(xcore.rout)=$&half rise=1 td=$&trr
      meas tran tra when v(xcore.rout)=$&half rise=4 td=$&trr
      meas tran trb when v(xcore.rout)=$&half rise=$&mr td=$&trr
      meas tran trl when v(xcore.rout)=$&half rise=$&nref td=$&trr
      let f1v[k] = (ms - 4)/(tsb - tsa)
      let f2v[k] = (mr - 4)/(trb - tra)
      let rv[k] = f1v[k]/f2v[k]
      let t1sv[k] = (ts1 - trr) * f1v[k]
      let t1rv[k] = (tr1 - trr) * f2v[k]
      let dfv[k] = (trf - trl) * f1v[k]
    end
  end
  let errv[k] = abs(dv[k] - 64 * rv[k])
  if k = 0
    if timed = 1
      let tef = -1
      meas tran tef when v(xcore.eoc)=$&half fall=1 td=$&ter
      if tef > ter
        let eoc_w1_ns = (tef - ter)/1n
      end
    end
  end
  let k = k + 1
end

* ==================================================================================== figures
let code_err = vecmax(errv)
let d1 = dv[0]
let d2 = dv[1]
let r1 = rv[0]
let r2 = rv[1]
let nref1 = nrv[0]
let nref2 = nrv[1]
let eoc_held = held
let t1s_cyc1 = t1sv[0]
let t1r_cyc1 = t1rv[0]
let dfs1 = dfv[0]
let dfs2 = dfv[1]
let f1_mhz = f1v[0]/1e6
let f2_mhz = f2v[0]/1e6
print d1 d2 r1 r2 nref1 nref2 eoc_w1_ns eoc_held t1s_cyc1 t1r_cyc1 dfs1 dfs2 f1_mhz f2_mhz
* err a ns after the second valid: the stop time itself, rounded, can fall past the last point
if tv2 > 0
  let tsq = tv2 + 1n
  meas tran seq_err find v(err_m) at=$&tsq
end
if good = 2
  print code_err
else
  echo "whole: no code_err, $&good of two conversions good"
end
* cost of the run: points, Newton iterations, load time, and this ngspice process's wall and
* processor seconds (its pid is the shell's parent)
let tstep_max_ns = tstep_max/1n
print tstep_max_ns
shell sh $ROOT/benches/run_cost.sh $dol{PPID}
.endc
.end
