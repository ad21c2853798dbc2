* cnt_ovf: ms_cnt_s through 4096 carries: the sticky overflow bit 14
*-------------------------------------------------------------------------------------------
* cnt_ovf.sp  sticky overflow of ms_cnt_s after 4096 carries
*-------------------------------------------------------------------------------------------
.include $ROOT/spice/ms_tffl.spice
.include $ROOT/spice/ms_ovf.spice
.include $ROOT/spice/ms_cnt_s.spice
.include $ROOT/spice/ms_lsh.spice

.csparam vh={vdd/2}
VDD VDD 0 {vdd}
VHH VHOST 0 {vhost}
VSS VSS 0 0
* CLR high until 50 ns
VCLR clrs 0 PWL(0 {vdd} 50n {vdd} 50.05n 0)
RCLR clrs CLR 2k
* CKB stands for bit 1's QB, 4100 rising edges at 40 MHz
VCO cos 0 PULSE(0 {vdd} 100n 1n 1n 11.5n 25n 4100)
RCO cos CKO 1k
XO CKO CLR QO2 QO3 QO4 QO5 QO6 QO7 QO8 QO9 QO10 QO11 QO12 QO13 QO14 VDD VSS ms_cnt_s
* Q14 alone drives an ms_lsh, into 3 fF for the kit flip-flop's D pin. The other bits carry
* wire only, since their shifters would lengthen a run that already takes about an hour at tt
* (about 1 s of ngspice an edge).
XL QO14 H14 VDD VHOST VSS ms_lsh
CH14 H14 0 3f
* wire loads
XCW2 QO2 VSS cparasitic c=2f
XCW3 QO3 VSS cparasitic c=2f
XCW4 QO4 VSS cparasitic c=2f
XCW5 QO5 VSS cparasitic c=2f
XCW6 QO6 VSS cparasitic c=2f
XCW7 QO7 VSS cparasitic c=2f
XCW8 QO8 VSS cparasitic c=2f
XCW9 QO9 VSS cparasitic c=2f
XCW10 QO10 VSS cparasitic c=2f
XCW11 QO11 VSS cparasitic c=2f
XCW12 QO12 VSS cparasitic c=2f
XCW13 QO13 VSS cparasitic c=2f
XCW14 QO14 VSS cparasitic c=2f
XCI1 CLR VSS cparasitic c=5f
XCI2 CKO VSS cparasitic c=1f

* Step control is tightened to trtol=1 (default 7) because with the default these static CMOS
* runs stopped at random edges with 'timestep too small'. One such run went through with PSP's
* gate current switched off in a copy of the models.
.option method=gear reltol=1e-3 trtol=1
.save v(QO2) v(QO3) v(QO4) v(QO5) v(QO6) v(QO7) v(QO8) v(QO9) v(QO10) v(QO11) v(QO12) v(QO13)
+ v(QO14)

.control
* from zero node voltages under CLR
tran 5n 102.8u uic

* The 4096th rising edge starts at 100 ns + 4095 x 25 ns = 102.475 us. Just before it bits 2 to
* 13 must read 4095 with Q14 low, and at the end 4 (wrapped) with Q14 high.
let cb = 0
let ce = 0
let k = 2
while k lt 14
  meas tran vq find v(qo$&k) at=102.47u
  let cb = cb + (vq gt vh)*(2^(k-2))
  meas tran vq find v(qo$&k) at=102.79u
  let ce = ce + (vq gt vh)*(2^(k-2))
  let k = k + 1
end
meas tran q14b find v(qo14) at=102.47u
meas tran q14e find v(qo14) at=102.79u
echo "ovf_before_low = $&cb"
echo "ovf_after_low = $&ce"
let ovf_ok = (abs(cb - 4095) lt 0.5) and (q14b lt vh) and (q14e gt vh) and (abs(ce - 4) lt 0.5)
echo "ovf_ok = $&ovf_ok"
.endc
.end
