* cnt: ripple counters ms_cnt_s and ms_cnt_r counting real clock trains
*-------------------------------------------------------------------------------------------
* cnt.sp  both ripple counters against real clock trains
*-------------------------------------------------------------------------------------------
* The sticky overflow after 4096 carries is checked in cnt_ovf.sp.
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
* CLR high until 50 ns, GO and MODE high
VCLR clrs 0 PWL(0 {vdd} 50n {vdd} 50.05n 0)
RCLR clrs CLR 2k
VON on 0 {vdd}
RGO on GO 2k
RMD on MODE 2k

*---- sensing chain, 300 edges at 50 MHz ---------------------------------------------------
* ring stand-in, 50 ps edges
VCS css 0 PULSE(0 {vdd} 100n 50p 50p 9.95n 20n 300)
RCS css CKS 1k
* bits 0 and 1, then bits 2 to 14
XS0 CKS CLR QS0 QSB0 VDD VSS ms_tff
XS1 QSB0 CLR QS1 QSB1 VDD VSS ms_tff
XS2 QSB1 CLR QS2 QS3 QS4 QS5 QS6 QS7 QS8 QS9 QS10 QS11 QS12 QS13 QS14 VDD VSS ms_cnt_s
* each bit into an ms_lsh, 3 fF for the kit flip-flop's D pin and wire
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

*---- reference chain, 200 edges at 33 MHz, into ms_tcd ------------------------------------
VCR crs 0 PULSE(0 {vdd} 100n 50p 50p 14.95n 30n 200)
RCR crs CKR 1k
XR0 CKR CLR QR0 QRB0 VDD VSS ms_tff
XR1 QRB0 CLR QR1 QRB1 VDD VSS ms_tff
XR2 QRB1 CLR QR2 QR3 QR4 QR5 QR6 QR7 QR8 QR9 VDD VSS ms_cnt_r
XT ROUT QR0 QR1 QR2 QR3 QR4 QR5 QR6 QR7 QR8 QR9 MODE GO CLR EOC RUN VDD VSS ms_tcd
RRO CKR ROUT 1k
CRUN RUN 0 20f

*---- wire loads ---------------------------------------------------------------------------
* as in ms_core: count bits about 100 um to their shifters, reference bits about 60 um to ms_tcd
XCS0 QS0 VSS cparasitic c=10f
XCS1 QS1 VSS cparasitic c=10f
XCR0 QR0 VSS cparasitic c=6f
XCR1 QR1 VSS cparasitic c=6f
XCS2 QS2 VSS cparasitic c=10f
XCS3 QS3 VSS cparasitic c=10f
XCS4 QS4 VSS cparasitic c=10f
XCS5 QS5 VSS cparasitic c=10f
XCS6 QS6 VSS cparasitic c=10f
XCS7 QS7 VSS cparasitic c=10f
XCS8 QS8 VSS cparasitic c=10f
XCS9 QS9 VSS cparasitic c=10f
XCS10 QS10 VSS cparasitic c=10f
XCS11 QS11 VSS cparasitic c=10f
XCS12 QS12 VSS cparasitic c=10f
XCS13 QS13 VSS cparasitic c=10f
XCS14 QS14 VSS cparasitic c=10f
XCR2 QR2 VSS cparasitic c=6f
XCR3 QR3 VSS cparasitic c=6f
XCR4 QR4 VSS cparasitic c=6f
XCR5 QR5 VSS cparasitic c=6f
XCR6 QR6 VSS cparasitic c=6f
XCR7 QR7 VSS cparasitic c=6f
XCR8 QR8 VSS cparasitic c=6f
XCR9 QR9 VSS cparasitic c=6f
* driven inputs; CLR about 500 um along both counters
XCI1 CLR VSS cparasitic c=50f
XCI2 CKS VSS cparasitic c=1f
XCI3 CKR VSS cparasitic c=1f
XCI5 ROUT VSS cparasitic c=1f
XCI6 GO VSS cparasitic c=1f
XCI7 MODE VSS cparasitic c=1f

* Step control is tightened to trtol=1 (default 7) because with the default these static CMOS
* runs stopped at random edges with 'timestep too small'. One such run went through with PSP's
* gate current switched off in a copy of the models.
.option method=gear reltol=1e-3 trtol=1
.save v(QS0) v(QS1) v(QS2) v(QS3) v(QS4) v(QS5) v(QS6) v(QS7) v(QS8) v(QS9) v(QS10) v(QS11)
+ v(QS12) v(QS13) v(QS14) v(QR0) v(QR1) v(QR2) v(QR3) v(QR4) v(QR5) v(QR6) v(QR7) v(QR8) v(QR9)

.control
* from zero node voltages under CLR
tran 1n 8u uic

* counts after the last edges at 6.1 us, pass at 300 and 200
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
