# ------------------------------------------------------------------------------------------
# mismatch_sens.py  ring sensitivities to the kit's mismatch draws
# ------------------------------------------------------------------------------------------
"""Ring frequency at -40, 27 and 125 C with each mismatch draw of the kit shifted by +-h."""

import argparse
import csv
import multiprocessing
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "spice"))
import ringsim  # noqa: E402
from gen_rings import RINGS, ring  # noqa: E402

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = MODELS.parent / "osdi"
SUPPLY = 0.8
TEMPS = [-40, 27, 125]

# --- shifts -------------------------------------------------------------------------------
# Each step is about one to two of the kit's sigmas for the product's devices, so the second
# difference stands well above the bench's repeatability (0.005 %).
DRAWS = {
    "dvt": ("dvt", 10e-3, 0.0),     # delvto, V
    "fu":  ("fu", 0.02, 1.0),       # factuo, relative
    "dw":  ("dw", 8e-9, 0.0),       # W, m
    "dl":  ("dl", 4e-9, 0.0),       # L, m
}
TYPES = ("n", "p")
LEVEL = {"sensing": "ms_ring_s", "reference": "ms_ring_r"}
CELLS = {"sensing": ("ms_nand_s", "ms_stage_s"), "reference": ("ms_nand_r", "ms_stage_r")}

SPICEINIT = "\n".join(["set num_threads=1", "set ng_nomodcheck"]
                      + [f"osdi {OSDI / name}" for name in
                         ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]) + "\n"


# --- models with the draws exposed --------------------------------------------------------
def _typical_params():
    text = (MODELS / "cornerMOSlv.lib").read_text()
    section = re.search(r"(?ims)^\.lib\s+mos_tt\s*$(.*?)^\.endl\s+mos_tt", text).group(1)
    return [line.strip() for line in section.splitlines() if line.strip().lower().startswith(".param")]


def _model(kind):
    return "\n".join([
        f".subckt sg13_lv_{kind} d g s b w=0.35u l=0.34u ng=1 m=1 as=0 ad=0 pd=0 ps=0 trise=0 "
        "z1=0.34e-6 z2=0.38e-6 wmin=0.15e-6 rfmode=0 pre_layout=1 dvt=0 fu=1 dw=0 dl=0",
        f".include {MODELS / 'sg13g2_moslv_parm.lib'}",
        f"Nsg13_lv_{kind} d g s b sg13g2_lv_{kind}_psp w='w+dw' l='l+dl' as=as ad=ad pd=pd ps=ps "
        "nf=ng mult=m dta=trise ngcon=2 delvto=dvt factuo=fu",
        ".ends"])


def header():
    """tt models with the draws exposed; wire-load capacitors from the kit."""
    return "\n".join(["* tt, draws as instance parameters", *_typical_params(), ".param swsoa=0",
                      _model("nmos"), _model("pmos"),
                      f".lib {MODELS / 'cornerCAP.lib'} cap_typ", ""])


# --- shifted cells ------------------------------------------------------------------------
def shifted_cell(text):
    """A stage or NAND whose devices take dvt, fu, dw, dl from subcircuit parameters
    (dvt_n, fu_n, ... and dvt_p, ...), defaulting to no shift."""
    out = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if re.match(r"(?i)^\.subckt\s", line):
            line += " " + " ".join(f"{p}_{t}={DRAWS[d][2]:g}" for t in TYPES for d, (p, *_) in DRAWS.items())
        found = re.match(r"(?i)^X\S+\s+(?:\S+\s+){4}sg13_lv_(nmos|pmos)\b", line)
        if found:
            t = found.group(1)[0]
            line += " " + " ".join(f"{p}={{{p}_{t}}}" for p, *_ in DRAWS.values())
        out.append(line)
    return "\n".join(out)


def netlist(cells, stages, shifted=None, draw=None, type_=None, sign=0):
    """Leaf cells, ms_tff and both rings; on ring `shifted` every device of `type_` carries
    draw `draw` moved by sign * h."""
    parts = [shifted_cell((cells / f"{name}.spice").read_text())
             for names in CELLS.values() for name in names]
    parts.append((ROOT / "spice" / "ms_tff.spice").read_text())
    for which, level in LEVEL.items():
        nand, stage, _, what = RINGS[level]
        text = ring(level, nand, stage, stages[which], what)
        if which == shifted:
            param, h, base = DRAWS[draw]
            value = f"{param}_{type_}={base + sign * h:.6g}"
            text = re.sub(r"(?m)^(X\S+ .* (?:ms_nand_\w|ms_stage_\w))$", rf"\1 {value}", text)
        parts.append(text)
    return "\n".join(parts) + "\n"


# --- candidate widths ---------------------------------------------------------------------
END, SHARED = 0.34, 0.19     # diffusion lengths of an outer and a shared junction, um


DEVICE = re.compile(r"(?im)^(X\S+\s+(?:\S+\s+){4})sg13_lv_(nmos|pmos)\s+w=([\d.]+)u\s+l=([\d.]+)u"
                    r"\s+ad=([\d.]+)p\s+as=([\d.]+)p\s+pd=\S+\s+ps=\S+")


def widened(text, width):
    """A cell with every width scaled so that its stage's devices get width[type] (the NAND's
    enable nmos keeps its multiple); each junction keeps its kind, outer or shared."""
    found = DEVICE.findall(text)
    base = {kind[0]: min(float(w) for _, k, w, *_ in found if k == kind) for kind in ("nmos", "pmos")}

    def one(match):
        head, kind, w, length, ad, as_ = match.groups()
        w = float(w)
        new = w * width[kind[0]] / base[kind[0]]
        junction = []
        for area in (float(ad), float(as_)):
            outer = abs(area / w - END) < 1e-3
            junction.append((new * (END if outer else SHARED), 2 * (new + END) if outer else new + 2 * SHARED))
        (ad, pd), (as_, ps) = junction
        return (f"{head}sg13_lv_{kind} w={new:.4g}u l={length}u "
                f"ad={ad:.4g}p as={as_:.4g}p pd={pd:.4g}u ps={ps:.4g}u")

    return DEVICE.sub(one, text)


LENGTHS = {"sensing": (0.13, 0.13), "reference": (0.5, 0.13)}     # Ln, Lp, um


def _device(name, drain, gate, source, body, kind, w, l, outer_drain, outer_source):
    junction = [(w * END, 2 * (w + END)) if outer else (w * SHARED, w + 2 * SHARED)
                for outer in (outer_drain, outer_source)]
    (ad, pd), (as_, ps) = junction
    return (f"{name} {drain} {gate} {source} {body} sg13_lv_{kind} w={w:.4g}u l={l:.4g}u "
            f"ad={ad:.4g}p as={as_:.4g}p pd={pd:.4g}u ps={ps:.4g}u")


def _stack(prefix, top, gates, bottom, body, kind, widths, l, node):
    nodes = [top] + [f"{node}{i}" for i in range(1, len(gates))] + [bottom]
    return [_device(f"{prefix}{i + 1}", nodes[i], g, nodes[i + 1], body, kind, widths[i], l,
                    i == 0, i == len(gates) - 1) for i, g in enumerate(gates)]


def candidate_cells(folder, widths, k=None):
    """Write the four ring cells of a candidate into folder: the product's cells with their
    stage widths scaled to `widths` (um: Wn, Wp sensing, Wn, Wp reference), or, with k, cells of
    k stacked devices a side drawn as the product's (NAND: the stage's stack with a twice-wide
    enable nmos at the rail, the enable pmos across)."""
    folder.mkdir(parents=True, exist_ok=True)
    wanted = {"sensing": {"n": widths[0], "p": widths[1]}, "reference": {"n": widths[2], "p": widths[3]}}
    for which, (nand, stage) in CELLS.items():
        if k is None:
            for name in (nand, stage):
                text = (ROOT / "spice" / f"{name}.spice").read_text()
                (folder / f"{name}.spice").write_text(widened(text, wanted[which]))
            continue
        wn, wp = wanted[which]["n"], wanted[which]["p"]
        ln, lp = LENGTHS[which]
        pull_up = _stack("XMP", "Y", ["A"] * k, "VDD", "VDD", "pmos", [wp] * k, lp, "p")
        lines = [f".subckt {stage} A Y VDD VSS",
                 *_stack("XMN", "Y", ["A"] * k, "VSS", "VSS", "nmos", [wn] * k, ln, "n"),
                 *pull_up, "XCW1 Y VSS cparasitic c=0.5f", f".ends {stage}"]
        (folder / f"{stage}.spice").write_text("\n".join(lines) + "\n")
        lines = [f".subckt {nand} A B Y VDD VSS",
                 *_stack("XMN", "Y", ["A"] * k + ["B"], "VSS", "VSS", "nmos", [wn] * k + [2 * wn], ln, "n"),
                 *pull_up, _device(f"XMP{k + 1}", "Y", "B", "VDD", "VDD", "pmos", wp, lp, True, True),
                 "XCW1 Y VSS cparasitic c=0.5f", f".ends {nand}"]
        (folder / f"{nand}.spice").write_text("\n".join(lines) + "\n")
    return folder


# --- runs ---------------------------------------------------------------------------------
def _case(job):
    folder, ring_name, guesses = job
    os.environ["SIGNOFF_DIR"] = str(folder)
    os.environ["SIGNOFF_HEADER"] = str(folder.parent / "header.spice")
    os.environ["SIGNOFF_NETLIST"] = str(folder / "cells.spice")
    os.environ["SIGNOFF_VDD"] = str(SUPPLY)
    rows = []
    for temp, guess in zip(TEMPS, guesses):
        f, period = ringsim.measure(ring_name, temp, SUPPLY, "sens", guess)
        rows.append((temp, float(f), period))
    return folder.name, rows


def cases(base, cells, stages, draws):
    # each draw moves every nmos or every pmos of one ring at once, and the ring runs alone in
    # ms_osc on the product's own ring bench
    nominal, shifted = [], []
    for which in LEVEL:
        folder = base / f"{which}_nominal"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cells.spice").write_text(netlist(cells, stages))
        nominal.append((folder, which))
        for t in TYPES:
            for d in draws:
                for sign, tag in ((1, "up"), (-1, "down")):
                    folder = base / f"{which}_{t}_{d}_{tag}"
                    folder.mkdir(parents=True, exist_ok=True)
                    (folder / "cells.spice").write_text(netlist(cells, stages, which, d, t, sign))
                    shifted.append((folder, which))
    for folder, _ in nominal + shifted:
        (folder / ".spiceinit").write_text(SPICEINIT)
    return nominal, shifted


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("name")
    parser.add_argument("--widths", default=None, help="WNS,WPS,WNR,WPR: stage widths, um")
    parser.add_argument("--stages", default=None, help="NS,NR: stages after each NAND")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--draws", default=",".join(DRAWS), help="draws to shift, e.g. dvt,dl")
    parser.add_argument("--cells", default=None, help="a folder of candidate ring cells")
    parser.add_argument("--stack", type=int, default=None, help="K: stacked cells at --widths")
    args = parser.parse_args()

    stages = {"sensing": RINGS["ms_ring_s"][2], "reference": RINGS["ms_ring_r"][2]}
    if args.stages:
        stages = dict(zip(LEVEL, (int(n) for n in args.stages.split(","))))
    ringsim.STAGES.update({k: v + 1 for k, v in stages.items()})
    base = ROOT / "build" / "sens" / args.name
    base.mkdir(parents=True, exist_ok=True)
    (base / "header.spice").write_text(header())
    cells = Path(args.cells).resolve() if args.cells else ROOT / "spice"
    if args.widths:
        cells = candidate_cells(base / "cells", [float(w) for w in args.widths.split(",")], args.stack)
    nominal, shifted = cases(base, cells, stages, args.draws.split(","))

    first = ringsim.FIRST_GUESS
    with multiprocessing.Pool(args.jobs) as pool:
        done = dict(pool.map(_case, [(f, r, [first[r]] * 3) for f, r in nominal]))
        periods = {r: [p for *_, p in done[f.name]] for f, r in nominal}
        done.update(pool.map(_case, [(f, r, periods[r]) for f, r in shifted]))

    with (base / "sens.csv").open("w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["case", "temp_c", "f_hz"])
        for name, rows in sorted(done.items()):
            for temp, f, _ in rows:
                out.writerow([name, temp, f"{f:.9e}"])
    meta = {"stages_s": stages["sensing"], "stages_r": stages["reference"], "cells": str(cells)}
    (base / "meta.txt").write_text("".join(f"{k} = {v}\n" for k, v in meta.items()))
    print(f"{base / 'sens.csv'}: {len(done)} cases")


if __name__ == "__main__":
    main()
