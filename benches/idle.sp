* idle: sensor-rail current of ms_core when disabled (row idle_current, ff_hot)
*-------------------------------------------------------------------------------------------
* idle.sp  sensor-rail current of ms_core with the rings stopped
*-------------------------------------------------------------------------------------------
* A conversion runs for 300 ns, then GO_H falls and the core holds its count with the rings
* stopped (CLR low, as the sequencer leaves it); later CLR_H rises and clears every flip-flop.
* The VDD current is averaged in each state once settled, and i_off_ua is the larger. The run
* stops short of 64 cycles to keep the transient short: a stopped core leaks alike whether
* EOC or GO ended the count, but for the EOC latch's state.
.include $ROOT/benches/core_includes.inc
.param vdd=0.9 vhost=1.32
Vdd vdd 0 {vdd}
Vhost vhost 0 {vhost}
Vgo go_s 0 pwl(0 0 20n 0 20.1n {vhost} 320n {vhost} 320.1n 0)
Vclr clr_s 0 pwl(0 {vhost} 10n {vhost} 10.1n 0 1.2u 0 1.2001u {vhost})
Vmode mode_s 0 0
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
.tran 2n 2u

.control
set dol = "$"
run
* The currents stand for a stopped core only if RUN is low by 0.6 us, after GO fell; else the
* run prints no i_off_ua and fails the row.
meas tran vddv find v(vdd) at=0.6u
meas tran run_at_stop find v(xcore.run) at=0.6u
meas tran i_done avg i(Vdd) from=0.8u to=1.2u
meas tran i_clear avg i(Vdd) from=1.6u to=2.0u
if run_at_stop < vddv/2
  let i_off_ua = -i_done*1e6
  if -i_clear > -i_done
    let i_off_ua = -i_clear*1e6
  end
  print i_off_ua
else
  echo "idle: RUN still at $&run_at_stop V after GO fell: no i_off_ua"
end
* cost of the run
rusage all > rusage.txt
shell sh $ROOT/benches/run_cost.sh $dol{PPID}
* batch mode would run the analysis again after this block, and fail its measures
quit
.endc
.end
