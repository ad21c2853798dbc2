conv1024: one 1024-cycle conversion of ms_core with marten_seq cosimulated
* ---------------------------------------------------------------------------------------------
* conv1024.sp: a 1024-cycle conversion against 1024 f1/f2
* ---------------------------------------------------------------------------------------------

.include $ROOT/benches/core_includes.inc

* ============================================================================== supplies, clock
* The run starts from a power-up ramp, as in whole.sp: its operating point (all at 0 V) is
* trivial, and CLR is held by BOOT until the sequencer's first event.
Vdd   vdd   0 pwl(0 0 2n {vdd})
Vhost vhost 0 pwl(0 0 2n {vhost})
* The host clock runs inside the cosimulated host; this pulse, a quarter period wide, sets it.
Vclkq clkq_s 0 pwl(0 0 10p {vhost} {0.25e-6/fclk_mhz} {vhost} {0.25e-6/fclk_mhz+10p} 0)

* =============================================================== host: rst_n, REQ, MODE, TRIM
* mode = 1 (1024 cycles), trim = 16384 (1.0)
Vrst   rst_s   0 pwl(0 0 {2e-6/fclk_mhz} 0 {2e-6/fclk_mhz+100p} {vhost})
Vreq   req_s   0 pwl(0 0 {4.75e-6/fclk_mhz} 0 {4.75e-6/fclk_mhz+100p} {vhost} {7.75e-6/fclk_mhz} {vhost}
+ {7.75e-6/fclk_mhz+100p} 0)
Vnboot nboot_s 0 pwl(0 0 20n 0 20.1n {vhost})
Vlo    lo_s    0 0
Vhi    hi_s    0 {vhost}
Ahost [clkq_s rst_s req_s nboot_s hi_s lo_s hi_s lo_s lo_s lo_s lo_s lo_s lo_s lo_s lo_s lo_s lo_s lo_s lo_s lo_s lo_s]
+ [clkq_d rst_d req_d nboot_d mode_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d
+ t2_d t1_d t0_d] abr
* clr forced high until 20 ns: d_cosim drives every output 0 until its first event
Aboot nboot_d boot_d dinv
Aclrb [clr_d boot_d] clrx_d dor

* ===================================================================== sequencer, cosimulated
Aseq [clkq_d rst_d req_d mode_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d
+ t1_d t0_d c14_d c13_d c12_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d eoc_d]
+ [go_d clr_d modeo_d busy_d valid_d err_d ovf_d rd15_d rd14_d rd13_d rd12_d rd11_d rd10_d rd9_d rd8_d
+ rd7_d rd6_d rd5_d rd4_d rd3_d rd2_d rd1_d rd0_d] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/marten_seq_cosim.vvp"] delay=200p

* ======================================================= sequencer outputs into ms_core inputs
Ahdac [go_d clrx_d modeo_d] [go_s clr_s mode_s] dach
XBG go_h   go_s   vhost 0 sg13g2_buf_1
XBC clr_h  clr_s  vhost 0 sg13g2_buf_1
XBM mode_h mode_s vhost 0 sg13g2_buf_1

* ============================================================================== the analog top
Xcore go_h clr_h mode_h cnt_h0 cnt_h1 cnt_h2 cnt_h3 cnt_h4 cnt_h5 cnt_h6 cnt_h7 cnt_h8 cnt_h9 cnt_h10
+ cnt_h11 cnt_h12 cnt_h13 cnt_h14 eoc_h vdd vhost 0 ms_core

* ====================================================== ms_core outputs: host loads, sequencer
* sg13g2_buf_4's input is heavier than the host flip-flop's D pin on both edges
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

* ================================================================== observation of the sequencer
Aobs [go_d valid_d err_d ovf_d rd15_d rd14_d rd13_d rd12_d rd11_d rd10_d rd9_d rd8_d rd7_d rd6_d rd5_d
+ rd4_d rd3_d rd2_d rd1_d rd0_d] [gos_m valid_m err_m ovf_m rd15_m rd14_m rd13_m rd12_m rd11_m rd10_m
+ rd9_m rd8_m rd7_m rd6_m rd5_m rd4_m rd3_m rd2_m rd1_m rd0_m] dacm
* the stop, 2 ns after valid rises, so that the reading is sampled inside the run
Av1   nv1_d valid_d NULL NULL v1_d nv1_d dff
Astop [v1_d] [stop1] dacm

* ============================================================== XSPICE models, every delay set
.model abr  adc_bridge(in_low={vhost/2} in_high={vhost/2} rise_delay=20p fall_delay=20p)
.model dach dac_bridge(out_low=0 out_high={vhost} out_undef={vhost/2} input_load=1f t_rise=100p t_fall=100p)
.model dacm dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=100p t_fall=100p)
.model dor  d_or(rise_delay=20p fall_delay=20p input_load=1f)
.model dinv d_inverter(rise_delay=20p fall_delay=20p input_load=1f)
.model dff  d_dff(clk_delay=2n set_delay=2n reset_delay=2n ic=0)

* reltol 1e-3 as in whole.sp: the count and 1024 f1/f2 come from the same waveforms
.options method=gear reltol=1e-3 klu
.save v(vdd) v(xcore.xosc.cks) v(xcore.rout) v(xcore.run) v(xcore.eoc) v(gos_m) v(valid_m) v(err_m)
+ v(stop1)
+ v(ovf_m) v(rd0_m) v(rd1_m) v(rd2_m) v(rd3_m) v(rd4_m) v(rd5_m) v(rd6_m) v(rd7_m) v(rd8_m) v(rd9_m)
+ v(rd10_m) v(rd11_m) v(rd12_m) v(rd13_m) v(rd14_m) v(rd15_m)

.control
set dol = "$"
* The run stops 2 ns after valid, or at err; 400 us holds a conversion with f2 down to 2.6 MHz.
stop when v(stop1) > 0.5
stop when v(err_m) > 0.5

* step control as in whole.sp: trtol 20, largest step 0.2 ns
set xtrtol=20
tran 0.1n 400u 0 0.2n
rusage all > rusage.txt
write conv1024.raw

* ================================================================= conversion window and reading
meas tran vddv find v(vdd) at=50n
let half = vddv/2
* a missing valid fails this measure, and every figure rests on it
meas tran tv when v(valid_m)=0.5 rise=1
meas tran tg when v(gos_m)=0.5 rise=1
meas tran trr when v(xcore.run)=$&half rise=1 td=$&tg
meas tran trf when v(xcore.run)=$&half fall=1 td=$&trr
meas tran ter when v(xcore.eoc)=$&half rise=1 td=$&tg
let ts = tv + 1n
let reading = 0
let w = 1
foreach node rd0_m rd1_m rd2_m rd3_m rd4_m rd5_m rd6_m rd7_m rd8_m rd9_m rd10_m rd11_m rd12_m rd13_m rd14_m rd15_m
  meas tran vb find v($node) at=$&ts
  if vb > 0.5
    let reading = reading + w
  end
  let w = 2 * w
end
meas tran ovf find v(ovf_m) at=$&ts
meas tran seq_err find v(err_m) at=$&ts

* ====================================================================== edges inside RUN
let np = length(time)
let tm = time[1,np-1]
let ds = v(xcore.xosc.cks) gt half
let es = ds[1,np-1] * (1 - ds[0,np-2])
let dr = v(xcore.rout) gt half
let er = dr[1,np-1] * (1 - dr[0,np-2])
let win = (tm gt trr) * (tm lt trf)
let ns = mean(es * win) * length(win)
let nr = mean(er * win) * length(win)
let nref = mean(er * (tm gt trr) * (tm lt ter)) * length(win)
let ms = ns - 1
let mr = nr - 1
meas tran ts1 when v(xcore.xosc.cks)=$&half rise=1 td=$&trr
meas tran tsa when v(xcore.xosc.cks)=$&half rise=4 td=$&trr
meas tran tsb when v(xcore.xosc.cks)=$&half rise=$&ms td=$&trr
meas tran tr1 when v(xcore.rout)=$&half rise=1 td=$&trr
meas tran tra when v(xcore.rout)=$&half rise=4 td=$&trr
meas tran trb when v(xcore.rout)=$&half rise=$&mr td=$&trr
meas tran trl when v(xcore.rout)=$&half rise=$&nref td=$&trr

* ==================================================================================== figures
let f1 = (ms - 4)/(tsb - tsa)
let f2 = (mr - 4)/(trb - tra)
let r = f1/f2
let code_err = abs(reading - 1024 * r)
let t1s_cyc = (ts1 - trr) * f1
let t1r_cyc = (tr1 - trr) * f2
let dfs = (trf - trl) * f1
let f1_mhz = f1/1e6
let f2_mhz = f2/1e6
let conv_us = (trf - trr)/1u
let conv_ok = (code_err le 1) and (abs(nref - 1024) lt 0.5) and (ovf lt 0.5) and (seq_err lt 0.5)
print reading r nref ovf seq_err t1s_cyc t1r_cyc dfs f1_mhz f2_mhz conv_us
print code_err conv_ok
shell ps -o etimes -p $dol{PPID} | tail -n 1 | xargs echo run_time_s =
.endc
.end
