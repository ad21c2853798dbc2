* lsd: ms_lsd host-to-sensor buffer driving the real CLR fan-out
*
* IN comes from a kit sg13g2_buf_1 on VHOST, itself driven by a source through 1 kOhm with
* 50 ps edges. OUT drives the CLR pins of everything CLR reaches: ms_cnt_s, ms_cnt_r, four
* ms_tff (the rings' bits 0 and 1) and ms_tcd (27 flip-flops), plus 50 fF of wire (~500 um);
* their clocks idle low. ms_lsd has its own VDD source. Starts from zero node voltages (uic).
*
* Sequence: IN high 0.1-2 us (CLR asserted), low 2-4 us, high again from 4 us.
* Figures: tpr_ps / tpf_ps = IN 50 % (of VHOST) to OUT 50 % (of VDD), rising / falling;
* tr_ps / tf_ps = OUT 10-90 % rise / 90-10 % fall; id_lo_na / id_hi_na = ms_lsd's VDD
* current with IN low / high (last 0.5 us of each hold); clr_ok = 1 when sensing bit 2 (set
* by three clocks between the clears) reads 1 before the second clear and 0 after it.
*
.include $ROOT/spice/ms_tff.spice
.include $ROOT/spice/ms_tffl.spice
.include $ROOT/spice/ms_ovf.spice
.include $ROOT/spice/ms_cnt_s.spice
.include $ROOT/spice/ms_cnt_r.spice
.include $ROOT/spice/ms_tcd.spice
.include $ROOT/spice/ms_lsd.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.csparam vh={vdd/2}
.csparam vhh={vhost/2}
.csparam v10={0.1*vdd}
.csparam v90={0.9*vdd}
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}
VHH VHOST 0 {vhost}
VSS VSS 0 0
VIN ins 0 PWL(0 0 0.1u 0 0.10005u {vhost} 2u {vhost} 2.00005u 0 4u 0 4.00005u {vhost})
RIN ins BIN 1k
XB IN BIN VHOST VSS sg13g2_buf_1
XD IN CLR VDDL VSS ms_lsd
XCW CLR VSS cparasitic c=50f

* the CLR fan-out; the clocks idle low except for a few edges on the sensing counter between
* the two clears, which must be undone by the second
VCK cks 0 PULSE(0 {vdd} 2.2u 50p 50p 40n 80n 3)
RCK cks CKS 1k
XCI1 CKS VSS cparasitic c=1f
VZ z 0 0
XC1 CKS CLR QS2 QS3 QS4 QS5 QS6 QS7 QS8 QS9 QS10 QS11 QS12 QS13 QS14 VDD VSS ms_cnt_s
XC2 z CLR QR2 QR3 QR4 QR5 QR6 QR7 QR8 QR9 VDD VSS ms_cnt_r
XF0 z CLR F0 FB0 VDD VSS ms_tff
XF1 z CLR F1 FB1 VDD VSS ms_tff
XF2 z CLR F2 FB2 VDD VSS ms_tff
XF3 z CLR F3 FB3 VDD VSS ms_tff
XT z z z z z z z z z z z z z CLR EOC RUN VDD VSS ms_tcd

* trtol=1 (a tighter truncation-error step control than the default 7): with the default,
* runs of these static CMOS blocks stopped at random edges with 'timestep too small'; one such
* run went through with PSP's gate current switched off in a scratch copy of the models.
.option method=gear reltol=1e-3 trtol=1
.save v(IN) v(CLR) v(QS2) v(QS3) i(VDDL)
.control
tran 0.5n 6u uic
meas tran tpr_s trig v(IN) val=$&vhh td=3.9u rise=1 targ v(CLR) val=$&vh td=3.9u rise=1
meas tran tpf_s trig v(IN) val=$&vhh td=1.9u fall=1 targ v(CLR) val=$&vh td=1.9u fall=1
meas tran tr_s trig v(CLR) val=$&v10 td=3.9u rise=1 targ v(CLR) val=$&v90 td=3.9u rise=1
meas tran tf_s trig v(CLR) val=$&v90 td=1.9u fall=1 targ v(CLR) val=$&v10 td=1.9u fall=1
meas tran id_hi avg i(VDDL) from=1.5u to=1.99u
meas tran id_lo avg i(VDDL) from=3.5u to=3.99u
meas tran q2a find v(QS2) at=3.9u
meas tran q2b find v(QS2) at=5.9u
let tpr_ps = tpr_s*1e12
let tpf_ps = tpf_s*1e12
let tr_ps = tr_s*1e12
let tf_ps = tf_s*1e12
let id_lo_na = -1e9*id_lo
let id_hi_na = -1e9*id_hi
let clr_ok = (q2a gt vh) and (q2b lt vh)
echo "tpr_ps = $&tpr_ps"
echo "tpf_ps = $&tpf_ps"
echo "tr_ps = $&tr_ps"
echo "tf_ps = $&tf_ps"
echo "id_lo_na = $&id_lo_na"
echo "id_hi_na = $&id_hi_na"
echo "clr_ok = $&clr_ok"
.endc
.end
