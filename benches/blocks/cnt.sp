* cnt: ripple counters ms_cnt_s and ms_cnt_r counting real clock trains
*
* A. Sensing chain as built: ms_tff (bit 0) and ms_tff (bit 1), then ms_cnt_s (bits 2..14),
*    clocked by a ring stand-in (pulse source, 50 ps edges, 1 kOhm) for 300 rising edges at
*    50 MHz. Every count bit drives an ms_lsh (its output loaded with 3 fF for the kit
*    flip-flop's D pin plus wire). Reference chain as built: two ms_tff, then ms_cnt_r (bits
*    2..9), 200 rising edges at 33 MHz; its bits drive a real ms_tcd (MODE = 1, GO = 1).
*    Pass: the counts read 300 and 200 after the last edge.
* The sticky overflow (4096 carries) is in cnt_ovf.sp. CLR high until 50 ns through 2 kOhm.
* The transient starts from zero node voltages (uic) under CLR.
*
.include $ROOT/spice/ms_tff.spice
.include $ROOT/spice/ms_tffl.spice
.include $ROOT/spice/ms_ovf.spice
.include $ROOT/spice/ms_cnt_s.spice
.include $ROOT/spice/ms_cnt_r.spice
.include $ROOT/spice/ms_tcd.spice
.include $ROOT/spice/ms_lsh.spice

.csparam vh={vdd/2}
VDD VDD 0 {vdd}
VHH VHOST 0 {vhost}
VSS VSS 0 0
VCLR clrs 0 PWL(0 {vdd} 50n {vdd} 50.05n 0)
RCLR clrs CLR 2k
VON on 0 {vdd}
RGO on GO 2k
RMD on MODE 2k

* --- A: sensing chain, 300 edges at 50 MHz
VCS css 0 PULSE(0 {vdd} 100n 50p 50p 9.95n 20n 300)
RCS css CKS 1k
XS0 CKS CLR QS0 QSB0 VDD VSS ms_tff
XS1 QSB0 CLR QS1 QSB1 VDD VSS ms_tff
XS2 QSB1 CLR QS2 QS3 QS4 QS5 QS6 QS7 QS8 QS9 QS10 QS11 QS12 QS13 QS14 VDD VSS ms_cnt_s
XL0 QS0 H0 VDD VHOST VSS ms_lsh
XL1 QS1 H1 VDD VHOST VSS ms_lsh
XL2 QS2 H2 VDD VHOST VSS ms_lsh
XL3 QS3 H3 VDD VHOST VSS ms_lsh
XL4 QS4 H4 VDD VHOST VSS ms_lsh
XL5 QS5 H5 VDD VHOST VSS ms_lsh
XL6 QS6 H6 VDD VHOST VSS ms_lsh
XL7 QS7 H7 VDD VHOST VSS ms_lsh
XL8 QS8 H8 VDD VHOST VSS ms_lsh
XL9 QS9 H9 VDD VHOST VSS ms_lsh
XL10 QS10 H10 VDD VHOST VSS ms_lsh
XL11 QS11 H11 VDD VHOST VSS ms_lsh
XL12 QS12 H12 VDD VHOST VSS ms_lsh
XL13 QS13 H13 VDD VHOST VSS ms_lsh
XL14 QS14 H14 VDD VHOST VSS ms_lsh
CH0 H0 0 3f
CH1 H1 0 3f
CH2 H2 0 3f
CH3 H3 0 3f
CH4 H4 0 3f
CH5 H5 0 3f
CH6 H6 0 3f
CH7 H7 0 3f
CH8 H8 0 3f
CH9 H9 0 3f
CH10 H10 0 3f
CH11 H11 0 3f
CH12 H12 0 3f
CH13 H13 0 3f
CH14 H14 0 3f

* --- A: reference chain, 200 edges at 33 MHz, into the terminal-count detector
VCR crs 0 PULSE(0 {vdd} 100n 50p 50p 14.95n 30n 200)
RCR crs CKR 1k
XR0 CKR CLR QR0 QRB0 VDD VSS ms_tff
XR1 QRB0 CLR QR1 QRB1 VDD VSS ms_tff
XR2 QRB1 CLR QR2 QR3 QR4 QR5 QR6 QR7 QR8 QR9 VDD VSS ms_cnt_r
XT ROUT QR0 QR1 QR2 QR3 QR4 QR5 QR6 QR7 QR8 QR9 MODE GO CLR EOC RUN VDD VSS ms_tcd
RRO CKR ROUT 1k
CRUN RUN 0 20f

* wire on the count bits (~20 um each)
XCS0 QS0 VSS cparasitic c=2f
XCS1 QS1 VSS cparasitic c=2f
XCR0 QR0 VSS cparasitic c=2f
XCR1 QR1 VSS cparasitic c=2f
* wire on the driven inputs
XCI1 CLR VSS cparasitic c=5f
XCI2 CKS VSS cparasitic c=1f
XCI3 CKR VSS cparasitic c=1f
XCI5 ROUT VSS cparasitic c=1f
XCI6 GO VSS cparasitic c=1f
XCI7 MODE VSS cparasitic c=1f

* trtol=1 (a tighter truncation-error step control than the default 7): with the default,
* runs of these static CMOS blocks stopped at random edges with 'timestep too small'; one such
* run went through with PSP's gate current switched off in a scratch copy of the models.
.option method=gear reltol=1e-3 trtol=1
.save v(QS0) v(QS1) v(QS2) v(QS3) v(QS4) v(QS5) v(QS6) v(QS7) v(QS8) v(QS9) v(QS10) v(QS11)
+ v(QS12) v(QS13) v(QS14) v(QR0) v(QR1) v(QR2) v(QR3) v(QR4) v(QR5) v(QR6) v(QR7) v(QR8) v(QR9)

.control
tran 1n 8u uic
* A: counts after the last edges (sensing ends at 6.1 us, reference at 6.1 us)
let cs = 0
let cr = 0
let k = 0
while k lt 15
  meas tran vq find v(qs$&k) at=7.9u
  let cs = cs + (vq gt vh)*(2^k)
  let k = k + 1
end
let k = 0
while k lt 10
  meas tran vq find v(qr$&k) at=7.9u
  let cr = cr + (vq gt vh)*(2^k)
  let k = k + 1
end
echo "count_s = $&cs"
echo "count_r = $&cr"
let count_ok = (abs(cs - 300) lt 0.5) and (abs(cr - 200) lt 0.5)
echo "count_ok = $&count_ok"
.endc
.end
