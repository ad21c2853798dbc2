* ringstart: both rings of ms_osc start from RUN (row ring_start)
*
* The transient starts from zero (uic; the kit's models can stop the operating point at ss): the
* supply is on from t = 0, CLR is high until 140 ns while both rings settle to idle, and RUN
* rises at 150 ns through 1 kOhm with a 100 ps edge. Each ring's buffered output
* (the clock of its first counter stage) is timed for 12 rising edges; period k is the time from
* edge k-1 (k = 1: from RUN) to edge k. The steady period is the mean of periods 7 to 12:
* in the extracted core each ring's period beats with the other ring through their coupling
* (up to 0.7 %), so one period alone is no steady value. settle_cycles is the last period
* of either ring that lies more than 1 % from its steady period (0: none does); ripple_pct is the
* largest departure of periods 7 to 12 from it.
* The next stages (a counter flip-flop on each QB, ms_tcd on ROUT, up-shifters on QS0, QS1)
* load the core as in ms_core. Under a configuration that lists ms_osc with its layout
* (signoff/marten_osc.toml) signoff drops the ms_osc included below and runs its extracted
* netlist; the run's cells.spice shows which one ran.
* the levels of ms_osc above signoff/marten.toml's leaf cells, which signoff supplies
.include $ROOT/spice/ms_ring_s.spice
.include $ROOT/spice/ms_ring_r.spice
.include $ROOT/spice/ms_osc.spice
* the next stages: where a configuration lists them, signoff simulates its own copies instead
.include $ROOT/spice/ms_tff.spice
.include $ROOT/spice/ms_tcd.spice
.include $ROOT/spice/ms_lsh.spice
.param vdd=0.8 vhost=1.2
Vdd vdd 0 {vdd}
Vhost vhost 0 {vhost}
Vrun run_s 0 pwl(0 0 150n 0 150.1n {vdd})
Rrun run_s run 1k
Vclr clr_s 0 pwl(0 {vdd} 140n {vdd} 140.1n 0)
Rclr clr_s clr 1k
Xosc run run clr rout qs0 qs1 qs1b qr0 qr1 qr1b vdd 0 ms_osc
Xls2 qs1b clr ns2 ns2b vdd 0 ms_tff
Xlr2 qr1b clr nr2 nr2b vdd 0 ms_tff
Xlh0 qs0 nh0 vdd vhost 0 ms_lsh
Xlh1 qs1 nh1 vdd vhost 0 ms_lsh
Xtcd rout qr0 qr1 0 0 0 0 0 0 0 0 0 0 clr neoc nrun vdd 0 ms_tcd
.options method=gear reltol=1e-4
.save v(run) v(xosc.cks) v(rout) v(vdd)
.control
* the window: 12 reference periods at the slowest corner (ss, 0.7 V, -40 C: 65 ns each) and the
* start; the 50 ps step bound keeps the time-step noise of a sensing period near 0.02 %
tran 0.5n 1.15u 0 50p uic
let half = v(vdd)[0]/2
let worst = 0
let ripple = 0
foreach node xosc.cks rout
  let k = 1
  let tprev = 0
  meas tran tprev when v(run)=$&half rise=1
  let trun = tprev
  let periods = vector(12)
  while k <= 12
    meas tran tk when v($node)=$&half rise=$&k td=$&trun
    let periods[k-1] = tk - tprev
    let tprev = tk
    let k = k + 1
  end
  let steady = mean(periods[6,11])
  let first = periods[0]
  let settle = 0
  let k = 0
  while k < 12
    let away = abs(periods[k]/steady - 1)
    if away > 0.01
      let settle = k + 1
    end
    if k >= 6
      if away > ripple
        let ripple = away
      end
    end
    let k = k + 1
  end
  echo "# $node: first period $&first s, steady $&steady s, settles after $&settle periods"
  if settle > worst
    let worst = settle
  end
end
let settle_cycles = worst
let ripple_pct = 100*ripple
print settle_cycles
print ripple_pct
.endc
.end
