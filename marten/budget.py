# ------------------------------------------------------------------------------------------
# budget.py  error budget of the trimmed reading
# ------------------------------------------------------------------------------------------

import argparse
import csv
import hashlib
import math
import re
import sys
from pathlib import Path

import numpy as np

from marten import transfer
from marten.correction import load_correction, read_tsweep
from marten.errors import MeasurementError

LIMIT_C = 5.0
TYPICAL = ("tt", 0.8)
COLD, HOT = -40.0, 125.0
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
POINT = re.compile(r"(?P<corner>\w+?)_vdd_(?P<vdd>\d+(\.\d+)?)")
LOGGED_ERROR = re.compile(r"^# T =\s*(\S+) C\s+trimmed error\s+(\S+) C\s*$", re.M)


# --- run folder --------------------------------------------------------------------------
def read_values(run):
    """spec/values.csv -> list of dicts (row, where, value, unit, netlist); every value a
    finite number."""
    path = Path(run) / "spec" / "values.csv"
    try:
        with path.open(newline="", encoding="utf-8") as handle:
            rows = [row for row in csv.reader(handle) if row]
    except (OSError, UnicodeDecodeError, csv.Error) as e:
        raise MeasurementError(f"{path}: cannot read: {e}") from e
    if not rows or [h.strip() for h in rows[0]] != VALUES_HEADER:
        raise MeasurementError(f"{path}: header must be {','.join(VALUES_HEADER)}")
    values = []
    for n, row in enumerate(rows[1:], 2):
        if len(row) != len(VALUES_HEADER):
            raise MeasurementError(f"{path}:{n}: {len(row)} fields, expected {len(VALUES_HEADER)}")
        entry = dict(zip(VALUES_HEADER, (field.strip() for field in row)))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise MeasurementError(f"{path}:{n}: not a number: {entry['value']!r}") from None
        if not math.isfinite(entry["value"]) or not entry["row"]:
            raise MeasurementError(f"{path}:{n}: row {entry['row']!r}, value {entry['value']!r}")
        values.append(entry)
    return values


def row_values(values, name):
    return [v for v in values if v["row"] == name]


def tsweep_points(run):
    """Every tsweep point folder -> {(corner, vdd): folder}; at least the typical one."""
    folder = Path(run) / "spec" / "tsweep"
    points = {}
    if folder.is_dir():
        for point in sorted(folder.iterdir()):
            match = POINT.fullmatch(point.name)
            if match and point.is_dir():
                points[(match["corner"], float(match["vdd"]))] = point
    if TYPICAL not in points:
        raise MeasurementError(f"{folder}: no tsweep point at tt, 0.8 V (tt_vdd_0.8)")
    return points


def tsweep_ratios(folder):
    """A point's tsweep.csv -> (temps, R) as arrays in the file's order."""
    temps, f1, f2 = read_tsweep(folder / "tsweep.csv")
    return np.array(temps), transfer.ratio(f1, f2)


def logged_errors(folder):
    """The trimmed errors that the run printed in the point's command.log -> {T: error}."""
    try:
        text = (folder / "command.log").read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError):
        return {}
    return {float(t): float(e) for t, e in LOGGED_ERROR.findall(text)}


def figure_in_log(path, name):
    """The one line `name = number` of a command.log, as a float."""
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as e:
        raise MeasurementError(f"{path}: cannot read: {e}") from e
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} lines '{name} = ...', expected 1")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasurementError(f"{path}: {name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{path}: {name} = {found[0]!r} is not finite")
    return value


def netlist(run, bench):
    """Which ms_osc a bench's runs held: "extracted" when every point's cells.spice holds
    the extracted core, "schematic" when none does, "mixed" otherwise; None without runs."""
    found = set()
    for cells in sorted((Path(run) / "spec" / bench).glob("*/cells.spice")):
        try:
            text = cells.read_text(encoding="utf-8", errors="replace")
        except OSError as e:
            raise MeasurementError(f"{cells}: cannot read: {e}") from e
        found.add("extracted by Magic" in text)
    if not found:
        return None
    return {frozenset([True]): "extracted", frozenset([False]): "schematic"}.get(frozenset(found), "mixed")


def mismatch_samples(run):
    """err_cold_c and err_hot_c of every sample folder -> two arrays, in sample order."""
    folder = Path(run) / "spec" / "mismatch"
    samples = sorted((p for p in folder.glob("*_sample_*") if p.is_dir()),
                     key=lambda p: (len(p.name), p.name))
    if len(samples) < 2:
        raise MeasurementError(f"{folder}: {len(samples)} mismatch samples, need at least 2")
    cold = np.array([figure_in_log(p / "command.log", "err_cold_c") for p in samples])
    hot = np.array([figure_in_log(p / "command.log", "err_hot_c") for p in samples])
    return cold, hot


# --- terms -------------------------------------------------------------------------------
def code_steps(temps, ratios, n=1024):
    """One N-cycle code in C at each temperature of a sweep at TRIM = 1.0: the interval
    steps dT / (N dR) between neighbouring points, the coarser of the two beside each point."""
    order = np.argsort(temps)
    t, r = np.asarray(temps, float)[order], np.asarray(ratios, float)[order]
    dr = np.diff(r)
    if np.any(dr == 0):
        raise MeasurementError("R does not change between two temperatures: no code step")
    interval = np.abs(np.diff(t) / (n * dr))
    steps = np.maximum(np.concatenate([interval[:1], interval]), np.concatenate([interval, interval[-1:]]))
    out = np.empty_like(steps)
    out[order] = steps
    return out


def quantisation(values, temps, typical_ratios, from_tsweep=False):
    """The step of one 1024-cycle code at each temperature, and where it comes from."""
    step = row_values(values, "quant_step")
    if step:
        worst = max(step, key=lambda v: v["value"])
        return (np.full(len(temps), worst["value"]),
                f"agree.step_c (row quant_step), the coarsest in the run: {worst['value']:.4g} C at {worst['where']}")
    if not from_tsweep:
        raise MeasurementError(
            "the run holds no agree.step_c (row quant_step); give --step-from-tsweep to take "
            "the 1024-cycle code step from the tsweep at tt, 0.8 V instead")
    steps = code_steps(temps, typical_ratios)
    return steps, ("no agree.step_c in the run: the 1024-cycle code step dT/(1024 dR) from the "
                   f"tsweep at tt, 0.8 V, {steps.min():.3f} to {steps.max():.3f} C")


def along(temps, cold, hot):
    """A term known at -40 and 125 C, taken as zero at the trim point and linear in
    T - 27 on each side of it."""
    temps = np.asarray(temps, float)
    below = cold * (transfer.T_TRIM - temps) / (transfer.T_TRIM - COLD)
    above = hot * (temps - transfer.T_TRIM) / (HOT - transfer.T_TRIM)
    return np.where(temps <= transfer.T_TRIM, below, above)


def build(run, correction_path, from_tsweep=False, rail_drift_mv=0.0):
    """Every term of the budget at each temperature of the typical tsweep -> dict."""
    correction = load_correction(correction_path)
    values = read_values(run)
    points = tsweep_points(run)

    # trimmed error at every point
    temps, typical = tsweep_ratios(points[TYPICAL])
    for needed in (COLD, transfer.T_TRIM, HOT):
        if needed not in temps:
            raise MeasurementError(f"{points[TYPICAL]}: the tsweep holds no point at {needed:g} C")
    errors, ratios, drift = {}, {}, 0.0
    for key, folder in points.items():
        t, r = tsweep_ratios(folder)
        if not np.array_equal(np.sort(t), np.sort(temps)):
            raise MeasurementError(f"{folder}: temperatures {t} differ from tt, 0.8 V's {temps}")
        order = np.argsort(t)[np.argsort(np.argsort(temps))]
        ratios[key] = r[order]
        errors[key] = transfer.trimmed_errors(temps, ratios[key], correction)
        logged = logged_errors(folder)
        for temp, e in zip(temps, errors[key]):
            if temp in logged:
                drift = max(drift, abs(logged[temp] - e))

    residual = errors[TYPICAL]
    supply_keys = [k for k in errors if k[0] == TYPICAL[0] and k != TYPICAL]
    process_keys = [k for k in errors if k[0] != TYPICAL[0] and k[1] == TYPICAL[1]]
    if not supply_keys:
        raise MeasurementError("no tsweep at tt at another supply than 0.8 V")

    def spread(keys):
        if not keys:
            return np.zeros(len(temps)), []
        table = np.array([np.abs(errors[k] - residual) for k in keys])
        return table.max(axis=0), [keys[i] for i in table.argmax(axis=0)]

    supply, supply_at = spread(supply_keys)
    process, process_at = spread(process_keys)

    # mismatch about the typical run
    cold, hot = mismatch_samples(run)
    at = {float(t): i for i, t in enumerate(temps)}
    shift_cold = float(np.mean(cold)) - residual[at[COLD]]
    shift_hot = float(np.mean(hot)) - residual[at[HOT]]
    sigma_cold, sigma_hot = float(np.std(cold, ddof=1)), float(np.std(hot, ddof=1))
    for name, samples in (("mismatch_cold", cold), ("mismatch_hot", hot)):
        judged = sorted(v["value"] for v in row_values(values, name))
        mine = [np.mean(samples) - 3 * np.std(samples, ddof=1), np.mean(samples) + 3 * np.std(samples, ddof=1)]
        if judged and (len(judged) != 2 or max(abs(a - b) for a, b in zip(judged, mine)) > 0.01):
            raise MeasurementError(
                f"{name}: {len(samples)} samples give mean -+ 3 sigma {mine[0]:.4f}, {mine[1]:.4f} C, "
                f"the values file {judged}: the sample folders are not the run's")
    mean = along(temps, shift_cold, shift_hot)
    three_sigma = along(temps, 3 * sigma_cold, 3 * sigma_hot)

    # supply bench and rail drift
    sens = row_values(values, "supply_sensitivity")
    if not sens:
        raise MeasurementError("the run holds no supply.sens_c_per_mv (row supply_sensitivity)")
    sens_c_per_mv = max(v["value"] for v in sens)
    drift_term = np.full(len(temps), abs(sens_c_per_mv * rail_drift_mv))

    quant, quant_source = quantisation(values, temps, typical, from_tsweep)

    # combination
    worst_case = (np.abs(residual) + supply + process + np.abs(mean) + three_sigma + quant + drift_term)
    rss = np.abs(residual + mean) + np.sqrt(supply**2 + process**2 + three_sigma**2 + quant**2 + drift_term**2)
    measured = np.max(np.abs(np.array(list(errors.values()))), axis=0)

    digest = hashlib.sha256(Path(correction_path).read_bytes()).hexdigest()
    return {
        "temps": temps, "residual": residual, "supply": supply, "supply_at": supply_at,
        "process": process, "process_at": process_at, "mean": mean, "three_sigma": three_sigma,
        "quant": quant, "quant_source": quant_source, "drift": drift_term, "rail_drift_mv": rail_drift_mv,
        "sens_c_per_mv": sens_c_per_mv, "worst_case": worst_case, "rss": rss, "measured": measured,
        "points": sorted(errors), "samples": len(cold),
        "cold": (float(np.mean(cold)), sigma_cold, shift_cold), "hot": (float(np.mean(hot)), sigma_hot, shift_hot),
        "correction": correction, "correction_path": str(correction_path), "correction_sha": digest,
        "logged_drift": drift, "errors": errors, "ratios": ratios,
        "netlists": {bench: netlist(run, bench) for bench in ("tsweep", "mismatch", "supply")},
    }


# --- report ------------------------------------------------------------------------------
def _where(key):
    return f"{key[0]}, {key[1]:g} V"


def _worst_at(at, i_cold, i_hot):
    if at[i_cold] == at[i_hot]:
        return f"(worst at {_where(at[i_cold])} at both ends)"
    return f"(worst at {_where(at[i_cold])} and {_where(at[i_hot])})"


def terms_table(b):
    """The terms, each with its source, as markdown lines."""
    i_cold = int(np.flatnonzero(b["temps"] == COLD)[0])
    i_hot = int(np.flatnonzero(b["temps"] == HOT)[0])
    mean_cold, sigma_cold, shift_cold = b["cold"]
    mean_hot, sigma_hot, shift_hot = b["hot"]
    n = b["samples"]
    lines = [
        "| Term | At -40 C | At 125 C | Source |",
        "|---|---|---|---|",
        f"| Residual curvature | {b['residual'][i_cold]:+.2f} C | {b['residual'][i_hot]:+.2f} C | "
        "tsweep at tt, 0.8 V, trimmed at 27 C and read through the committed correction |",
        f"| Supply (slope change) | {b['supply'][i_cold]:.2f} C | {b['supply'][i_hot]:.2f} C | "
        "tsweep at tt, 0.7 and 0.9 V, each trimmed at its own supply, less the tt, 0.8 V error "
        + _worst_at(b["supply_at"], i_cold, i_hot) + " |",
        f"| Process | {b['process'][i_cold]:.2f} C | {b['process'][i_hot]:.2f} C | "
        "tsweep at the other process corners at 0.8 V, less the tt, 0.8 V error " + (
            _worst_at(b["process_at"], i_cold, i_hot) + " |" if b["process_at"] else "(no such point in the run) |"),
        f"| Mismatch mean | {shift_cold:+.2f} C | {shift_hot:+.2f} C | "
        f"mismatch, {n} samples (mean {mean_cold:+.3f} and {mean_hot:+.3f} C) less the typical run's error |",
        f"| Mismatch 3 sigma | {3 * sigma_cold:.2f} C | {3 * sigma_hot:.2f} C | "
        f"mismatch, {n} samples (sigma {sigma_cold:.3f} and {sigma_hot:.3f} C) |",
        f"| Quantisation (1 code) | {b['quant'][i_cold]:.3f} C | {b['quant'][i_hot]:.3f} C | {b['quant_source']} |",
        f"| Rail drift after trim | {b['drift'][i_cold]:.2f} C | {b['drift'][i_hot]:.2f} C | "
        f"supply.sens_c_per_mv = {b['sens_c_per_mv']:.4g} C/mV at 27 C, times {b['rail_drift_mv']:g} mV |",
    ]
    return lines


def temperature_table(b):
    """The terms and their sums at each temperature, as markdown lines."""
    lines = [
        "| T (C) | Residual | Supply | Process | Mismatch mean | Mismatch 3 sigma | Quantisation "
        "| Rail drift | Worst-case sum | RSS | Measured, worst tsweep point | Limit |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for i in np.argsort(b["temps"]):
        lines.append(
            f"| {b['temps'][i]:g} | {b['residual'][i]:+.2f} | {b['supply'][i]:.2f} | {b['process'][i]:.2f} "
            f"| {b['mean'][i]:+.2f} | {b['three_sigma'][i]:.2f} | {b['quant'][i]:.3f} | {b['drift'][i]:.2f} "
            f"| {b['worst_case'][i]:.2f} | {b['rss'][i]:.2f} | {b['measured'][i]:.2f} | {LIMIT_C:g} |")
    return lines


def notes(b):
    """Plain sentences on how the terms combine and what the budget leaves."""
    worst = int(np.argmax(b["worst_case"]))
    rss = int(np.argmax(b["rss"]))
    margin = LIMIT_C - b["worst_case"][worst]
    text = [
        "The worst-case sum adds every term's magnitude, so it bounds a part that meets each "
        "term's worst at once. The root-sum-square (RSS) column adds the residual and the "
        "mismatch mean with their signs, because every part carries both alike, and takes the "
        "root of the sum of squares of the others, because supply, process, the mismatch draws "
        "and the code's phase are independent of each other. The mismatch terms are known at "
        "-40 and 125 C and are taken as zero at 27 C (the trim point) and linear in T - 27 on "
        "each side. The residual is taken from codes already quantised, so the quantisation "
        "term counts one code of the count and the trim together on top of it.",
        f"The worst-case sum is {b['worst_case'][worst]:.2f} C at {b['temps'][worst]:g} C and the RSS "
        f"{b['rss'][rss]:.2f} C at {b['temps'][rss]:g} C, against a limit of {LIMIT_C:g} C. The worst of "
        f"the {len(b['points'])} tsweep points measured at each temperature is given beside them. "
        "Supply and process are taken one at a time, so a point that combines both can lie above "
        "the supply and process terms alone.",
    ]
    if b["rail_drift_mv"] == 0:
        if margin > 0:
            text.append(f"The rail is taken as held at its trim value. A drift after trim of "
                        f"{margin / b['sens_c_per_mv']:.2f} mV would use the margin left by the "
                        "worst-case sum.")
        else:
            text.append(f"The rail is taken as held at its trim value. Each millivolt of drift after "
                        f"trim adds {b['sens_c_per_mv']:.3g} C, and the worst-case sum leaves no margin for it.")
    if b["logged_drift"] > 1e-3:
        text.append(f"The committed correction is not the one the run used: its trimmed errors differ "
                    f"from those the run printed by up to {b['logged_drift']:.3f} C.")
    return text


def held(netlists):
    """One sentence naming which ms_osc each bench held."""
    kinds = {}
    for bench, kind in netlists.items():
        kinds.setdefault(kind, []).append(bench)
    words = {"extracted": "the extracted ms_osc", "schematic": "the schematic ms_osc",
             "mixed": "the extracted ms_osc at some points only", None: "no cells file in the run"}
    return "Ring benches: " + "; ".join(f"{', '.join(b)} held {words[k]}" for k, b in kinds.items()) + "."


def markdown(b, run_name):
    c = b["correction"]
    head = [
        "# Error budget of marten-sense",
        "",
        f"From {run_name}. Correction: {b['correction_path']} (u = {c.variable}, D27 = {c.d27}, "
        f"sha256 {b['correction_sha'][:12]}). " + held(b["netlists"]),
        "",
        "The terms of the budget at the ends of the range are given below.",
        "",
    ]
    body = ["", "The budget at each temperature of the tsweep is given below, in C.", ""]
    tail = [""] + [line for para in notes(b) for line in (para, "")]
    return "\n".join(head + terms_table(b) + body + temperature_table(b) + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m marten.budget", description="error budget from a run folder")
    parser.add_argument("run", help="signoff run folder, e.g. build/signoff/marten")
    parser.add_argument("--correction", default="model/correction.toml")
    parser.add_argument("--run-name", help="how documents name the run (default: the folder)")
    parser.add_argument("--out", default="build/budget.md")
    parser.add_argument("--step-from-tsweep", action="store_true",
                        help="without agree.step_c, take the code step from the tsweep at tt, 0.8 V")
    parser.add_argument("--rail-drift-mv", type=float, default=0.0,
                        help="sensor-rail change after trim, mV (default 0)")
    args = parser.parse_args(argv)
    try:
        b = build(args.run, args.correction, args.step_from_tsweep, args.rail_drift_mv)
    except (MeasurementError, OSError) as e:
        print(f"marten.budget: {e}", file=sys.stderr)
        return 1
    text = markdown(b, args.run_name or args.run)
    print(text)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text, encoding="utf-8")
    return 0


if __name__ == "__main__":
    sys.exit(main())
