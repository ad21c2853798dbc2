* power: sensor-rail power of ms_core while converting (row power_conv, tt)
*-------------------------------------------------------------------------------------------
* power.sp  sensor-rail power of ms_core while converting
*-------------------------------------------------------------------------------------------
* GO_H, CLR_H and MODE_H come from kit buffers on VHOST; each COUNT and EOC output drives a kit
* inverter input on VHOST (the host side draws nothing from VDD). A 1024-cycle conversion is
* still running through the whole window (0.2 to 0.6 us, about five reference periods at tt).
.include $ROOT/benches/core_includes.inc
.param vdd=0.8 vhost=1.2
Vdd vdd 0 {vdd}
Vhost vhost 0 {vhost}
Vgo go_s 0 pwl(0 0 20n 0 20.1n {vhost})
Vclr clr_s 0 pwl(0 {vhost} 10n {vhost} 10.1n 0)
Vmode mode_s 0 {vhost}
XBG go_h go_s vhost 0 sg13g2_buf_1
XBC clr_h clr_s vhost 0 sg13g2_buf_1
XBM mode_h mode_s vhost 0 sg13g2_buf_1
Xcore go_h clr_h mode_h c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 eoc_h vdd vhost 0 ms_core
* next stages, inputs of the sequencer on VHOST
XL0 l0 c0 vhost 0 sg13g2_inv_1
XL1 l1 c1 vhost 0 sg13g2_inv_1
XL2 l2 c2 vhost 0 sg13g2_inv_1
XL3 l3 c3 vhost 0 sg13g2_inv_1
XL4 l4 c4 vhost 0 sg13g2_inv_1
XL5 l5 c5 vhost 0 sg13g2_inv_1
XL6 l6 c6 vhost 0 sg13g2_inv_1
XL7 l7 c7 vhost 0 sg13g2_inv_1
XL8 l8 c8 vhost 0 sg13g2_inv_1
XL9 l9 c9 vhost 0 sg13g2_inv_1
XL10 l10 c10 vhost 0 sg13g2_inv_1
XL11 l11 c11 vhost 0 sg13g2_inv_1
XL12 l12 c12 vhost 0 sg13g2_inv_1
XL13 l13 c13 vhost 0 sg13g2_inv_1
XL14 l14 c14 vhost 0 sg13g2_inv_1
XLE lE eoc_h vhost 0 sg13g2_inv_1
.options method=gear reltol=1e-4
.save i(Vdd) v(vdd) v(xcore.run)
.tran 1n 0.6u

.control
set dol = "$"
run
* The average stands for a conversion only while RUN stays high through the whole window; a
* conversion that ended early or never started prints no p_conv_uw and fails the row.
meas tran vddv find v(vdd) at=0.2u
meas tran i_conv avg i(Vdd) from=0.2u to=0.6u
meas tran run_high min v(xcore.run) from=0.2u to=0.6u
if run_high > vddv/2
  let p_conv_uw = -i_conv*vddv*1e6
  print p_conv_uw
else
  echo "power: RUN fell to $&run_high V inside the window: no p_conv_uw"
end
* cost of the run
rusage all > rusage.txt
shell sh $ROOT/benches/run_cost.sh $dol{PPID}
* batch mode would run the analysis again after this block, and fail its measures
quit
.endc
.end
