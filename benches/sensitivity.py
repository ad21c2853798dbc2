# ------------------------------------------------------------------------------------------
# sensitivity.py  trimmed error per device shift of each ring
# ------------------------------------------------------------------------------------------
"""Each ring alone as ringsim runs it, on the schematic of ms_osc, with the devices of one
kind shifted in one ring. The kit's process corners are expressed as equivalent shifts."""

import multiprocessing
import os
import re
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringsim  # noqa: E402
from marten import transfer  # noqa: E402
from marten.correction import load_correction  # noqa: E402
from marten.cost import process_seconds  # noqa: E402
from marten.errors import MeasurementError  # noqa: E402
from marten.waveform import read_wrdata  # noqa: E402

# --- shifts ---------------------------------------------------------------------------------
TEMPS = [-40, 27, 125]           # trim at 27 C, judged at both ends
JUDGED = [-40, 125]
VT_STEP = 20.0                   # delvto, mV
UO_STEP = 5.0                    # factuo, %
SUPPLY_STEP = 10.0               # mV, both rings
SUPPLY_WIDE = 100.0              # mV, the supply corners, against the linear prediction
WORKERS = 3

# Every shift is run at both signs and taken as a central difference. At 10 mV and 2 % the
# one-sided steps moved the trimmed error by about one 1024-cycle code (0.13 C), as much as
# the bench's own repeatability. The repeat run starts the window from other first guesses,
# so it moves every time step, which sets the repeatability.
REPEAT_GUESS = 0.85

CORRECTION = ringsim.ROOT / "model" / "correction.toml"
RING_CELLS = {"sensing": ("ms_stage_s", "ms_nand_s"), "reference": ("ms_stage_r", "ms_nand_r")}
FLAVOURS = ("nmos", "pmos")
KINDS = {"vt": ("delvto", "mV", VT_STEP), "uo": ("factuo", "%", UO_STEP)}

# --- DC bench -------------------------------------------------------------------------------
PROCESSES = ["ss", "sf", "ff", "fs"]
CRITERION = 100e-9               # A per square, threshold at |Vds| = VDD
LINEAR_VDS = 0.05                # V, mobility from the current at |Vgs| = VDD
DC_STEP = 1e-3                   # V

# --- tsweep points to predict -------------------------------------------------------------
# A tsweep run folder of the main configuration; MARTEN_TSWEEP_RUN names another one, for
# example that of a clean-clone CI run.
TSWEEP_RUNS = [Path(os.environ["MARTEN_TSWEEP_RUN"])] if os.environ.get("MARTEN_TSWEEP_RUN") else []
TSWEEP_RUNS.append(ringsim.ROOT / "build" / "signoff" / "marten" / "spec" / "tsweep")
TSWEEP_POINTS = [("tt", "tt"), ("ss_cold", "ss"), ("sf_cold", "sf"), ("ff_hot", "ff")]
TSWEEP_SUPPLIES = [0.7, 0.8, 0.9]

BenchError = ringsim.BenchError


class Case(NamedTuple):
    name: str
    rings: tuple                 # rings simulated
    ring: str = ""               # ring whose devices are shifted
    flavour: str = ""
    kind: str = ""
    size: float = 0.0            # mV or %
    supply_mv: float = 0.0
    guess: float = 1.0           # scale of ringsim's first guesses
    process: str = "tt"


# --- the kit's device with delvto and factuo as parameters -------------------------------
def kit_models():
    return Path(ringsim.env("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def shifted_device(library, flavour, delvto, factuo, models):
    """The kit's sg13_lv_<flavour> body as sg13_lv_<flavour>_shift, with delvto (V) and
    factuo as parameters whose defaults are the given values."""
    found = re.search(rf"(?ms)^\.subckt\s+sg13_lv_{flavour}\s.*?^\.ends\b", library)
    if not found:
        raise BenchError(f"no subcircuit sg13_lv_{flavour} in the kit's device library")
    body = found.group(0)
    body = re.sub(rf"^\.subckt\s+sg13_lv_{flavour}\b", f".subckt sg13_lv_{flavour}_shift", body)
    body, n_vt = re.subn(r"(?m)^(\s*\+\s*)delvto=0\s*$", r"\1delvto=delvto", body)
    body, n_uo = re.subn(r"(?m)^(\s*\+\s*)factuo=1\s*$", r"\1factuo=factuo", body)
    if n_vt == 0 or n_vt != n_uo:
        raise BenchError(f"sg13_lv_{flavour}: {n_vt} delvto and {n_uo} factuo lines, expected "
                         "an equal number above zero")
    body, n_header = re.subn(r"(?m)^(\+\s*w=.*)$", rf"\1 delvto={delvto:.6g} factuo={factuo:.6g}",
                             body, count=1)
    body, n_include = re.subn(r"(?m)^\.include\s+(sg13g2_moslv_parm\.lib)\s*$",
                              rf".include {models}/\1", body)
    if n_header != 1 or n_include != 1:
        raise BenchError(f"sg13_lv_{flavour}: parameter line or parameter include not found")
    return body + "\n"


def shift_library(shifts):
    """Both shifted devices; shifts maps flavour to (delvto in V, factuo)."""
    models = kit_models()
    library = (models / "sg13g2_moslv_mod.lib").read_text()
    text = "* kit devices with delvto and factuo as parameters\n"
    for flavour in FLAVOURS:
        delvto, factuo = shifts.get(flavour, (0.0, 1.0))
        text += shifted_device(library, flavour, delvto, factuo, models)
    return text


# --- netlist copies -------------------------------------------------------------------------
def _logical_lines(text):
    """Lines with '+' continuations joined to their first line."""
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line)
    return lines


def shift_cells(text, cells, flavour):
    """Rename sg13_lv_<flavour> to sg13_lv_<flavour>_shift on the instance lines inside the
    subcircuits `cells`. Returns (text, {cell: devices renamed}); every cell must be defined
    once and hold at least one such device."""
    device = re.compile(rf"(?<![\w.]){re.escape(f'sg13_lv_{flavour}')}(?![\w.])")
    counts = {}
    inside = None
    out = []
    for line in _logical_lines(text):
        head = line.split()
        keyword = head[0].lower() if head else ""
        if keyword == ".subckt" and len(head) > 1:
            inside = head[1] if head[1] in cells else None
            if inside:
                if inside in counts:
                    raise BenchError(f"{inside} is defined twice in the netlist")
                counts[inside] = 0
        elif keyword == ".ends":
            inside = None
        elif inside and keyword[:1] == "x":
            code = line.split(";", 1)[0]
            renamed, n = device.subn(f"sg13_lv_{flavour}_shift", code)
            if n > 1:
                raise BenchError(f"{inside}: the device name twice on one line: {line!r}")
            if n:
                line = renamed
                counts[inside] += 1
        out.append(line)
    missing = [cell for cell in cells if not counts.get(cell)]
    if missing:
        raise BenchError(f"no sg13_lv_{flavour} device renamed in {missing}: is the netlist the "
                         "schematic (signoff sim --schematic)?")
    return "\n".join(out) + "\n", counts


def device_sizes(text, cell):
    """{flavour: (W, L) in um} of a stage's devices, which must all share one size."""
    sizes = {}
    inside = False
    for line in _logical_lines(text):
        head = line.split(";", 1)[0].split()
        keyword = head[0].lower() if head else ""
        if keyword == ".subckt":
            inside = len(head) > 1 and head[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[:1] == "x":
            for flavour in FLAVOURS:
                if f"sg13_lv_{flavour}" in head:
                    w = re.search(r"\bw=([\d.]+)u\b", line)
                    length = re.search(r"\bl=([\d.]+)u\b", line)
                    if not (w and length):
                        raise BenchError(f"{cell}: no w=..u l=..u on {line!r}")
                    sizes.setdefault(flavour, set()).add((float(w.group(1)), float(length.group(1))))
    if set(sizes) != set(FLAVOURS) or any(len(s) != 1 for s in sizes.values()):
        raise BenchError(f"{cell}: expected one nmos and one pmos size, found {sizes}")
    return {flavour: s.pop() for flavour, s in sizes.items()}


# --- ring runs ------------------------------------------------------------------------------
def shifts_named():
    """(name, ring, flavour, kind) of every device shift."""
    return [(f"{ring}_{flavour}_{kind}", ring, flavour, kind)
            for ring in ("sensing", "reference") for flavour in FLAVOURS for kind in KINDS]


def cases():
    both = ("sensing", "reference")
    table = [Case("base", both), Case("base_repeat", both, guess=REPEAT_GUESS)]
    table += [Case(f"corner_{process}", both, process=process) for process in PROCESSES]
    for sign, suffix in ((1, "plus"), (-1, "minus")):
        table.append(Case(f"supply_{suffix}", both, supply_mv=sign * SUPPLY_STEP))
        table.append(Case(f"supply_wide_{suffix}", both, supply_mv=sign * SUPPLY_WIDE))
        for name, ring, flavour, kind in shifts_named():
            table.append(Case(f"{name}_{suffix}", (ring,), ring, flavour, kind,
                              sign * KINDS[kind][2]))
    return table


def run_case(case):
    """{ring: [f at each of TEMPS]} and the worst half-window spread of one case, in its
    own folder under the bench's."""
    root = Path(ringsim.env("SIGNOFF_DIR"))
    folder = root / case.name
    folder.mkdir(exist_ok=True)
    os.environ["SIGNOFF_DIR"] = str(folder)
    if case.process != "tt":
        header = folder / "header.spice"
        header.write_text(corner_header(Path(ringsim.env("SIGNOFF_HEADER")).read_text(), case.process))
        os.environ["SIGNOFF_HEADER"] = str(header)
    if case.ring:
        netlist = Path(ringsim.env("SIGNOFF_NETLIST")).read_text()
        shifts = {case.flavour: (1e-3 * case.size, 1.0) if case.kind == "vt"
                  else (0.0, 1.0 + 1e-2 * case.size)}
        shifted = netlist
        for cell in RING_CELLS[case.ring]:
            shifted, counts = shift_cells(shifted, (cell,), case.flavour)
        copy = folder / "cells_shifted.spice"
        copy.write_text(f"* {case.name}: {case.ring} ring's {case.flavour} shifted\n"
                        + shift_library(shifts) + shifted)
        os.environ["SIGNOFF_NETLIST"] = str(copy)
    supply = ringsim.vdd() + 1e-3 * case.supply_mv
    for ring in ringsim.FIRST_GUESS:
        ringsim.FIRST_GUESS[ring] *= case.guess
    first = len(ringsim.spreads)
    result = {ring: ringsim.run(ring, TEMPS, supply=supply, tag=case.name) for ring in case.rings}
    os.environ["SIGNOFF_DIR"] = str(root)
    return case, result, max(ringsim.spreads[first:])


def errors_at(f1, f2, correction):
    """Trimmed error at each of TEMPS, the product's trim and correction."""
    return transfer.trimmed_errors(TEMPS, transfer.ratio(f1, f2), correction)


# --- DC bench of the kit's corners ------------------------------------------------------------
def dc_deck(header, devices, supply, shifted, data):
    """Every ring device flavour at |Vds| = VDD and at LINEAR_VDS, gate swept 0..VDD, source
    and bulk at 0; the pmos mirrored to negative voltages."""
    suffix = "_shift" if shifted else ""
    lines = ["* ring devices, threshold and linear current", header.rstrip(),
             f"Vg g 0 0", "Egp gp 0 g 0 -1"]
    saved = []
    for name, (flavour, w, length) in devices.items():
        sign, gate = (1, "g") if flavour == "nmos" else (-1, "gp")
        for bias, vds in (("sat", supply), ("lin", LINEAR_VDS)):
            node = f"d_{name}_{bias}"
            lines.append(f"V{node} {node} 0 {sign * vds:.4g}")
            lines.append(f"X{node} {node} {gate} 0 0 sg13_lv_{flavour}{suffix} w={w:g}u l={length:g}u")
            saved.append(f"i(V{node})")
    lines.append(".control")
    for temp in TEMPS:
        lines += [f"option temp={temp}",
                  f"dc Vg 0 {supply:.4g} {DC_STEP:g}",
                  f"wrdata {data}_{ringsim._name(temp)}.dat {' '.join(saved)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def dc_figures(path, devices, supply):
    """{device: (threshold in mV, ln of the linear current)} from one DC sweep."""
    vg, currents = read_wrdata(path)
    if abs(vg[-1] - supply) > 1e-6:
        raise BenchError(f"{path.name}: the sweep ends at {vg[-1]} V, not {supply} V")
    figures = {}
    for k, (name, (flavour, w, length)) in enumerate(devices.items()):
        sat, lin = np.abs(currents[2 * k]), np.abs(currents[2 * k + 1])
        target = CRITERION * w / length
        above = np.flatnonzero(sat >= target)
        if above.size == 0 or above[0] == 0 or np.any(np.diff(np.log(sat[above[0] - 1:])) <= 0):
            raise BenchError(f"{path.name}: {name} does not cross {target:.3g} A once")
        i = above[0]
        a, b = np.log(sat[i - 1]), np.log(sat[i])
        threshold = vg[i - 1] + (np.log(target) - a) / (b - a) * (vg[i] - vg[i - 1])
        figures[name] = (1e3 * threshold, float(np.log(lin[-1])))
    return figures


def corner_header(header, process):
    text, n = re.subn(r"(cornerMOSlv\.lib\s+)mos_tt\b", rf"\1mos_{process}", header)
    if n != 1:
        raise BenchError(f"the header names cornerMOSlv.lib mos_tt {n} times, expected once")
    return text


def run_dc(folder, header, netlist, supply):
    """Equivalent (delvto in mV, factuo in %) of each process against tt, per ring device and
    temperature, from a two-by-two Jacobian of the DC figures measured at tt."""
    folder.mkdir(exist_ok=True)
    devices = {}
    for ring, (stage, _) in RING_CELLS.items():
        for flavour, (w, length) in device_sizes(netlist, stage).items():
            devices[f"{ring}_{flavour}"] = (flavour, w, length)

    decks = {"tt": (header, None),
             "tt_vt": (header, {f: (1e-3 * VT_STEP, 1.0) for f in FLAVOURS}),
             "tt_uo": (header, {f: (0.0, 1.0 + 1e-2 * UO_STEP) for f in FLAVOURS})}
    for process in PROCESSES:
        decks[process] = (corner_header(header, process), None)

    figures = {}
    for name, (text, shifts) in decks.items():
        if shifts:
            (folder / f"{name}_shift.lib").write_text(shift_library(shifts))
            text += f".include {name}_shift.lib\n"
        ringsim._simulate(folder, f"dc_{name}", dc_deck(text, devices, supply, bool(shifts), name),
                          ringsim.HUNG)
        for temp in TEMPS:
            figures[name, temp] = dc_figures(folder / f"{name}_{ringsim._name(temp)}.dat",
                                             devices, supply)

    shifts = {}
    for temp in TEMPS:
        for device in devices:
            base = np.array(figures["tt", temp][device])
            jacobian = np.column_stack([(np.array(figures["tt_vt", temp][device]) - base) / VT_STEP,
                                        (np.array(figures["tt_uo", temp][device]) - base) / UO_STEP])
            if abs(np.linalg.det(jacobian)) < 1e-12:
                raise BenchError(f"{device} at {temp} C: singular Jacobian {jacobian}")
            for process in PROCESSES:
                moved = np.array(figures[process, temp][device]) - base
                shifts[process, device, temp] = (np.linalg.solve(jacobian, moved), moved)
    return devices, shifts, figures


# --- tsweep figures ---------------------------------------------------------------------------
def tsweep_frequencies(folder):
    """{(ring, temp): f} from a tsweep run's command.log, which may be partial."""
    log = folder / "command.log"
    if not log.is_file():
        return {}
    found = {}
    for ring, temp, f in re.findall(r"(?m)^# tsweep (sensing|reference) (-?\d+) C: f = ([\d.]+) MHz",
                                    log.read_text(errors="replace")):
        found[ring, int(temp)] = 1e6 * float(f)
    return found


def tsweep_run(correction):
    """From the first tsweep run folder found: {(point, supply): {temp: trimmed error}} at the
    judged temperatures that its logs reach together with 27 C, the tt point's frequencies at
    the supply of this bench ({ring: [f at TEMPS]}, or None) and the folder."""
    for root in TSWEEP_RUNS:
        if not root.is_dir():
            continue
        table = {}
        typical = None
        for point, _ in TSWEEP_POINTS:
            for supply in TSWEEP_SUPPLIES:
                found = tsweep_frequencies(root / f"{point}_vdd_{supply:g}")
                temps = [t for t in TEMPS if ("sensing", t) in found and ("reference", t) in found]
                if 27 not in temps or len(temps) < 2:
                    continue
                f1 = [found["sensing", t] for t in temps]
                f2 = [found["reference", t] for t in temps]
                errors = transfer.trimmed_errors(temps, transfer.ratio(f1, f2), correction)
                table[point, supply] = {t: e for t, e in zip(temps, errors) if t != 27}
                if point == "tt" and abs(supply - ringsim.vdd()) < 1e-9 and temps == TEMPS:
                    typical = {"sensing": f1, "reference": f2}
        if table:
            return table, typical, root
    return {}, None, None


# --- main -----------------------------------------------------------------------------------
def ring_runs():
    """{case name: (case, {ring: f at TEMPS})} and the worst half-window spread."""
    todo = sorted(cases(), key=lambda c: -len(c.rings))
    pool = multiprocessing.get_context("fork").Pool(WORKERS, maxtasksperchild=1)
    try:
        done = pool.map(run_case, todo, chunksize=1)
    finally:
        pool.close()
        pool.join()
    return {case.name: (case, result) for case, result, _ in done}, max(s for *_, s in done)


def predict(log_f, slopes, shifts, process, supply, vdd):
    """{ring: f at TEMPS} moved from log_f by the process's equivalent shifts and the supply."""
    f = {}
    for ring in log_f:
        moved = np.array(log_f[ring], dtype=float)
        if process != "tt":
            for name, shifted_ring, flavour, kind in shifts_named():
                if shifted_ring == ring:
                    equivalent = np.array([shifts[process, f"{ring}_{flavour}", t][0]
                                           [list(KINDS).index(kind)] for t in TEMPS])
                    moved = moved + slopes[name][ring] * equivalent
        moved = moved + slopes["supply"][ring] * (1e3 * (vdd - supply) / SUPPLY_STEP)
        f[ring] = np.exp(moved)
    return f


def main():
    started = time.time()
    supply = ringsim.vdd()
    process = ringsim.env("SIGNOFF_PROCESS")
    if process != "tt":
        raise BenchError(f"the sensitivities are taken at tt, not {process}")
    netlist = Path(ringsim.env("SIGNOFF_NETLIST")).read_text()
    for cells in RING_CELLS.values():
        for flavour in FLAVOURS:
            for cell in cells:
                shift_cells(netlist, (cell,), flavour)
    correction = load_correction(CORRECTION)
    print(f"# schematic netlist of ms_osc (every figure below), tt, {supply:g} V; shifts at both "
          f"signs: delvto {VT_STEP:g} mV, factuo {UO_STEP:g} %, supply {SUPPLY_STEP:g} mV", flush=True)

    # ring runs
    runs, spread = ring_runs()
    base = runs["base"][1]
    log_f = {ring: np.log(base[ring]) for ring in base}
    base_errors = errors_at(base["sensing"], base["reference"], correction)
    print("# base: " + "  ".join(f"{t:g} C R = {r:.5f} error {e:+.3f} C" for t, r, e in
                                 zip(TEMPS, transfer.ratio(base["sensing"], base["reference"]),
                                     base_errors)))

    # repeatability
    again = runs["base_repeat"][1]
    repeat_errors = errors_at(again["sensing"], again["reference"], correction) - base_errors
    repeat_f = max(float(np.max(np.abs(np.log(again[ring]) - log_f[ring]))) for ring in base)
    print(f"# repeat with first guesses x{REPEAT_GUESS:g}: error moves {repeat_errors[0]:+.3f} C at "
          f"-40 C, {repeat_errors[2]:+.3f} C at 125 C; f moves up to {100 * repeat_f:.4f} %")
    print(f"repeat_f_pct = {100 * repeat_f:.4f}")
    print(f"repeat_err_c = {float(np.max(np.abs(repeat_errors))):.4f}")

    # sensitivities
    print(f"\n# trimmed error per unit shift, central difference, and the one-sided values "
          f"(+ / -), C per unit")
    print(f"# {'shift':<24} {'unit':<6} {'-40 C':>8} {'125 C':>8}   {'-40 C +/-':>15} "
          f"{'125 C +/-':>15}   d ln f per unit at -40/27/125 C, %")
    slopes = {}
    labels = [("supply", "supply, both rings", "10 mV")]
    labels += [(name, f"{ring} {flavour} {KINDS[kind][0]}", KINDS[kind][1])
               for name, ring, flavour, kind in shifts_named()]
    for name, label, unit in labels:
        case = runs[f"{name}_plus"][0]
        size = case.supply_mv / SUPPLY_STEP if case.supply_mv else case.size
        moved = {}
        for suffix in ("plus", "minus"):
            result = runs[f"{name}_{suffix}"][1]
            moved[suffix] = {ring: result.get(ring, base[ring]) for ring in base}
        errors = {k: errors_at(f["sensing"], f["reference"], correction) for k, f in moved.items()}
        central = (errors["plus"] - errors["minus"]) / (2 * size)
        plus = (errors["plus"] - base_errors) / size
        minus = (base_errors - errors["minus"]) / size
        slopes[name] = {ring: (np.log(moved["plus"][ring]) - np.log(moved["minus"][ring])) / (2 * size)
                        for ring in case.rings}
        one_sided = {ring: ((np.log(moved["plus"][ring]) - log_f[ring]) / size,
                            (log_f[ring] - np.log(moved["minus"][ring])) / size) for ring in case.rings}
        text = "  ".join(f"{ring} " + "/".join(f"{100 * s:+.4f}" for s in slopes[name][ring])
                         for ring in case.rings)
        print(f"# {label:<24} {unit:<6} {central[0]:+8.4f} {central[2]:+8.4f}   "
              f"{plus[0]:+7.3f}/{minus[0]:+7.3f} {plus[2]:+7.3f}/{minus[2]:+7.3f}   {text}")
        for t, value in zip(TEMPS, central):
            if t in JUDGED:
                print(f"sens_{name}_{ringsim._name(t)}_c = {value:.5f}")
        worst = max(float(np.max(np.abs(a - b) / np.abs(a + b) * 2)) for a, b in one_sided.values())
        print(f"linearity_{name}_pct = {100 * worst:.2f}")
    print(f"spread_max_pct = {100 * spread:.4f}")

    # supply corners against the linear prediction
    for suffix, sign in (("minus", -1), ("plus", 1)):
        wide = runs[f"supply_wide_{suffix}"][1]
        measured = errors_at(wide["sensing"], wide["reference"], correction)
        f = predict(log_f, slopes, {}, "tt", supply, supply + sign * 1e-3 * SUPPLY_WIDE)
        linear = errors_at(f["sensing"], f["reference"], correction)
        print(f"# supply {supply + sign * 1e-3 * SUPPLY_WIDE:g} V, schematic: trimmed error "
              f"{measured[0]:+.3f} C at -40 C, {measured[2]:+.3f} C at 125 C; from the "
              f"{SUPPLY_STEP:g} mV slope {linear[0]:+.3f} and {linear[2]:+.3f} C")

    # corners as equivalent shifts
    header = Path(ringsim.env("SIGNOFF_HEADER")).read_text()
    devices, shifts, _ = run_dc(Path(ringsim.env("SIGNOFF_DIR")) / "dc", header, netlist, supply)
    print(f"\n# equivalent shifts against tt: threshold at {1e9 * CRITERION:g} nA per square, "
          f"|Vds| = {supply:g} V; linear current at |Vgs| = {supply:g} V, |Vds| = {LINEAR_VDS:g} V")
    print(f"# {'process':<8} {'device':<24} {'temp':>5} {'dVt mV':>8} {'dlnI %':>8} "
          f"{'delvto mV':>10} {'factuo %':>9}")
    for process in PROCESSES:
        for device, (flavour, w, length) in devices.items():
            for temp in TEMPS:
                (vt, uo), (d_vt, d_ln) = shifts[process, device, temp]
                print(f"# {process:<8} {device + f' {w:g}/{length:g} um':<24} {temp:>5} {d_vt:+8.2f} "
                      f"{100 * d_ln:+8.2f} {vt:+10.2f} {uo:+9.2f}")

    # prediction of the tsweep points
    measured, typical, source = tsweep_run(correction)
    # the prediction against the schematic's own corners
    print(f"\n# schematic rings at each process, {supply:g} V: trimmed error predicted from the "
          "sensitivities against that of a ring run at the process")
    print(f"# {'process':<8} {'predicted -40/125':>19} {'run -40/125':>19}   "
          "ln f run - predicted at -40/27/125 C, %")
    for process in PROCESSES:
        f = predict(log_f, slopes, shifts, process, supply, supply)
        predicted = errors_at(f["sensing"], f["reference"], correction)
        run = runs[f"corner_{process}"][1]
        direct = errors_at(run["sensing"], run["reference"], correction)
        misses = "  ".join(f"{ring} " + "/".join(f"{100 * m:+.2f}" for m in
                                                 np.log(run[ring]) - np.log(f[ring])) for ring in f)
        print(f"# {process:<8} {predicted[0]:+9.3f} {predicted[2]:+9.3f} {direct[0]:+9.3f} "
              f"{direct[2]:+9.3f}   {misses}")
        print(f"corner_{process}_err_abs_c = {max(abs(direct[0]), abs(direct[2])):.4f}")
        print(f"corner_{process}_pred_err_abs_c = {max(abs(predicted[0]), abs(predicted[2])):.4f}")

    print("\n# tsweep points predicted from the sensitivities: from the schematic base, and from "
          "the tsweep run's own tt point at %g V where it has one" % supply)
    print("# tsweep run: " + (str(source) if source else "none found, no comparison made"))
    print(f"# {'point':<14} {'schematic -40/125':>19} {'tsweep tt -40/125':>19} {'run -40/125':>19}")
    for point, process in TSWEEP_POINTS:
        for vdd in TSWEEP_SUPPLIES:
            f = predict(log_f, slopes, shifts, process, supply, vdd)
            predicted = errors_at(f["sensing"], f["reference"], correction)
            text = f"{predicted[0]:+9.3f} {predicted[2]:+9.3f}"
            if typical:
                f = predict({r: np.log(typical[r]) for r in typical}, slopes, shifts, process, supply, vdd)
                from_run = errors_at(f["sensing"], f["reference"], correction)
                text += f" {from_run[0]:+9.3f} {from_run[2]:+9.3f}"
            else:
                text += f" {'-':>9} {'-':>9}"
            run = measured.get((point, vdd), {})
            text += " " + " ".join(f"{run[t]:+9.3f}" if t in run else f"{'-':>9}" for t in JUDGED)
            print(f"# {point + f' {vdd:g} V':<14} {text}")
            print(f"pred_{point}_{int(round(1e3 * vdd))}_err_abs_c = "
                  f"{max(abs(predicted[0]), abs(predicted[2])):.4f}")

    print(f"sensitivity_runtime_s = {time.time() - started:.1f}")
    print(f"cpu_s = {process_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, OSError) as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        sys.exit(1)
