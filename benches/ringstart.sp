* ringstart: both rings of ms_osc start from RUN (row ring_start)
*-------------------------------------------------------------------------------------------
* ringstart.sp  both rings of ms_osc start together from RUN
*-------------------------------------------------------------------------------------------
* Period k of a ring is the time from its buffered output's rising edge k-1 (k = 1: from RUN)
* to edge k. The steady period is the mean of periods 7 to 12, since the two rings' periods
* beat through their coupling; settle_cycles is the last period of either ring more than 1 %
* from it, and ripple_pct the largest departure of periods 7 to 12.

* next stages and the enable path
* Both configurations that hold this bench give ms_osc as its extracted netlist (the run's
* cells.spice shows it); signoff replaces these includes with its own copy of any cell that a
* configuration lists.
.include $ROOT/spice/ms_tff.spice
.include $ROOT/spice/ms_tcd.spice
.include $ROOT/spice/ms_lsh.spice
.include $ROOT/spice/ms_stage_s.spice

.param vdd=0.8 vhost=1.2
Vdd vdd 0 {vdd}
Vhost vhost 0 {vhost}

* GO and CLR as ms_lsd drives them
Vgo go_s 0 pwl(0 0 150n 0 150.1n {vdd})
Rgo go_s go 1k
Vclr clr_s 0 pwl(0 {vdd} 140n {vdd} 140.1n 0)
Rclr clr_s clr 1k

* RUN from ms_tcd's gate and stop delay, as in ms_core; the AND tree never arms here
Xtcd rout qr0 qr1 0 0 0 0 0 0 0 0 0 go clr neoc run vdd 0 ms_tcd
Xosc run run clr rout qs0 qs1 qs1b qr0 qr1 qr1b vdd 0 ms_osc
Xls2 qs1b clr ns2 ns2b vdd 0 ms_tff
Xlr2 qr1b clr nr2 nr2b vdd 0 ms_tff
Xlh0 qs0 nh0 vdd vhost 0 ms_lsh
Xlh1 qs1 nh1 vdd vhost 0 ms_lsh
XCW1 run 0 cparasitic c=4f
.options method=gear reltol=1e-4
.save v(run) v(xosc.cks) v(rout) v(vdd)
.control
* probe runs at a coarse step for both periods, then the window and step follow the rings
* the short probe holds three reference periods down to about 100 ns; a slower ring that gave
* its first edge gets a second, longer one, and a ring with no edge in it keeps the short window
tran 0.5n 500n 0 0.5n uic
let half = v(vdd)[0]/2
let ps1 = 0
let ps2 = 0
let pr1 = 0
let pr2 = 0
meas tran ps1 when v(xosc.cks)=$&half rise=2 td=150n
meas tran ps2 when v(xosc.cks)=$&half rise=4 td=150n
meas tran pr1 when v(rout)=$&half rise=1 td=150n
meas tran pr2 when v(rout)=$&half rise=3 td=150n
let slow = (pr1 gt 0) and (pr2 le 0)
if slow
  tran 0.5n 1.2u 0 0.5n uic
  let half = v(vdd)[0]/2
  let ps1 = 0
  let ps2 = 0
  let pr1 = 0
  let pr2 = 0
  meas tran ps1 when v(xosc.cks)=$&half rise=2 td=150n
  meas tran ps2 when v(xosc.cks)=$&half rise=4 td=150n
  meas tran pr1 when v(rout)=$&half rise=1 td=150n
  meas tran pr2 when v(rout)=$&half rise=3 td=150n
end
let tsens = (ps2 - ps1)/2
let tref = (pr2 - pr1)/2
* a ring that gives no edges in the probe keeps the probe's window; its edges then count missing
if tsens <= 0
  let tsens = 15n
end
if tref <= 0
  let tref = 25n
end
let tstop = 150n + 13.5*tref
let tmax = tsens/100
echo "# probe: sensing period $&tsens s, reference period $&tref s"
tran $&tmax $&tstop 0 $&tmax uic
* vectors belong to their plot: the threshold again in the second run's
let half = v(vdd)[0]/2
let worst = 0
let ripple = 0
let missing = 0
foreach node xosc.cks rout
  let k = 1
  let tprev = 0
  meas tran tprev when v(run)=$&half rise=1
  let trun = tprev
  let periods = vector(12)
  while k <= 12
    let tk = tprev
    meas tran tk when v($node)=$&half rise=$&k td=$&trun
    let periods[k-1] = tk - tprev
    if periods[k-1] <= 0
      let missing = missing + 1
    end
    let tprev = tk
    let k = k + 1
  end
  let steady = mean(periods[6,11])
  let first = periods[0]
  let settle = 0
  let k = 0
  if steady <= 0
    let settle = 99
    let k = 12
  end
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
* an edge missing from the window fails the row rather than leave a stale measure
if missing > 0
  echo "# $&missing edges missing from the window"
  let worst = 99
end
let settle_cycles = worst
let ripple_pct = 100*ripple
print settle_cycles
print ripple_pct

* cost of the run
rusage all > rusage.txt
set dol = "$"
shell sh $ROOT/benches/run_cost.sh $dol{PPID}
.endc
.end
