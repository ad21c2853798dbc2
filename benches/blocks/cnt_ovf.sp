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
* CKB stands for bit 1's QB, 4100 rising edges at 62.5 MHz. The real CKB is at most a quarter
* of the fastest sensing ring (about 33 MHz at ff_cold); 16 ns keeps the run inside its time at
* the 0.2 ns step bound, and bit 2 switches 3.5 ns after an edge, within the 8 ns high phase.
VCO cos 0 PULSE(0 {vdd} 100n 1n 1n 7n 16n 4100)
RCO cos CKO 1k
XO CKO CLR QO2 QO3 QO4 QO5 QO6 QO7 QO8 QO9 QO10 QO11 QO12 QO13 QO14 VDD VSS ms_cnt_s
* Q14 alone drives an ms_lsh, into 3 fF for the kit flip-flop's D pin. The other bits carry
* wire only, since their shifters would lengthen a run that already takes over an hour at tt.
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

* Largest step 0.2 ns. With ngspice's default bound (tstep, 5 ns) the step grew to 1 to 2 ns
* once bit 2 had settled, the next stage's toggle fell inside one, and after Newton failed no
* smaller step converged. ngspice then names CLR, which sits near 0 V with a 1 uV tolerance.
.option method=gear reltol=1e-3
.save v(QO2) v(QO3) v(QO4) v(QO5) v(QO6) v(QO7) v(QO8) v(QO9) v(QO10) v(QO11) v(QO12) v(QO13)
+ v(QO14) v(CKO)

.control
* from zero node voltages under CLR
tran 5n 65.8u 0 0.2n uic

* The 4096th rising edge starts at 100 ns + 4095 x 16 ns = 65.62 us and the last one at
* 65.684 us. Just before the 4096th, bits 2 to 13 must read 4095 with Q14 low, and at the end
* 4 (wrapped) with Q14 high from 65.7 us to the end.
let cb = 0
let ce = 0
let k = 2
while k lt 14
  meas tran vq find v(qo$&k) at=65.615u
  let cb = cb + (vq gt vh)*(2^(k-2))
  meas tran vq find v(qo$&k) at=65.79u
  let ce = ce + (vq gt vh)*(2^(k-2))
  let k = k + 1
end
meas tran q14b find v(qo14) at=65.615u
meas tran q14e find v(qo14) at=65.79u
meas tran q14_early max v(qo14) from=0.2u to=65.615u
meas tran q14_set when v(qo14)=vh rise=1
meas tran q14_held min v(qo14) from=65.7u to=65.79u
let ovf_delay_ns = (q14_set - 65.62u)*1e9
echo "ovf_before_low = $&cb"
echo "ovf_after_low = $&ce"
echo "ovf_delay_ns = $&ovf_delay_ns"
let ovf_ok = (abs(cb - 4095) lt 0.5) and (q14b lt vh) and (q14_early lt vh) and (q14e gt vh) and (q14_held gt vh) and (abs(ce - 4) lt 0.5)
echo "ovf_ok = $&ovf_ok"

* waveform of the clock and bits 2, 3, 13 and 14, for reading across the overflow
set wr_singlescale
wrdata cnt_ovf_bits.txt v(cko) v(qo2) v(qo3) v(qo13) v(qo14)
.endc
.end
