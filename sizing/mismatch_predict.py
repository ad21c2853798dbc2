# ------------------------------------------------------------------------------------------
# mismatch_predict.py  trimmed-error mean and sigma from the sensitivities
# ------------------------------------------------------------------------------------------
"""Mean and sigma of the trimmed error at -40 and 125 C, from the shifts of mismatch_sens.py."""

import argparse
import csv
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sizing"))
from marten import transfer  # noqa: E402
from marten.correction import load_correction  # noqa: E402
from mismatch_sens import CELLS, DRAWS, TYPES  # noqa: E402

# kit mismatch: (delvto V um, factuo um, W m, L m), one sigma per device
KIT = {"n": {"dvt": 3.9e-3, "fu": 0.005, "dw": 4e-9, "dl": 2e-9},
       "p": {"dvt": 2.2e-3, "fu": 0.0033, "dw": 4e-9, "dl": 2e-9}}
AREA_SCALED = ("dvt", "fu")
ENDS = (-40, 125)


def devices(path):
    """(type, gate, w um, l um) of every device of a cell file."""
    found = []
    for line in Path(path).read_text().splitlines():
        m = re.match(r"(?i)^X\S+\s+\S+\s+(\S+)\s+\S+\s+\S+\s+sg13_lv_(nmos|pmos)\s+.*?w=([\d.]+)u\s+l=([\d.]+)u", line)
        if m:
            found.append((m.group(2)[0], m.group(1), float(m.group(3)), float(m.group(4))))
    return found


def groups(cells, stages, scale):
    """Per ring and type: (N devices in the group, mean sigma^2 per draw)."""
    out = {}
    for which, (nand, stage) in CELLS.items():
        ring = devices(cells / f"{nand}.spice") + devices(cells / f"{stage}.spice") * stages[which]
        for t in TYPES:
            mine = [(w * scale[which], l) for kind, _, w, l in ring if kind == t]
            var = {}
            for d in DRAWS:
                if d in AREA_SCALED:
                    var[d] = float(np.mean([(KIT[t][d] / math.sqrt(w * l)) ** 2 for w, l in mine]))
                else:
                    var[d] = KIT[t][d] ** 2
            out[which, t] = (len(mine), var)
    return out


def load(base):
    lnf = defaultdict(dict)
    with (base / "sens.csv").open() as handle:
        for row in csv.DictReader(handle):
            lnf[row["case"]][float(row["temp_c"])] = math.log(float(row["f_hz"]))
    meta = dict(line.split(" = ") for line in (base / "meta.txt").read_text().splitlines())
    return lnf, meta


def gain(correction, ratios, temps):
    """dT/d ln R of the trimmed reading at each temperature (trim at 27 C, no quantisation)."""
    r27 = ratios[temps.index(27)]
    out = []
    for r in ratios:
        x = r / r27
        step = 1e-5
        hi = transfer.temperature(correction.d27 * x * math.exp(step), correction)
        lo = transfer.temperature(correction.d27 * x * math.exp(-step), correction)
        out.append(float(hi - lo) / (2 * step))
    return out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("name")
    parser.add_argument("--scale-s", type=float, default=1.0)
    parser.add_argument("--scale-r", type=float, default=1.0)
    parser.add_argument("--stages", default=None)
    parser.add_argument("--correction", default=str(ROOT / "model" / "correction.toml"))
    args = parser.parse_args()

    base = ROOT / "build" / "sens" / args.name
    lnf, meta = load(base)
    stages = {"sensing": int(meta["stages_s"]), "reference": int(meta["stages_r"])}
    measured = dict(stages)
    if args.stages:
        stages = dict(zip(stages, (int(n) for n in args.stages.split(","))))
    # Width scales and stage counts other than the measured ones are estimates, to rank
    # candidates before they are measured: sigma^2 of delvto and factuo falls as 1/W, and the
    # sensitivities are taken as unchanged.
    scale = {"sensing": args.scale_s, "reference": args.scale_r}
    table = groups(Path(meta["cells"]), stages, scale)
    measured_n = groups(Path(meta["cells"]), measured, {"sensing": 1.0, "reference": 1.0})

    temps = [-40, 27, 125]
    f1 = [math.exp(lnf["sensing_nominal"][t]) for t in temps]
    f2 = [math.exp(lnf["reference_nominal"][t]) for t in temps]
    ratios = list(transfer.ratio(f1, f2))
    correction = load_correction(args.correction)
    typical = transfer.trimmed_errors(temps, ratios, correction)
    g = gain(correction, ratios, temps)
    print("# typical: R = " + ", ".join(f"{r:.4f}" for r in ratios)
          + "; error " + ", ".join(f"{e:+.3f}" for e in typical)
          + " C; G = " + ", ".join(f"{x:.1f}" for x in g) + " C per unit ln R")

    # Per ring, device type and draw, with x the draw of one device and N devices in the group:
    #
    #   a = d ln f / dx                      every device of the group shifted together
    #   b = d2 ln f / dx2                    the same, second order
    #   D = b - a^2 (1 - 1/N)                the sum of each device's own second derivative,
    #                                        with equal shares
    #   mean shift of ln f  = D sigma^2 / 2  sigma is one device's own, so this does not fall
    #                                        with N
    #   variance of ln f    = a^2 sigma^2 / N
    #
    # The trimmed error moves by G (d ln R(T) - d ln R(27)), with G = dT/d ln R from gain().
    mean = {t: 0.0 for t in ENDS}
    var = {t: 0.0 for t in ENDS}
    print(f"# {'ring':9} {'dev':3} {'draw':4} {'N':>3} {'sigma':>9}  "
          + "  ".join(f"a({t:g})" .rjust(10) for t in temps) + "  "
          + "  ".join(f"D({t:g})".rjust(10) for t in temps) + "  mean-40  mean125  sd-40  sd125 (C)")
    for which in CELLS:
        sign = 1.0 if which == "sensing" else -1.0
        for t in TYPES:
            n, v = table[which, t]
            n_measured = measured_n[which, t][0]
            for d, (_, h, _) in DRAWS.items():
                if f"{which}_{t}_{d}_up" not in lnf:
                    continue
                up, down = (lnf[f"{which}_{t}_{d}_{k}"] for k in ("up", "down"))
                zero = lnf[f"{which}_nominal"]
                # a fixed W step is a smaller share of a wider device
                shrink = 1.0 / scale[which] if d == "dw" else 1.0
                a = {T: shrink * (up[T] - down[T]) / (2 * h) for T in temps}
                b = {T: shrink ** 2 * (up[T] + down[T] - 2 * zero[T]) / h ** 2 for T in temps}
                # D from the measured ring, spread over the predicted count in equal shares
                dsum = {T: b[T] - a[T] ** 2 * (1 - 1 / n_measured) for T in temps}
                row_mean, row_sd = [], []
                for k, T in enumerate(ENDS):
                    i = temps.index(T)
                    dm = sign * g[i] * 0.5 * v[d] * (dsum[T] - dsum[27])
                    dv = (g[i] * (a[T] - a[27])) ** 2 * v[d] / n
                    mean[T] += dm
                    var[T] += dv
                    row_mean.append(dm)
                    row_sd.append(math.sqrt(dv))
                print(f"  {which:9} {t:3} {d:4} {n:3d} {math.sqrt(v[d]):9.3g}  "
                      + "  ".join(f"{a[T]:10.4g}" for T in temps) + "  "
                      + "  ".join(f"{dsum[T]:10.4g}" for T in temps)
                      + f"  {row_mean[0]:+7.3f}  {row_mean[1]:+7.3f}  {row_sd[0]:5.3f}  {row_sd[1]:5.3f}")

    # quantisation: the code at T, the code at 27 C (the trim) and the reading, each +-0.5 code
    for T in ENDS:
        i = temps.index(T)
        step = 1.0 / (1024 * ratios[i])
        var[T] += 3 * (g[i] * step) ** 2 / 12
    print(f"# stages {stages}, width scale {scale}")
    for T in ENDS:
        i = temps.index(T)
        m = typical[i] + mean[T]
        s = math.sqrt(var[T])
        print(f"{T:+4d} C: typical {typical[i]:+.3f}, draws {mean[T]:+.3f}, mean {m:+.3f}, sigma {s:.3f}, "
              f"|mean| + 3 sigma {abs(m) + 3 * s:.3f} C")


if __name__ == "__main__":
    main()
