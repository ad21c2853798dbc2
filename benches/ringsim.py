# ------------------------------------------------------------------------------------------
# ringsim.py  one ring of ms_osc alone, on transistors
# ------------------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from marten.errors import MeasurementError  # noqa: E402
from marten.waveform import read_wrdata, rising_edges, ring_frequency  # noqa: E402

# --- the window ------------------------------------------------------------------------------
# Each transient starts from zero (uic) with the supply on: the kit's models stopped the
# operating point of ms_osc at ss, 0.8 and 0.9 V. The rings settle to idle within half a ring
# period while CLR is held; RUN rises after half a ring period, through 1 kOhm with a 100 ps edge.
# A quarter period is too short, so the ring still had an edge in flight at RUN (ss_cold).
# The first edge after RUN comes about one period later, and its period is already steady,
# so two periods from the first edge read both rings within 0.003 % of four periods after a
# settling of two (Design description, section 8.1).
LEAD = 0.5             # ring periods from t = 0 to RUN
LEAD_MIN = 10e-9
SETTLE = 0.5           # ring periods skipped after RUN
PERIODS = 2            # ring periods measured
SPARE = 1.0            # ring periods for the first edge's delay after RUN
MARGIN = 1.1           # window beyond the periods needed
TOLERANCE = 2e-3       # measured periods must agree within this
ATTEMPTS = 6

# First guesses a tenth below the periods at tt, -40 C (15.4 and 73 ns), and each next
# temperature's guess a tenth below the period just found: a run whose period lies within
# about -10 % and +20 % of its guess needs no second run, and a guess below the period only
# makes the step finer. Where the bench has timed the sensing ring at the reference ring's
# first temperature and RATIO_GUESS sensing periods are longer than the first guess, the
# reference ring starts from those: from tt to ss_cold at -40 C, R falls from 4.76 to 3.84
# while the periods grow 3.3 and 2.7 times. At 27 C R is 5.29, too far from the ratio.
FIRST_GUESS = {"sensing": 14e-9, "reference": 66e-9}   # ring period, s; the loop follows the ring
NEXT_GUESS = 0.9
RATIO_GUESS = 4.0      # first reference guess in sensing periods

# The frequency converges with the largest time step, not with the error control: at a
# twentieth of a stage delay both rings read within 0.02 % of a step twice as fine, while a
# fixed share of the period left the 21-stage ring 0.3 % off at ss, 0.7 V, -40 C.
STEPS_PER_DELAY = 20
METHOD = "method=trap reltol=1e-4"

# A run that has not ended after this many minutes is taken as hung. Every run of the main
# configuration shares the cores with all the others (Makefile), so a ring run of a minute
# alone can take ten; the bench's own minutes in signoff/marten.toml bound the whole bench.
HUNG = 100

sys.path.insert(0, str(ROOT / "spice"))
from gen_rings import RINGS  # noqa: E402

STAGES = {"sensing": RINGS["ms_ring_s"][2] + 1, "reference": RINGS["ms_ring_r"][2] + 1}

LEVELS = ["ms_ring_s", "ms_ring_r", "ms_osc"]          # levels above the listed leaves

spreads = []           # half-window spread of every measurement of this run
sensing_periods = {}   # (temp, supply) -> sensing period found by this run


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench under signoff (signoff run/sim)")
    return value


def vdd():
    return float(env("SIGNOFF_VDD"))


def _own_levels():
    """The levels that the netlist from signoff does not define: a drawn ms_osc comes from
    signoff as its extracted netlist and must not be shadowed by a schematic here."""
    netlist = Path(env("SIGNOFF_NETLIST")).read_text()
    defined = {m.lower() for m in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist)}
    return [] if "ms_osc" in defined else LEVELS


def deck(ring, temp, supply, start, tstop, tmax, data):
    on, off = ("runs", "runr") if ring == "sensing" else ("runr", "runs")
    node = "xosc.cks" if ring == "sensing" else "rout"
    lines = [f"* {ring} ring alone at {temp:g} C, {supply:g} V",
             f'.include "{env("SIGNOFF_HEADER")}"',
             f'.include "{env("SIGNOFF_NETLIST")}"',
             *[f'.include "{ROOT}/spice/{name}.spice"' for name in _own_levels()],
             f".param vsup={supply}",
             "Vdd vdd 0 {vsup}",
             f"Von {on}_s 0 pwl(0 0 {start:.4e} 0 {start + 100e-12:.4e} {{vsup}})",
             f"Ron {on}_s {on} 1k",
             f"Voff {off}_s 0 0",
             f"Roff {off}_s {off} 1k",
             f"Vclr clr_s 0 pwl(0 {{vsup}} {0.6 * start:.4e} {{vsup}} {0.6 * start + 100e-12:.4e} 0)",
             "Rclr clr_s clr 1k",
             "Xosc runs runr clr rout qs0 qs1 qs1b qr0 qr1 qr1b vdd 0 ms_osc",
             f".save v({on}) v({node})",
             f".options {METHOD}",
             ".control",
             f"option temp={temp}",
             f"tran {tmax:.4e} {tstop:.4e} 0 {tmax:.4e} uic",
             f"wrdata {data} v({on}) v({node})",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def _simulate(folder, name, text, minutes):
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{path.name}: ngspice timed out after {minutes} min") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n")
           if re.search(r"^\s*(Error|ERROR|error:)|Timestep too small|aborted", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"{path.name}: ngspice failed ({done.returncode}): {bad[:2]}")


def measure(ring, temp, supply, tag, guess, minutes=HUNG):
    """(f in Hz with its spread, the ring period found) of one ring at one temperature.
    The window and the largest step follow the ring: the run is repeated with the period it
    found until the step is at most a STEPS_PER_DELAY-th of a stage delay and the window
    holds SETTLE + PERIODS periods after RUN."""
    folder = Path(env("SIGNOFF_DIR"))
    level = supply / 2
    span = SETTLE + PERIODS + SPARE
    for attempt in range(ATTEMPTS):
        start = max(LEAD * guess, LEAD_MIN)
        tstop = start + span * guess * MARGIN
        tmax = guess / (2 * STAGES[ring] * STEPS_PER_DELAY)
        name = f"{tag}_{ring}_{_name(temp)}"
        data = f"{name}.dat"
        _simulate(folder, name, deck(ring, temp, supply, start, tstop, tmax, data), minutes)
        t, (run, q) = read_wrdata(folder / data)
        starts = rising_edges(t, run, level)
        if starts.size != 1:
            raise BenchError(f"{name}: RUN crosses {level} V upwards {starts.size} times")
        edges = rising_edges(t, q, level)
        edges = edges[edges > starts[0]]

        # Too slow for the window. The guess only grows here: a lead far below the period
        # leaves the ring an edge in flight at RUN, which a period taken from the edges
        # that were seen would follow down.
        if edges.size < 3:
            print(f"# {name}: {edges.size} edges with a guess of {1e9 * guess:.2f} ns, run again",
                  flush=True)
            guess *= 3
            continue

        # step too coarse, or window too short
        period = float(np.median(np.diff(edges)))
        if period * 1.1 < guess:
            print(f"# {name}: period {1e9 * period:.2f} ns under its guess, run again", flush=True)
            guess = period
            continue
        if np.count_nonzero(edges >= starts[0] + SETTLE * period) < PERIODS + 1:
            print(f"# {name}: period {1e9 * period:.2f} ns too long for the window, run again",
                  flush=True)
            guess, span = max(guess, period), span + 1
            continue

        try:
            f = ring_frequency(t, q, level, starts[0], PERIODS, SETTLE, TOLERANCE)
        except MeasurementError as error:
            raise BenchError(f"{name}: {error}") from error
        return f, period
    raise BenchError(f"{tag} {ring} at {temp:g} C: no steady period after {ATTEMPTS} runs")


def _name(temp):
    return f"m{-temp:g}" if temp < 0 else f"p{temp:g}"


def run(ring, temps, supply=None, tag="run"):
    """Frequency of one ring alone at each temperature (Hz), in the order of temps."""
    supply = vdd() if supply is None else supply
    started = time.time()
    guess = FIRST_GUESS[ring]
    if ring == "reference" and (temps[0], supply) in sensing_periods:
        guess = max(guess, RATIO_GUESS * sensing_periods[temps[0], supply])
    result = []
    for temp in temps:
        f, period = measure(ring, temp, supply, tag, guess)
        guess = NEXT_GUESS * period
        if ring == "sensing":
            sensing_periods[temp, supply] = period
        result.append(float(f))
        spreads.append(f.spread)
        print(f"# {tag} {ring} {temp:g} C: f = {1e-6 * f:.5f} MHz, half-window spread "
              f"{100 * f.spread:.4f} %", flush=True)
    print(f"# {tag} {ring}: {len(temps)} temperatures in {time.time() - started:.1f} s", flush=True)
    return result
