* lsd: ms_lsd host-to-sensor buffer driving the real CLR fan-out
*-------------------------------------------------------------------------------------------
* lsd.sp  ms_lsd driving the whole CLR fan-out
*-------------------------------------------------------------------------------------------
.include $ROOT/spice/ms_tff.spice
.include $ROOT/spice/ms_tffl.spice
.include $ROOT/spice/ms_ovf.spice
.include $ROOT/spice/ms_cnt_s.spice
.include $ROOT/spice/ms_cnt_r.spice
.include $ROOT/spice/ms_tcd.spice
.include $ROOT/spice/ms_lsd.spice

.csparam vh={vdd/2}
.csparam vhh={vhost/2}
.csparam v10={0.1*vdd}
.csparam v90={0.9*vdd}
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd} ; ms_lsd on its own source
VHH VHOST 0 {vhost}
VSS VSS 0 0
* IN from a kit buffer on VHOST: high 0.1-2 us (CLR asserted), low 2-4 us, high from 4 us
VIN ins 0 PWL(0 0 0.1u 0 0.10005u {vhost} 2u {vhost} 2.00005u 0 4u 0 4.00005u {vhost})
RIN ins BIN 1k
XB IN BIN VHOST VSS sg13g2_buf_1
XD IN CLR VDDL VSS ms_lsd
XCW CLR VSS cparasitic c=50f ; ~500 um of wire

*---- CLR fan-out --------------------------------------------------------------------------
* Every CLR pin of the core (both counters, the rings' four ms_tff and the 27 flip-flops of
* ms_tcd). The clocks idle low but for three edges on the sensing counter between the two
* clears, which the second clear must undo.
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

* Step control is tightened to trtol=1 (default 7) because with the default these static CMOS
* runs stopped at random edges with 'timestep too small'. One such run went through with PSP's
* gate current switched off in a copy of the models.
.option method=gear reltol=1e-3 trtol=1
.save v(IN) v(CLR) v(QS2) v(QS3) i(VDDL)
.control
* from zero node voltages under CLR
tran 0.5n 6u uic

* delays IN 50 % (of VHOST) to CLR 50 % (of VDD), CLR 10-90 % edges
meas tran tpr_s trig v(IN) val=$&vhh td=3.9u rise=1 targ v(CLR) val=$&vh td=3.9u rise=1
meas tran tpf_s trig v(IN) val=$&vhh td=1.9u fall=1 targ v(CLR) val=$&vh td=1.9u fall=1
meas tran tr_s trig v(CLR) val=$&v10 td=3.9u rise=1 targ v(CLR) val=$&v90 td=3.9u rise=1
meas tran tf_s trig v(CLR) val=$&v90 td=1.9u fall=1 targ v(CLR) val=$&v10 td=1.9u fall=1
* ms_lsd's VDD current over the last 0.5 us of each hold
meas tran id_hi avg i(VDDL) from=1.5u to=1.99u
meas tran id_lo avg i(VDDL) from=3.5u to=3.99u
* sensing bit 2 set before the second clear and cleared after it
meas tran q2a find v(QS2) at=3.9u
meas tran q2b find v(QS2) at=5.9u

* figures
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
