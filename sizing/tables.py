# ------------------------------------------------------------------------------------------
# tables.py  sizing tables of the sg13_lv devices
# ------------------------------------------------------------------------------------------
"""`make tables`: threshold, gm/ID and stage delay tables of sg13_lv, made in ngspice."""

import csv
import itertools
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngrun  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tables"
LENGTHS = [0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7, 1.0, 1.5, 2.0]
TEMPS = [-40, 27, 125]
PROCESSES = ["tt", "ss", "sf", "ff"]


# --- threshold against length -------------------------------------------------------------
def vth_deck(kind, process):
    """One run: a dc sweep of Vgs for each length and temperature, threshold by constant current
    at |Vds| = 50 mV."""
    sign = 1 if kind == "nmos" else -1
    lines = [f"* threshold against length, sg13_lv_{kind}, {process}", ngrun.header(process),
             ".param lval=0.13", f"Vd d 0 {sign * 0.05}", "Vg g 0 0",
             f"XM1 d g 0 0 sg13_lv_{kind} w=1u l={{lval*1u}} ad=0.34p as=0.34p pd=2.68u ps=2.68u",
             ".control"]
    for length, temp in itertools.product(LENGTHS, TEMPS):
        tag = f"{kind}_{process}_{int(length * 1000)}_{temp + 40}"
        target = 100e-9 / length  # 100 nA * W/L with W = 1 um
        lines += [f"alterparam lval={length}", "reset", f"set temp={temp}" if False else f"option temp={temp}",
                  f"dc Vg 0 {sign * 1.2} {sign * 0.001}",
                  f"meas dc v_{tag} when i(Vd)={-sign * target} cross=1"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def vth_table():
    jobs = [(kind, process) for kind in ("nmos", "pmos") for process in PROCESSES]
    with ProcessPoolExecutor(2) as pool:
        results = list(pool.map(_vth_job, jobs))
    rows = []
    for (kind, process), values in zip(jobs, results):
        for length in LENGTHS:
            vth = {temp: abs(values[f"v_{kind}_{process}_{int(length * 1000)}_{temp + 40}"][-1]) for temp in TEMPS}
            rows.append({"device": kind, "process": process, "l_um": length,
                         **{f"vth_{temp}c_mv": round(1000 * vth[temp], 2) for temp in TEMPS},
                         "tc_uv_per_k": round(1e6 * (vth[125] - vth[-40]) / 165, 1)})
    return rows


def _vth_job(job):
    kind, process = job
    return ngrun.run(f"vth_{kind}_{process}", vth_deck(kind, process))


# --- gm/ID --------------------------------------------------------------------------------
def gmid_deck(kind, length):
    """gm/ID and ID/W against Vgs at tt, 27 C, |Vds| = 0.4 V, W = 1 um."""
    sign = 1 if kind == "nmos" else -1
    return "\n".join([f"* gm/ID, sg13_lv_{kind}, L = {length} um", ngrun.header("tt"),
                      f"Vd d 0 {sign * 0.4}", "Vg g 0 0",
                      f"XM1 d g 0 0 sg13_lv_{kind} w=1u l={length}u ad=0.34p as=0.34p pd=2.68u ps=2.68u",
                      ".control", "option temp=27", f"dc Vg 0 {sign * 0.9} {sign * 0.01}",
                      "let id = abs(i(Vd))", "let gm = abs(deriv(id))", "let gmid = gm/id",
                      "wrdata gmid.dat id gmid", ".endc", ".end"]) + "\n"


def gmid_table():
    rows = []
    for kind in ("nmos", "pmos"):
        for length in (0.13, 0.5, 2.0):
            ngrun.run(f"gmid_{kind}_{int(length * 1000)}", gmid_deck(kind, length))
            data = (ngrun.BUILD / f"gmid_{kind}_{int(length * 1000)}" / "gmid.dat").read_text().split("\n")
            for line in data:
                fields = line.split()
                if len(fields) == 4:
                    vgs, ident, _, gmid = map(float, fields)
                    rows.append({"device": kind, "l_um": length, "vgs_v": round(abs(vgs), 3),
                                 "id_per_w_ua_um": f"{ident * 1e6:.5g}", "gm_id_per_v": f"{gmid:.4g}"})
    return rows


# --- stage delay of the sizing rings ------------------------------------------------------
def delay_table():
    """Stage delay t = T / (2 N) of the sizing rings (N = 5: NAND + 4 stages) from the sizing
    sweep's build/sizing/periods.csv, at -40, 27 and 125 C for every flavour and point swept."""
    source = ngrun.BUILD / "periods.csv"
    if not source.exists():
        raise ngrun.RunError(f"{source} is missing: run `make sizing` (sizing/sweep.py) first")
    rows = []
    for row in csv.DictReader(source.open()):
        if float(row["shift_mv"]) != 0:
            continue
        rows.append({"flavor": row["flavor"], "process": row["process"], "vdd": row["vdd"],
                     **{f"t_stage_{t}c_ps": f"{float(row[f'per_{t}']) / 10 * 1e12:.1f}" for t in (-40, 27, 125)}})
    return rows


# --- output -------------------------------------------------------------------------------
def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def plot_vth(rows, path):
    import matplotlib
    import matplotlib.ticker
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for kind, style in (("nmos", "-"), ("pmos", "--")):
        for process in PROCESSES:
            part = [row for row in rows if row["device"] == kind and row["process"] == process]
            lengths = [row["l_um"] for row in part]
            axes[0].semilogx(lengths, [row["vth_27c_mv"] for row in part], style, label=f"{kind} {process}")
            axes[1].semilogx(lengths, [row["tc_uv_per_k"] / 1000 for row in part], style, label=f"{kind} {process}")
    axes[0].set(xlabel="L (um)", ylabel="|Vth| at 27 C (mV)", title="threshold against length")
    axes[1].set(xlabel="L (um)", ylabel="d|Vth|/dT (mV/K)", title="its temperature coefficient")
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
        axis.set_xticks([0.13, 0.2, 0.5, 1.0, 2.0], ["0.13", "0.2", "0.5", "1", "2"])
        axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes[1].legend(fontsize=6, ncol=2)
    fig.suptitle("sg13_lv, constant current 100 nA*W/L, |Vds| = 50 mV (tables.py, ngspice)", fontsize=8)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)


def main():
    rows = vth_table()
    write_csv(OUT / "vth_vs_length.csv", rows)
    write_csv(OUT / "gmid.csv", gmid_table())
    write_csv(OUT / "inverter_delay.csv", delay_table())
    plot_vth(rows, ROOT / "doc" / "vth_vs_length.png")
    for row in rows:
        if row["process"] == "tt":
            print(row)


if __name__ == "__main__":
    main()
