* tff: ms_tff toggle rate, clock-to-output, clear and static hold (the first counter stages)
*-------------------------------------------------------------------------------------------
* tff.sp  first counter stages, toggle rate, clear and hold
*-------------------------------------------------------------------------------------------
.include $ROOT/spice/ms_tff.spice
.include $ROOT/spice/ms_tffl.spice
.include $ROOT/spice/ms_lsh.spice

.param per=50n tr=50p mode=0
* each mode moves the other mode's source breakpoints beyond the end of its runs
.param toff={(1-mode)*10m}
.csparam vh={vdd/2}
VDD VDD 0 {vdd}
VHH VHOST 0 {vhost}
VSS VSS 0 0

*---- sources, mode 0 a clock burst, mode 1 clear and hold ---------------------------------
* CLR high until 20 ns in mode 0, pulsed at 0-20, 200-210 and 400-410 ns in mode 1
VCLR clrs 0 PWL(0 {vdd} 20n {vdd} 20.05n 0 {toff+200n} 0 {toff+200.05n} {vdd} {toff+210n} {vdd}
+ {toff+210.05n} 0 {toff+400n} 0 {toff+400.05n} {vdd} {toff+410n} {vdd} {toff+410.05n} 0)
RCLR clrs CLR 2k
* CK bursts 21 clocks of period per in mode 0. In mode 1 it rises at 100 ns (Q0 -> 1), is high
* over the clear at 200 ns, rises at 350 ns (Q0 -> 1), is low over the clear at 400 ns, rises at
* 500 ns (Q0 -> 1), 560 ns (Q0 -> 0, Q1 -> 1) and 600 ns (Q0 -> 1), then is held high for 1 ms
* and low for 1 ms.
VCKB ckb0 0 PULSE(0 {vdd} {30n+per/2+mode*10m} {tr} {tr} {per/2-tr} {per} 21)
VCKS cks ckb0 PWL(0 0 {toff+100n} 0 {toff+100.05n} {vdd} {toff+300n} {vdd} {toff+300.05n} 0
+ {toff+350n} 0 {toff+350.05n} {vdd} {toff+380n} {vdd} {toff+380.05n} 0
+ {toff+500n} 0 {toff+500.05n} {vdd} {toff+530n} {vdd} {toff+530.05n} 0 {toff+560n} 0
+ {toff+560.05n} {vdd} {toff+580n} {vdd} {toff+580.05n} 0 {toff+600n} 0 {toff+600.05n} {vdd}
+ {toff+1.0006m} {vdd} {toff+1.00060005m} 0)
RCK cks CK 1k ; ring stand-in

*---- stages under test and their loads ----------------------------------------------------
* bits 0 to 2 as in the design, each bit into an ms_lsh and a kit flip-flop's D pin on VHOST
X0 CK CLR Q0 QB0 VDD VSS ms_tff
X1 QB0 CLR Q1 QB1 VDD VSS ms_tff
X2 QB1 CLR Q2 QB2 VDD VSS ms_tffl
X3 QB2 CLR Q3 QB3 VDD VSS ms_tffl
XL0 Q0 H0 VDD VHOST VSS ms_lsh
XL1 Q1 H1 VDD VHOST VSS ms_lsh
XL2 Q2 H2 VDD VHOST VSS ms_lsh
XF0 F0 FN0 VSS H0 VHOST VHOST VSS sg13g2_dfrbp_1
XF1 F1 FN1 VSS H1 VHOST VHOST VSS sg13g2_dfrbp_1
XF2 F2 FN2 VSS H2 VHOST VHOST VSS sg13g2_dfrbp_1
* wire, ~20 um on each count bit and ~5 um on each QB
XCQ0 Q0 VSS cparasitic c=2f
XCQ1 Q1 VSS cparasitic c=2f
XCQ2 Q2 VSS cparasitic c=2f
XCB0 QB0 VSS cparasitic c=0.5f
XCB1 QB1 VSS cparasitic c=0.5f
XCB2 QB2 VSS cparasitic c=0.5f
XCH0 H0 VSS cparasitic c=2f
XCH1 H1 VSS cparasitic c=2f
XCH2 H2 VSS cparasitic c=2f
* driven inputs
XCI1 CLR VSS cparasitic c=2f
XCI2 CK VSS cparasitic c=0.5f

* Step control is tightened to trtol=1 (default 7) because with the default these static CMOS
* runs stopped at random edges with 'timestep too small'. One such run went through with PSP's
* gate current switched off in a copy of the models.
.option method=gear reltol=1e-3 trtol=1
.save v(CK) v(CLR) v(Q0) v(QB0) v(Q1) v(Q2)

.control
*---- toggle rate over a fixed list of clock periods ---------------------------------------
* 21 clocks after a clear pass when Q0, Q1 and Q2 rise 11, 5 and 3 times. fmax_mhz is the
* highest frequency below which every listed one passed.
set fmax = 0
set broken = 0
foreach p 100n 20n 14n 10n 7n 5n 3.3n 2.5n 2n 1.6n 1.4n 1.2n 1n
  alterparam per=$p
  alterparam mode=0
  reset
  let pp = $p
  let tstop = 30n + 22*pp + 61.7n
  let tstp = pp/50
  if tstp lt 50p
    let tstp = 50p
  end
  tran $&tstp $&tstop uic
  let b0 = v(q0) gt vh
  let b1 = v(q1) gt vh
  let b2 = v(q2) gt vh
  let n = length(b0)
  let r0 = mean((b0[1,n-1] - b0[0,n-2]) gt 0)*(n-1)
  let r1 = mean((b1[1,n-1] - b1[0,n-2]) gt 0)*(n-1)
  let r2 = mean((b2[1,n-1] - b2[0,n-2]) gt 0)*(n-1)
  let tend = time[n-1]
  let ok = (abs(r0 - 11) lt 0.5) and (abs(r1 - 5) lt 0.5) and (abs(r2 - 3) lt 0.5) and (tend gt tstop - 1p)
  let fmhz = 1e-6/pp
  echo period $p rises $&r0 $&r1 $&r2 pass $&ok
  if ok
    if $broken eq 0
      set fmax = "$&fmhz"
    end
  else
    set broken = 1
  end
  destroy all
end
echo "fmax_mhz = $fmax"

*---- clock-to-output at 20 MHz ------------------------------------------------------------
alterparam per=50n
alterparam mode=0
reset
tran 0.2n 300n uic
* CK rising to QB0 and Q0, both ways. At edge 2 QB0 rises, the carry that clocks bit 1.
meas tran tck2 when v(ck)=$&vh rise=2
meas tran tqb2 when v(qb0)=$&vh cross=1 td=$&tck2
meas tran tq2 when v(q0)=$&vh cross=1 td=$&tck2
meas tran tck3 when v(ck)=$&vh rise=3
meas tran tqb3 when v(qb0)=$&vh cross=1 td=$&tck3
meas tran tq3 when v(q0)=$&vh cross=1 td=$&tck3
let tcqb_rise_ps = (tqb2 - tck2)*1e12
let tcqb_fall_ps = (tqb3 - tck3)*1e12
let tcq_fall_ps = (tq2 - tck2)*1e12
let tcq_rise_ps = (tq3 - tck3)*1e12
echo "tcqb_rise_ps = $&tcqb_rise_ps"
echo "tcqb_fall_ps = $&tcqb_fall_ps"
echo "tcq_rise_ps = $&tcq_rise_ps"
echo "tcq_fall_ps = $&tcq_fall_ps"
destroy all

*---- clear at both clock levels, restart, static hold -------------------------------------
alterparam mode=1
reset
tran 0.2u 2.1m uic
meas tran q0a find v(q0) at=190n
meas tran q0b find v(q0) at=290n
meas tran qb0b find v(qb0) at=290n
meas tran q0c find v(q0) at=390n
meas tran q0d find v(q0) at=490n
meas tran qb0d find v(qb0) at=490n
meas tran q0e find v(q0) at=540n
meas tran q0f find v(q0) at=590n
meas tran q1f find v(q1) at=590n
meas tran q0g find v(q0) at=1.0005m
meas tran q1g find v(q1) at=1.0005m
meas tran q0h find v(q0) at=2.0005m
meas tran q1h find v(q1) at=2.0005m
* Each clear must leave Q0 low and QB0 high at either clock level, the first edge after it
* must set Q0 and the second toggle Q1, and Q0 and Q1 must then hold for 1 ms at each level.
let clr_ok = (q0a gt vh) and (q0b lt vh) and (qb0b gt vh) and (q0c gt vh) and (q0d lt vh) and (qb0d gt vh) and (q0e gt vh) and (q0f lt vh) and (q1f gt vh)
let hold_ok = (q0g gt vh) and (q1g gt vh) and (q0h gt vh) and (q1h gt vh)
echo "clr_ok = $&clr_ok"
echo "hold_ok = $&hold_ok"
.endc
.end
