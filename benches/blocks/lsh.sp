* lsh: ms_lsh up-shifter: both edges, delay, static current on both rails in both states
*-------------------------------------------------------------------------------------------
* lsh.sp  ms_lsh edges, delay and static current on both rails
*-------------------------------------------------------------------------------------------
.include $ROOT/spice/ms_tffl.spice
.include $ROOT/spice/ms_lsh.spice

.csparam vhx={vhost}
.csparam vh={vdd/2}
.csparam vhh={vhost/2}
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd} ; ms_lsh's VDD
VHH VHOST 0 {vhost} ; ms_lsh's VHOST
VHF VHF 0 {vhost} ; the flip-flop's own, not counted
VSS VSS 0 0
* clear to 100 ns (IN low), CK rising at 2 us (IN high) and at 6 us (IN low)
VCLR clrs 0 PWL(0 {vdd} 100n {vdd} 100.05n 0)
RCLR clrs CLR 2k
VCK cks 0 PWL(0 0 2u 0 2.00005u {vdd} 4u {vdd} 4.00005u 0 6u 0 6.00005u {vdd})
RCK cks CK 1k
* IN is a real counter bit, so it has that stage's drive and ms_lsh loads that stage
XD CK CLR IN INB VDD VSS ms_tffl
XL IN OUT VDDL VHOST VSS ms_lsh
* OUT into a kit flip-flop's D pin on VHOST
XF FQ FQN VSS OUT VHF VHF VSS sg13g2_dfrbp_1
* wire loads
XCW1 IN VSS cparasitic c=2f
XCW2 OUT VSS cparasitic c=2f
XCW3 INB VSS cparasitic c=0.5f
XCW4 CLR VSS cparasitic c=2f
XCW5 CK VSS cparasitic c=0.5f

* Step control is tightened to trtol=1 (default 7) because with the default these static CMOS
* runs stopped at random edges with 'timestep too small'. One such run went through with PSP's
* gate current switched off in a copy of the models.
.option method=gear reltol=1e-3 trtol=1
.save v(IN) v(OUT) i(VHH) i(VDDL)
.control
* from zero node voltages under CLR
tran 0.5n 8u uic

* delays IN 50 % (of VDD) to OUT 50 % (of VHOST)
meas tran tpr_s trig v(IN) val=$&vh td=1.9u rise=1 targ v(OUT) val=$&vhh td=1.9u rise=1
meas tran tpf_s trig v(IN) val=$&vh td=5.9u fall=1 targ v(OUT) val=$&vhh td=5.9u fall=1
* static currents over the last 0.5 us of each 2 us hold
meas tran ih_lo avg i(VHH) from=1.5u to=1.99u
meas tran ih_hi avg i(VHH) from=5.5u to=5.99u
meas tran ih_lo2 avg i(VHH) from=7.5u to=7.99u
meas tran id_lo avg i(VDDL) from=1.5u to=1.99u
meas tran id_hi avg i(VDDL) from=5.5u to=5.99u
* peak VHOST current at the edges, the contention while MN2 overcomes the mirror
meas tran ih_pk min i(VHH) from=2u to=2.2u
meas tran ih_pk2 min i(VHH) from=6u to=6.2u
* output levels
meas tran out_hi find v(OUT) at=5.9u
meas tran out_lo find v(OUT) at=7.9u

* figures
let tpr_ps = tpr_s*1e12
let tpf_ps = tpf_s*1e12
let la = -1e9*ih_lo
let lb = -1e9*ih_lo2
let ih_lo_na = la*(la ge lb) + lb*(lb gt la)
let ih_hi_na = -1e9*ih_hi
let id_lo_na = -1e9*id_lo
let id_hi_na = -1e9*id_hi
let pa = -1e6*ih_pk
let pb = -1e6*ih_pk2
let peak_ih_ua = pa*(pa ge pb) + pb*(pb gt pa)
let levels_ok = (out_hi gt 0.9*vhx) and (out_lo lt 0.1*vhx)
echo "tpr_ps = $&tpr_ps"
echo "tpf_ps = $&tpf_ps"
echo "ih_lo_na = $&ih_lo_na"
echo "ih_hi_na = $&ih_hi_na"
echo "id_lo_na = $&id_lo_na"
echo "id_hi_na = $&id_hi_na"
echo "peak_ih_ua = $&peak_ih_ua"
echo "levels_ok = $&levels_ok"
.endc
.end
