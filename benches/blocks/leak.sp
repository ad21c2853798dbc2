* leak: sensor-rail (VDD) current of each digital block when disabled, after a defined clear
*-------------------------------------------------------------------------------------------
* leak.sp  disabled sensor-rail current of each digital block
*-------------------------------------------------------------------------------------------
* Meant for ff_hot (ff, 0.9 V, 125 C), and runs at any corner.
.include $ROOT/spice/ms_tff.spice
.include $ROOT/spice/ms_tffl.spice
.include $ROOT/spice/ms_ovf.spice
.include $ROOT/spice/ms_cnt_s.spice
.include $ROOT/spice/ms_cnt_r.spice
.include $ROOT/spice/ms_tcd.spice
.include $ROOT/spice/ms_lsh.spice
.include $ROOT/spice/ms_lsd.spice

.csparam vh={vdd/2}
VHH VHOST 0 {vhost}
VSS VSS 0 0
* one VDD source a block (ms_lsh's VHOST current is in lsh.sp)
V1 V1 0 {vdd}
V2 V2 0 {vdd}
V3 V3 0 {vdd}
V4 V4 0 {vdd}
V5 V5 0 {vdd}
V6 V6 0 {vdd}
V7 V7 0 {vdd}

*---- inputs, through 2 kOhm ---------------------------------------------------------------
* state A (0.1-2 us): cleared, every input low, ROUT high as a stopped ring idles
* state B (2-4 us): every block set
* state C (4-6 us): CLR held high as the sequencer clears, other inputs as in A
VCLR clrs 0 PWL(0 {vdd} 0.1u {vdd} 0.10005u 0 4u 0 4.00005u {vdd})
RCLR clrs CLR 2k
* one edge sets ms_tff and ms_tffl, seven bring both counters to 7
VCK1 ck1s 0 PWL(0 0 2.1u 0 2.10005u {vdd} 2.2u {vdd} 2.20005u 0)
RCK1 ck1s CK1 2k
VCK2 ck2s 0 PULSE(0 {vdd} 2.1u 50p 50p 40n 100n 7)
RCK2 ck2s CK2 2k
* ms_tcd: QR0 to QR5 high and one ROUT edge set EOC, then QR6 alone is left high (the
* 64-count pattern) with ROUT high
VQLO qlos 0 PWL(0 0 2.1u 0 2.10005u {vdd} 2.6u {vdd} 2.60005u 0)
VQ6 q6s 0 PWL(0 0 2.6u 0 2.60005u {vdd} 4u {vdd} 4.00005u 0)
VRO ros 0 PWL(0 {vdd} 2.2u {vdd} 2.20005u 0 2.4u 0 2.40005u {vdd})
RQ0 qlos QR0 2k
RQ1 qlos QR1 2k
RQ2 qlos QR2 2k
RQ3 qlos QR3 2k
RQ4 qlos QR4 2k
RQ5 qlos QR5 2k
RQ6 q6s QR6 2k
RQ7 0 QR7 2k
RQ8 0 QR8 2k
RQ9 0 QR9 2k
RRO ros ROUT 2k
RGO 0 GO 2k
RMD 0 MODE 2k
* shifter inputs, high in state B, ms_lsd's through a kit buffer on VHOST
VIN ins 0 PWL(0 0 2.1u 0 2.10005u {vdd} 4u {vdd} 4.00005u 0)
RIN ins LIN 2k
VHI his 0 PWL(0 0 2.1u 0 2.10005u {vhost} 4u {vhost} 4.00005u 0)
RHI his HBI 2k
XHB DIN HBI VHOST VSS sg13g2_buf_1

*---- blocks, one rail each ----------------------------------------------------------------
XA CK1 CLR QA QBA V1 VSS ms_tff
XB CK1 CLR QB QBB V2 VSS ms_tffl
XS CK2 CLR S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 V3 VSS ms_cnt_s
XR CK2 CLR R2 R3 R4 R5 R6 R7 R8 R9 V4 VSS ms_cnt_r
XT ROUT QR0 QR1 QR2 QR3 QR4 QR5 QR6 QR7 QR8 QR9 MODE GO CLR EOC RUN V5 VSS ms_tcd
XL LIN LOUT V6 VHOST VSS ms_lsh
XD DIN DOUT V7 VSS ms_lsd
* outputs carry wire only, since a next stage's gate adds no current to this rail
XCW1 QA VSS cparasitic c=2f
XCW2 QB VSS cparasitic c=2f
XCW3 RUN VSS cparasitic c=20f
XCW4 LOUT VSS cparasitic c=3f
XCW5 DOUT VSS cparasitic c=100f
* driven inputs
XCI1 CLR VSS cparasitic c=5f
XCI2 CK1 VSS cparasitic c=1f
XCI3 CK2 VSS cparasitic c=1f
XCI4 ROUT VSS cparasitic c=1f
XCI5 LIN VSS cparasitic c=2f
XCI6 QR0 VSS cparasitic c=1f
XCI7 QR6 VSS cparasitic c=1f

* Step control is tightened to trtol=1 (default 7) because with the default these static CMOS
* runs stopped at random edges with 'timestep too small'. One such run went through with PSP's
* gate current switched off in a copy of the models.
.option method=gear reltol=1e-4 trtol=1
.save v(QA) v(QB) v(S2) v(S4) v(EOC) v(LOUT) v(DOUT) i(V1) i(V2) i(V3) i(V4) i(V5) i(V6) i(V7)
.control
* from zero node voltages under CLR
tran 1n 6u uic

* Each state is averaged over its last 0.5 us, 1.5 us or more after its last input edge, so the
* figures are held states and not an operating point.
meas tran a1 avg i(V1) from=1.5u to=2u
meas tran b1 avg i(V1) from=3.5u to=4u
meas tran c1 avg i(V1) from=5.5u to=6u
meas tran a2 avg i(V2) from=1.5u to=2u
meas tran b2 avg i(V2) from=3.5u to=4u
meas tran c2 avg i(V2) from=5.5u to=6u
meas tran a3 avg i(V3) from=1.5u to=2u
meas tran b3 avg i(V3) from=3.5u to=4u
meas tran c3 avg i(V3) from=5.5u to=6u
meas tran a4 avg i(V4) from=1.5u to=2u
meas tran b4 avg i(V4) from=3.5u to=4u
meas tran c4 avg i(V4) from=5.5u to=6u
meas tran a5 avg i(V5) from=1.5u to=2u
meas tran b5 avg i(V5) from=3.5u to=4u
meas tran c5 avg i(V5) from=5.5u to=6u
meas tran a6 avg i(V6) from=1.5u to=2u
meas tran b6 avg i(V6) from=3.5u to=4u
meas tran a7 avg i(V7) from=1.5u to=2u
meas tran b7 avg i(V7) from=3.5u to=4u

* states reached
meas tran qa_b find v(QA) at=3.9u
meas tran qb_b find v(QB) at=3.9u
meas tran s2_b find v(S2) at=3.9u
meas tran s4_b find v(S4) at=3.9u
meas tran eoc_b find v(EOC) at=3.9u
meas tran eoc_c find v(EOC) at=5.9u
meas tran qa_c find v(QA) at=5.9u
meas tran lout_b find v(LOUT) at=3.9u
meas tran dout_b find v(DOUT) at=3.9u
* the figures mean nothing unless the states are the intended ones
let states_ok = (qa_b gt vh) and (qb_b gt vh) and (s2_b gt vh) and (s4_b gt vh) and (eoc_b gt vh) and (eoc_c lt vh) and (qa_c lt vh) and (lout_b gt vh) and (dout_b gt vh)
echo "states_ok = $&states_ok"

* figures, nA drawn from the rail
let l = -1e9*a1
echo "leak_tff_a = $&l"
let l = -1e9*b1
echo "leak_tff_b = $&l"
let l = -1e9*c1
echo "leak_tff_c = $&l"
let l = -1e9*a2
echo "leak_tffl_a = $&l"
let l = -1e9*b2
echo "leak_tffl_b = $&l"
let l = -1e9*c2
echo "leak_tffl_c = $&l"
let l = -1e9*a3
echo "leak_cnt_s_a = $&l"
let l = -1e9*b3
echo "leak_cnt_s_b = $&l"
let l = -1e9*c3
echo "leak_cnt_s_c = $&l"
let l = -1e9*a4
echo "leak_cnt_r_a = $&l"
let l = -1e9*b4
echo "leak_cnt_r_b = $&l"
let l = -1e9*c4
echo "leak_cnt_r_c = $&l"
let l = -1e9*a5
echo "leak_tcd_a = $&l"
let l = -1e9*b5
echo "leak_tcd_b = $&l"
let l = -1e9*c5
echo "leak_tcd_c = $&l"
let l = -1e9*a6
echo "leak_lsh_a = $&l"
let l = -1e9*b6
echo "leak_lsh_b = $&l"
let l = -1e9*a7
echo "leak_lsd_a = $&l"
let l = -1e9*b7
echo "leak_lsd_b = $&l"

* Each block is taken at its worst state. The currents are negative, so the most negative is
* the largest. total_max_na counts 4 ms_tff (the rings' bits 0 and 1), both counters, ms_tcd,
* 16 ms_lsh and 3 ms_lsd, a bound on these blocks' share of the disabled current.
let w1 = a1*(a1 le b1)*(a1 le c1) + b1*(b1 lt a1)*(b1 le c1) + c1*(c1 lt a1)*(c1 lt b1)
let w3 = a3*(a3 le b3)*(a3 le c3) + b3*(b3 lt a3)*(b3 le c3) + c3*(c3 lt a3)*(c3 lt b3)
let w4 = a4*(a4 le b4)*(a4 le c4) + b4*(b4 lt a4)*(b4 le c4) + c4*(c4 lt a4)*(c4 lt b4)
let w5 = a5*(a5 le b5)*(a5 le c5) + b5*(b5 lt a5)*(b5 le c5) + c5*(c5 lt a5)*(c5 lt b5)
let w6 = a6*(a6 le b6) + b6*(b6 lt a6)
let w7 = a7*(a7 le b7) + b7*(b7 lt a7)
let total_max_na = -1e9*(4*w1 + w3 + w4 + w5 + 16*w6 + 3*w7)
echo "total_max_na = $&total_max_na"
.endc
.end
