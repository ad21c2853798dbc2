* cnt_ovf: ms_cnt_s through 4096 carries: the sticky overflow bit 14
*
* ms_cnt_s alone, its CKB (bit 1's QB in the design) driven from a source (1 ns edges, through
* 1 kOhm) for 4100 rising edges at 40 MHz: bits 2..13 count CKB's rising edges and carry out
* of bit 13 on the 4096th, which must set Q14 (ms_ovf) and leave it set while bits 2..13 wrap.
* Q14 drives an ms_lsh (its output loaded with 3 fF for the kit flip-flop's D pin); Q2..Q13
* carry 2 fF of wire each (their shifters are in cnt.sp; here they would only lengthen a run
* that already takes about an hour at tt: ~4100 edges at ~1 s of ngspice each). CLR high
* until 50 ns through 2 kOhm; the transient starts from zero node voltages (uic) under CLR.
*
* Pass (ovf_ok = 1): 5 ns before the 4096th edge bits 2..13 read 4095 and Q14 = 0; at the end
* (after 4100 edges) Q14 = 1 and bits 2..13 read 4 (wrapped).
*
.include $ROOT/spice/ms_tffl.spice
.include $ROOT/spice/ms_ovf.spice
.include $ROOT/spice/ms_cnt_s.spice
.include $ROOT/spice/ms_lsh.spice

.csparam vh={vdd/2}
VDD VDD 0 {vdd}
VHH VHOST 0 {vhost}
VSS VSS 0 0
VCLR clrs 0 PWL(0 {vdd} 50n {vdd} 50.05n 0)
RCLR clrs CLR 2k
VCO cos 0 PULSE(0 {vdd} 100n 1n 1n 11.5n 25n 4100)
RCO cos CKO 1k
XO CKO CLR QO2 QO3 QO4 QO5 QO6 QO7 QO8 QO9 QO10 QO11 QO12 QO13 QO14 VDD VSS ms_cnt_s
XL QO14 H14 VDD VHOST VSS ms_lsh
CH14 H14 0 3f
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

* trtol=1 (a tighter truncation-error step control than the default 7): with the default,
* runs of these static CMOS blocks stopped at random edges with 'timestep too small'; one such
* run went through with PSP's gate current switched off in a scratch copy of the models.
.option method=gear reltol=1e-3 trtol=1
.save v(QO2) v(QO3) v(QO4) v(QO5) v(QO6) v(QO7) v(QO8) v(QO9) v(QO10) v(QO11) v(QO12) v(QO13)
+ v(QO14)

.control
tran 5n 102.8u uic
* the 4096th rising edge starts at 100 ns + 4095 x 25 ns = 102.475 us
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
