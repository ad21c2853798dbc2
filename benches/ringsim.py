"""Each ring alone in ms_osc, on transistors, at a list of temperatures: shared by the command
benches tsweep, mismatch, supply and convtime.

The deck includes signoff's header ($SIGNOFF_HEADER: models, corner, seed, vdd) and netlist
($SIGNOFF_NETLIST: the leaf blocks), and the levels above from spice/. One ring runs (its RUN
rises through 1 kOhm with a 100 ps edge after a clear) while the other is held off. The ring
drives its buffer and its first two counter stages inside ms_osc, as in ms_core; the next
stages outside ms_osc (counters, ms_tcd, shifters) hang on the flip-flops' outputs, which the
ring's frequency does not see, so they are left out here to halve the run (they are in the
ringstart, power, idle and whole benches). The frequency comes from the first counter stage:
f = 2 f(QS0) or 2 f(QR0), measured by marten.waveform over three QS0 periods (six ring periods)
after the first (the simulation has no noise; the period is the same from one cycle to the next
within 0.01 %).
ngspice runs here one after another, one thread each, in $SIGNOFF_DIR.
"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from marten.waveform import frequency, read_wrdata  # noqa: E402

LEVELS = ["ms_ring_s", "ms_ring_r", "ms_osc"]
START = 150e-9         # RUN rises here. Each transient starts from zero (uic): the kit's models
                       # stopped the operating point at ss, 0.8 and 0.9 V ('timestep too
                       # small'), so the supply is on from t = 0, CLR is high until 140 ns and
                       # both rings settle to idle (21 stages of up to 3 ns) before RUN
PERIODS = 9            # ring periods simulated after START (8 are measured or skipped)
# The longest period of each ring over -40..125 C at each process and supply, ns, from the sizing
# sweep (build/sizing/periods.csv, five-stage rings scaled to 7 and 21 stages). It sizes only the
# first transient's window (1.25 times this); later windows follow the period just measured.
LONGEST_NS = {
    ("tt", 0.7): (12.1, 37.9), ("tt", 0.8): (6.3, 24.0), ("tt", 0.9): (4.0, 19.1),
    ("ss", 0.7): (24.7, 65.2), ("ss", 0.8): (10.2, 33.3), ("ss", 0.9): (5.6, 23.7),
    ("sf", 0.7): (10.1, 32.0), ("sf", 0.8): (5.5, 22.1), ("sf", 0.9): (3.5, 17.8),
    ("ff", 0.7): (6.8, 25.2), ("ff", 0.8): (4.1, 19.1), ("ff", 0.9): (2.8, 15.8),
}


def first_period(ring, supply):
    """A period a little longer than the ring's at this corner (fs is taken as sf)."""
    process = {"fs": "sf"}.get(os.environ.get("SIGNOFF_PROCESS", "ss"), os.environ.get("SIGNOFF_PROCESS", "ss"))
    volts = min((0.7, 0.8, 0.9), key=lambda v: abs(v - supply))
    longest = LONGEST_NS.get((process, volts), LONGEST_NS[("ss", 0.7)])
    return 1.25e-9 * longest[0 if ring == "sensing" else 1]


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench under signoff (signoff run/sim)")
    return value


def vdd():
    return float(env("SIGNOFF_VDD"))


def deck(ring, temps, supply, tag, guess):
    """A deck that runs one ring at each temperature and writes its first counter stage."""
    on, off = ("runs", "runr") if ring == "sensing" else ("runr", "runs")
    node = "qs0" if ring == "sensing" else "qr0"
    lines = [f"* ring alone: {ring}, {tag}",
             f'.include "{env("SIGNOFF_HEADER")}"', f'.include "{env("SIGNOFF_NETLIST")}"',
             *[f'.include "{ROOT}/spice/{name}.spice"' for name in LEVELS],
             f".param vsup={supply}",
             "Vdd vdd 0 {vsup}",
             f"Von {on}_s 0 pwl(0 0 {START} 0 {START + 100e-12} {{vsup}})", f"Ron {on}_s {on} 1k",
             f"Voff {off}_s 0 0", f"Roff {off}_s {off} 1k",
             "Vclr clr_s 0 pwl(0 {vsup} 140n {vsup} 140.1n 0)", "Rclr clr_s clr 1k",
             "Xosc runs runr clr rout qs0 qs1 qs1b qr0 qr1 qr1b vdd 0 ms_osc",
             f".save v({node})", ".options method=gear reltol=1e-4", ".control",
             f"let per = {guess}"]
    for temp in temps:
        lines += [f"option temp={temp}",
                  f"let tstop = {START} + {PERIODS}*per*1.08", "let tstep = per/40",
                  "tran $&tstep $&tstop uic",
                  f"wrdata {tag}_{ring}_{_name(temp)}.dat v({node})",
                  f"meas tran ta when v({node})={supply / 2} rise=2",
                  f"meas tran tb when v({node})={supply / 2} rise=4",
                  "let per = (tb - ta)/4"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _name(temp):
    return f"m{-temp:g}" if temp < 0 else f"p{temp:g}"


def run(ring, temps, supply=None, tag="run", minutes=14):
    """Frequency of one ring alone at each temperature (Hz), in the order of temps."""
    folder = Path(env("SIGNOFF_DIR"))
    supply = vdd() if supply is None else supply
    path = folder / f"{tag}_{ring}.sp"
    path.write_text(deck(ring, temps, supply, tag, first_period(ring, supply)))
    started = time.time()
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{path.name}: ngspice timed out after {minutes} min") from error
    log = done.stdout + done.stderr
    (folder / f"{tag}_{ring}.log").write_text(log)
    bad = [line for line in log.split("\n") if re.search(r"^\s*(Error|ERROR|error:)|Timestep too small|aborted", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"{path.name}: ngspice failed ({done.returncode}): {bad[:2]}")
    node_level = supply / 2
    result = []
    for temp in temps:
        t, values = read_wrdata(folder / f"{tag}_{ring}_{_name(temp)}.dat")
        result.append(2.0 * frequency(t, values[0], node_level, skip=1, periods=3))
    print(f"# {tag} {ring}: {len(temps)} temperatures in {time.time() - started:.1f} s", flush=True)
    return result
