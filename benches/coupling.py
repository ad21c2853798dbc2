# ------------------------------------------------------------------------------------------
# coupling.py  both rings together against each alone
# ------------------------------------------------------------------------------------------

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringsim  # noqa: E402
from marten.errors import MeasurementError  # noqa: E402
from marten.waveform import read_wrdata, rising_edges  # noqa: E402

# --- supply and window ---------------------------------------------------------------------------
RAIL_OHMS = 10.0        # source resistance of the sensor rail
RAIL_HENRY = 1e-9       # its series inductance
DECAP_FARAD = 20e-12    # decoupling at the core
CYCLES = 64             # reference periods in the window, as a 64-cycle conversion
SKIP = 2                # reference periods after RUN left out of the window

SWEEP = [-40, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125]
NEAREST = 3             # temperatures of the sweep whose R lies nearest a whole number
SLOPE_STEP = 5.0        # C either side for the local slope of ln R

def deck(temp, supply, start, tstop, tmax, data):
    lines = [f"* both rings together at {temp:g} C, {supply:g} V",
             f'.include "{ringsim.env("SIGNOFF_HEADER")}"',
             f'.include "{ringsim.env("SIGNOFF_NETLIST")}"',
             *[f'.include "{ringsim.ROOT}/spice/{name}.spice"' for name in ringsim._own_levels()],
             f".param vsup={supply}",
             "Vsrc src 0 {vsup}",
             f"Rrail src rl {RAIL_OHMS}",
             f"Lrail rl vdd {RAIL_HENRY}",
             f"Cdecap vdd 0 {DECAP_FARAD}",
             f"Vrun run_s 0 pwl(0 0 {start:.4e} 0 {start + 100e-12:.4e} {{vsup}})",
             "Rrun run_s run 1k",
             f"Vclr clr_s 0 pwl(0 {{vsup}} {0.6 * start:.4e} {{vsup}} {0.6 * start + 100e-12:.4e} 0)",
             "Rclr clr_s clr 1k",
             "Xosc run run clr rout qs0 qs1 qs1b qr0 qr1 qr1b vdd 0 ms_osc",
             "* next stages as in ms_core",
             "Xcs2 qs1b clr qs2 qs2b vdd 0 ms_tffl",
             "Xcr2 qr1b clr qr2 qr2b vdd 0 ms_tffl",
             "Xtcd rout qr0 qr1 qr2 0 0 0 0 0 0 0 0 0 clr eoc nrun vdd 0 ms_tcd",
             "Vhost vhost 0 1.2",
             "Xu0 qs0 h0 vdd vhost 0 ms_lsh",
             "Xu1 qs1 h1 vdd vhost 0 ms_lsh",
             ".save v(run) v(xosc.cks) v(rout) v(vdd)",
             f".options {ringsim.METHOD}",
             ".control",
             f"option temp={temp}",
             f"tran {tmax:.4e} {tstop:.4e} 0 {tmax:.4e} uic",
             f"wrdata {data} v(run) v(xosc.cks) v(rout) v(vdd)",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def together(temp, supply, sensing_period, reference_period):
    """R of both rings running together over CYCLES reference periods, and the rail's droop."""
    folder = Path(ringsim.env("SIGNOFF_DIR"))
    start = max(ringsim.LEAD * reference_period, ringsim.LEAD_MIN)
    tstop = start + (SKIP + CYCLES + 1) * reference_period * ringsim.MARGIN
    tmax = sensing_period / (2 * ringsim.STAGES["sensing"] * ringsim.STEPS_PER_DELAY)
    name = f"together_{ringsim._name(temp)}"
    ringsim._simulate(folder, name, deck(temp, supply, start, tstop, tmax, f"{name}.dat"), minutes=60)
    t, (run, sensing, reference, rail) = read_wrdata(folder / f"{name}.dat")
    level = supply / 2
    begin = rising_edges(t, run, level)
    if begin.size != 1:
        raise ringsim.BenchError(f"{name}: RUN crosses {level} V upwards {begin.size} times")
    ref = rising_edges(t, reference, level)
    ref = ref[ref > begin[0] + SKIP * reference_period]
    if ref.size < CYCLES + 1:
        raise ringsim.BenchError(f"{name}: {ref.size} edges of the reference ring in the window")
    window = ref[[0, CYCLES]]
    sense = rising_edges(t, sensing, level)
    sense = sense[(sense >= window[0]) & (sense <= window[1])]
    if sense.size < 3:
        raise ringsim.BenchError(f"{name}: {sense.size} edges of the sensing ring in the window")
    f1 = (sense.size - 1) / (sense[-1] - sense[0])
    f2 = CYCLES / (window[1] - window[0])
    inside = (t >= window[0]) & (t <= window[1])
    return f1 / f2, supply - float(np.min(rail[inside]))


def near_whole(supply):
    """27 C and the NEAREST sweep temperatures whose R, each ring alone, lies nearest a whole
    number."""
    f1 = ringsim.run("sensing", SWEEP, supply=supply, tag="scan")
    f2 = ringsim.run("reference", SWEEP, supply=supply, tag="scan")
    r = np.array(f1) / np.array(f2)
    off = np.abs(r - np.round(r))
    for temp, x, d in zip(SWEEP, r, off):
        print(f"# scan {temp:4d} C: R = {x:.5f}, {d:.4f} from a whole number")
    chosen = [SWEEP[i] for i in np.argsort(off)[:NEAREST]]
    return sorted(set(chosen) | {27})


def main():
    started = time.time()
    supply = ringsim.vdd()
    shifts = {}
    for temp in near_whole(supply):
        around = [temp - SLOPE_STEP, temp, temp + SLOPE_STEP]
        f1 = ringsim.run("sensing", around, supply=supply, tag=f"alone{ringsim._name(temp)}")
        f2 = ringsim.run("reference", around, supply=supply, tag=f"alone{ringsim._name(temp)}")
        r_alone = np.array(f1) / np.array(f2)
        slope = np.log(r_alone[2] / r_alone[0]) / (2 * SLOPE_STEP)
        if not slope > 0:
            raise MeasurementError(f"ln R does not rise around {temp:g} C: {r_alone}")
        r_both, droop = together(temp, supply, 1 / f1[1], 1 / f2[1])
        shifts[temp] = np.log(r_both / r_alone[1]) / slope
        print(f"# {temp:g} C: R alone {r_alone[1]:.6f}, together {r_both:.6f}, "
              f"{100 * (r_both / r_alone[1] - 1):+.4f} % = {shifts[temp]:+.3f} C, "
              f"rail droop {1e3 * droop:.2f} mV", flush=True)

    # the trim at 27 C takes out what is common to every temperature
    print(f"coupling_offset_c = {shifts[27]:.4f}")
    print(f"coupling_err_c = {max(abs(v - shifts[27]) for v in shifts.values()):.4f}")
    print(f"coupling_runtime_s = {time.time() - started:.1f}")

if __name__ == "__main__":
    main()
