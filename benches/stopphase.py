# ------------------------------------------------------------------------------------------
# stopphase.py  sensing ring's last counted edge against RUN's fall phase
# ------------------------------------------------------------------------------------------

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringsim  # noqa: E402
from ringsim import BenchError, env  # noqa: E402

sys.path.insert(0, str(ringsim.ROOT))
from marten.cost import process_seconds  # noqa: E402
from marten.waveform import falling_edges, read_wrdata, rising_edges  # noqa: E402

# --- the sweep -------------------------------------------------------------------------------
PHASES = 16            # RUN falls at (j + 0.5) / PHASES of a sensing period after edge K
K = 6                  # counted edges before the stop
AFTER = 4              # periods simulated after the stop, for an edge or a restart
EDGE = 100e-12         # RUN's edge at its source, through 1 kOhm as in the ring benches


def deck(temp, supply, start, fall, tstop, tmax, data):
    """The sensing ring alone in ms_osc, RUN rising at start and falling at fall (None: stays
    high); the first two counter stages count it from a clear."""
    if fall is None:
        run = f"pwl(0 0 {start:.4e} 0 {start + EDGE:.4e} {{vsup}})"
    else:
        run = (f"pwl(0 0 {start:.4e} 0 {start + EDGE:.4e} {{vsup}} {fall:.4e} {{vsup}} "
               f"{fall + EDGE:.4e} 0)")
    lines = [f"* sensing ring stopped at {temp:g} C, {supply:g} V",
             f'.include "{env("SIGNOFF_HEADER")}"',
             f'.include "{env("SIGNOFF_NETLIST")}"',
             *[f'.include "{ringsim.ROOT}/spice/{name}.spice"' for name in ringsim._own_levels()],
             f".param vsup={supply}",
             "Vdd vdd 0 {vsup}",
             f"Vrun runs_s 0 {run}",
             "Rrun runs_s runs 1k",
             "Voff runr_s 0 0",
             "Roff runr_s runr 1k",
             f"Vclr clr_s 0 pwl(0 {{vsup}} {0.6 * start:.4e} {{vsup}} {0.6 * start + EDGE:.4e} 0)",
             "Rclr clr_s clr 1k",
             "Xosc runs runr clr rout qs0 qs1 qs1b qr0 qr1 qr1b vdd 0 ms_osc",
             "* next stages as in ms_core: up-shifter inputs and wire on QS0 and QS1",
             "Xu0 qs0 h0 vdd vdd 0 ms_lsh",
             "Xu1 qs1 h1 vdd vdd 0 ms_lsh",
             "Xcw0 qs0 0 cparasitic c=10f",
             "Xcw1 qs1 0 cparasitic c=10f",
             ".save v(runs) v(xosc.cks) v(qs0) v(qs1)",
             f".options {ringsim.METHOD}",
             ".control",
             f"option temp={temp}",
             f"tran {tmax:.4e} {tstop:.4e} 0 {tmax:.4e} uic",
             f"wrdata {data} v(runs) v(xosc.cks) v(qs0) v(qs1)",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    ringsim._simulate(folder, name, text, ringsim.HUNG)
    return read_wrdata(folder / f"{name}.dat")


def judge(rows):
    """(one_rule, counter_ok, stopped, (theta_low, theta_high) or None) from rows of (phase,
    further edges, counter equal to the edges, edges long after the stop, ring idles high),
    sorted by phase. One rule: no further edge below a threshold phase and one above it."""
    extra = [r[1] for r in rows]
    steps = sum(1 for a, b in zip(extra, extra[1:]) if a != b)
    one_rule = int(steps == 1 and set(extra) == {0, 1} and extra[0] == 0)
    counter_ok = int(all(r[2] for r in rows))
    stopped = int(all(r[3] == 0 and r[4] == 1 for r in rows))
    theta = None
    if one_rule:
        theta = (max(r[0] for r in rows if r[1] == 0), min(r[0] for r in rows if r[1] == 1))
    return one_rule, counter_ok, stopped, theta


def main():
    started = time.time()
    folder = Path(env("SIGNOFF_DIR"))
    temp = float(env("SIGNOFF_TEMP"))
    supply = ringsim.vdd()
    level = supply / 2

    # --- period and the free-running edges ----------------------------------------------------
    f, period = ringsim.measure("sensing", temp, supply, "stop", ringsim.FIRST_GUESS["sensing"])
    start = max(ringsim.LEAD * period, ringsim.LEAD_MIN)
    tmax = period / (2 * ringsim.STAGES["sensing"] * ringsim.STEPS_PER_DELAY)
    tstop = start + (K + 1 + AFTER) * period
    t, (run, cks, _, _) = simulate(folder, "free", deck(temp, supply, start, None, tstop, tmax,
                                                          "free.dat"))
    rise = rising_edges(t, run, level)
    if rise.size != 1:
        raise BenchError(f"free run: RUN crosses {level} V upwards {rise.size} times")
    edges = rising_edges(t, cks, level)
    edges = edges[edges > rise[0]]
    if edges.size < K + 2:
        raise BenchError(f"free run: {edges.size} edges after RUN, {K + 2} needed")
    t_k = edges[K - 1]
    period_k = edges[K] - edges[K - 1]
    print(f"# free run: f = {1e-6 * f:.4f} MHz, edge {K} at {1e9 * (t_k - rise[0]):.3f} ns after "
          f"RUN, next period {1e9 * period_k:.4f} ns", flush=True)

    # --- RUN falling at each phase after edge K --------------------------------------------------
    rows = []
    for j in range(PHASES):
        phase = (j + 0.5) / PHASES
        name = f"phase{j:02d}"
        t, (run, cks, qs0, qs1) = simulate(folder, name, deck(
            temp, supply, start, t_k + phase * period_k - EDGE / 2, tstop, tmax, f"{name}.dat"))
        fall = falling_edges(t, run, level)
        if fall.size != 1:
            raise BenchError(f"{name}: RUN crosses {level} V downwards {fall.size} times")
        seen = rising_edges(t, cks, level)
        seen = seen[seen > rise[0]]
        if seen.size < K or abs(seen[K - 1] - t_k) > 0.02 * period_k:
            raise BenchError(f"{name}: edge {K} moved against the free run")
        count = int(seen.size)
        measured = (fall[0] - t_k) / period_k
        late = seen[seen > fall[0] + period_k]
        counter = 2 * int(qs1[-1] > level) + int(qs0[-1] > level)
        idle_high = int(cks[-1] > level)
        rows.append((measured, count - K, counter == count % 4, late.size, idle_high))
        print(f"# {name}: RUN falls {measured:.4f} periods after edge {K}; {count} edges, "
              f"{count - K} after edge {K}; counter {counter} (count mod 4 is {count % 4}); "
              f"{late.size} edges more than a period after the fall; cks idles "
              f"{'high' if idle_high else 'low'}", flush=True)

    # --- the rule --------------------------------------------------------------------------------
    rows.sort()
    one_rule, counter_ok, stopped, theta = judge(rows)
    print("# further edges by phase: " + " ".join(f"{r[0]:.3f}:{r[1]}" for r in rows))
    print(f"one_rule = {one_rule}")
    print(f"counter_ok = {counter_ok}")
    print(f"stopped = {stopped}")
    if one_rule:
        print(f"theta_low = {theta[0]:.4f}")
        print(f"theta_high = {theta[1]:.4f}")
    print(f"stopphase_runtime_s = {time.time() - started:.1f}")
    print(f"cpu_s = {process_seconds():.1f}")

    # a stop that breaks the rule fails the bench
    if not (one_rule and counter_ok and stopped):
        raise BenchError(f"one_rule {one_rule}, counter_ok {counter_ok}, stopped {stopped}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"stopphase: {error}")
