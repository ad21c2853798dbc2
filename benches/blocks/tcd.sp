* tcd: terminal-count detector: 64 and 1024 terminal counts, delta, EOC hold margin
*-------------------------------------------------------------------------------------------
* tcd.sp  ms_tcd terminal counts, stop delay and EOC hold margin
*-------------------------------------------------------------------------------------------
.include $ROOT/spice/ms_tff.spice
.include $ROOT/spice/ms_tffl.spice
.include $ROOT/spice/ms_cnt_r.spice
.include $ROOT/spice/ms_tcd.spice
.include $ROOT/spice/ms_lsh.spice

.param mode=0 npulse=70 off=0 hmode=0 hi6=0 hi9=0
.csparam vh={vdd/2}
VDD VDD 0 {vdd}
VHH VHOST 0 {vhost}
VSS VSS 0 0
* CLR high until 50 ns, GO high
VCLR clrs 0 PWL(0 {vdd} 50n {vdd} 50.05n 0)
RCLR clrs CLR 2k
VON on 0 {vdd}
RGO on GO 2k
VMD mds 0 {vdd*mode}
RMD mds MODE 2k

*---- terminal counts, stand-in counter and detector ---------------------------------------
* The ring stand-in keeps clocking after EOC, as a late ring edge would, and EOC must stay set.
VRG rgs 0 PULSE(0 {vdd*(1-hmode)} 100n 50p 50p 9.95n 20n {npulse})
RRG rgs RING 1k
* real reference chain, bits 0 to 5
XR0 RING CLR QR0 QRB0 VDD VSS ms_tff
XR1 QRB0 CLR QR1 QRB1 VDD VSS ms_tff
XR2 QRB1 CLR QR2 QR3 QR4 QR5 CQ6 CQ7 CQ8 CQ9 VDD VSS ms_cnt_r
* QR6 to QR9 from sources, all ones as the full count holds them at its 1024th edge, so a
* 1024-mode terminal count takes 64 simulated edges. The full count is slow in ngspice and was
* run once at tt outside this bench.
VH6 h6s 0 {vdd*hi6}
VH9 h9s 0 {vdd*hi9}
RH6 h6s QR6 2k
RH7 h6s QR7 2k
RH8 h6s QR8 2k
RH9 h9s QR9 2k
XCC6 CQ6 VSS cparasitic c=2f
XCC7 CQ7 VSS cparasitic c=2f
XCC8 CQ8 VSS cparasitic c=2f
XCC9 CQ9 VSS cparasitic c=2f
* ROUT is RING through a kit buffer, as ms_osc buffers its ring, so it reaches ms_tcd after RING
* reaches QR0's flip-flop: the pessimistic direction for hold.
XB ROUT RING VDD VSS sg13g2_buf_1
XT ROUT QR0 QR1 QR2 QR3 QR4 QR5 QR6 QR7 QR8 QR9 MODE GO CLR EOC RUN VDD VSS ms_tcd
CRUN RUN 0 44f ; both rings' NAND enables and the RUN wire
* EOC through an ms_lsh into a kit flip-flop's D pin on VHOST
XLE EOC EOCH VDD VHOST VSS ms_lsh
XFE FQ FQN VSS EOCH VHOST VHOST VSS sg13g2_dfrbp_1
* wire loads
XCW1 QR0 VSS cparasitic c=2f
XCW2 ROUT VSS cparasitic c=2f
XCW3 EOC VSS cparasitic c=2f
XCW4 EOCH VSS cparasitic c=2f
* driven inputs
XCI1 CLR VSS cparasitic c=5f
XCI2 RING VSS cparasitic c=1f
XCI3 GO VSS cparasitic c=1f
XCI4 MODE VSS cparasitic c=1f

*---- hold of the EOC latch, active in hmode = 1 -------------------------------------------
* A second ms_tcd with QR1 to QR5 high and MODE low. ROUT rises at 100 ns and QR0 falls at
* 100 ns + off.
VHR hrs 0 PULSE(0 {vdd*hmode} 100n 50p 50p 20n 60n 1)
RHR hrs HRB 1k
XHB HROUT HRB VDD VSS sg13g2_buf_1
VH0 h0s 0 PWL(0 {vdd} {100n+off} {vdd} {100.05n+off} 0)
RH0 h0s HQ0 2k
RH1 on HQ1 2k
XH HROUT HQ0 HQ1 HQ1 HQ1 HQ1 HQ1 VSS VSS VSS VSS VSS on CLR HEOC HRUN VDD VSS ms_tcd
CHRUN HRUN 0 44f
XLH HEOC HEOCH VDD VHOST VSS ms_lsh
CHE HEOCH 0 3f
XCI5 HQ0 VSS cparasitic c=2f
XCI6 HRB VSS cparasitic c=1f
XCI7 HQ1 VSS cparasitic c=1f

* Step control is tightened to trtol=1 (default 7) because with the default these static CMOS
* runs stopped at random edges with 'timestep too small'. One such run went through with PSP's
* gate current switched off in a copy of the models.
.option method=gear reltol=1e-3 trtol=1
.save v(ROUT) v(RING) v(QR0) v(EOC) v(RUN) v(HROUT) v(HQ0) v(HEOC)

.control
*---- 64 mode, 70 edges at 50 MHz ----------------------------------------------------------
alterparam mode=0
alterparam npulse=70
alterparam hmode=0
reset
tran 0.2n 1.6u uic
* ROUT rising edges up to EOC's rise, 64 to pass
meas tran teoc when v(eoc)=$&vh rise=1
let b = v(rout) gt vh
let n = length(b)
let tt = time[1,n-1]
let rr = ((b[1,n-1] - b[0,n-2]) gt 0) * (tt le teoc)
let e64 = mean(rr)*(n-1)
* ROUT's 64th rising edge to RUN falling and to QR0 falling, at ms_tcd's pins. arm_fall_ps is
* one ms_tff clock-to-output less the ROUT buffer's delay.
meas tran trout when v(rout)=$&vh rise=64
meas tran trun when v(run)=$&vh fall=1
meas tran tq0 when v(qr0)=$&vh fall=1 td=$&trout
meas tran tring when v(ring)=$&vh rise=64
meas tran veoc find v(eoc) at=1.55u
let delta64_ps = (trun - trout)*1e12
let arm_fall_ps = (tq0 - trout)*1e12
let tff_tcq_ps = (tq0 - tring)*1e12
let held64 = veoc gt vh
echo "eoc64_edge = $&e64"
echo "eoc64_held = $&held64"
echo "delta64_ps = $&delta64_ps"
echo "tff_tcq_ps = $&tff_tcq_ps"
echo "arm_fall_ps = $&arm_fall_ps"
set armfall = "$&arm_fall_ps"
destroy all

*---- 1024 mode, 1110 must not arm, 1111 arms on the 64th edge -----------------------------
alterparam mode=1
alterparam hi6=1
alterparam hi9=0
reset
tran 0.2n 1.6u uic
meas tran veoc find v(eoc) at=1.55u
let eoc1024_false = veoc gt vh
echo "eoc1024_false = $&eoc1024_false"
destroy all
alterparam hi9=1
reset
tran 0.2n 1.6u uic
meas tran teoc when v(eoc)=$&vh rise=1
let b = v(rout) gt vh
let n = length(b)
let tt = time[1,n-1]
let rr = ((b[1,n-1] - b[0,n-2]) gt 0) * (tt le teoc)
let e1024 = mean(rr)*(n-1)
meas tran trout when v(rout)=$&vh rise=64
meas tran trun when v(run)=$&vh fall=1
meas tran veoc find v(eoc) at=1.55u
let delta1024_ps = (trun - trout)*1e12
let held1024 = veoc gt vh
echo "eoc1024_edge = $&e1024"
echo "eoc1024_held = $&held1024"
echo "delta1024_ps = $&delta1024_ps"
destroy all

*---- hold, bisection on the QR0 fall offset -----------------------------------------------
* Twelve steps over -20 to +10 ns find the earliest QR0 fall that still lets EOC set. hold_ps is
* that offset at the pins, and stays at 1 s (a failure) if no offset sets EOC.
alterparam mode=0
alterparam hi6=0
alterparam hi9=0
alterparam npulse=1
alterparam hmode=1
set lo = -20e-9
set hi = 10e-9
set hold = 1
repeat 12
  let mid = ($lo + $hi)/2
  alterparam off = $&mid
  reset
  tran 0.05n 140n uic
  meas tran he find v(heoc) at=139n
  meas tran thr when v(hrout)=$&vh rise=1 td=90n
  meas tran th0 when v(hq0)=$&vh fall=1 td=60n
  let dd = th0 - thr
  if he gt vh
    set hi = "$&mid"
    set hold = "$&dd"
  else
    set lo = "$&mid"
  end
  destroy all
end
* hold_margin_ps must be positive
let hold_ps = $hold*1e12
let hold_margin_ps = $armfall - hold_ps
echo "hold_ps = $&hold_ps"
echo "hold_margin_ps = $&hold_margin_ps"
.endc
.end
