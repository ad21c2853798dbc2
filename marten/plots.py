# ------------------------------------------------------------------------------------------
# plots.py  the datasheet's curves from a run folder
# ------------------------------------------------------------------------------------------

import argparse
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

from marten import budget, transfer  # noqa: E402
from marten.correction import load_correction  # noqa: E402
from marten.errors import MeasurementError  # noqa: E402

COLOURS = {"tt": "black", "ss": "tab:blue", "sf": "tab:green", "fs": "tab:purple", "ff": "tab:red"}
STYLES = {0.7: ":", 0.8: "-", 0.9: "--"}
FILES = ("ratio_vs_temp.png", "trim_error_vs_temp.png", "mismatch_spread.png")


def _label(key):
    """The tsweep sweeps temperature itself, so a point is named by its process and supply."""
    return f"{key[0].split('_')[0]}, {key[1]:g} V"


def _line(axes, temps, y, key):
    order = np.argsort(temps)
    axes.plot(temps[order], y[order], STYLES.get(key[1], "-."), color=COLOURS.get(key[0][:2], "grey"),
              marker=".", markersize=4, linewidth=1.1, label=_label(key))


def save(figure, path):
    """Write a small PNG: 90 dpi, reduced to a 64-colour palette to keep it well under 100 kB."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=90)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def _finish(figure, axes, path, legend_columns=3):
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=6.5, ncol=legend_columns, frameon=False)
    figure.tight_layout()
    save(figure, path)


def ratio_plot(points, path):
    figure, axes = plt.subplots(figsize=(6.0, 3.8))
    for key in sorted(points):
        temps, ratios = budget.tsweep_ratios(points[key])
        _line(axes, temps, ratios, key)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("R = f1 / f2")
    axes.set_xlim(-45, 130)
    _finish(figure, axes, path)


def error_plot(points, correction, path):
    figure, axes = plt.subplots(figsize=(6.0, 3.8))
    for key in sorted(points):
        temps, ratios = budget.tsweep_ratios(points[key])
        _line(axes, temps, transfer.trimmed_errors(temps, ratios, correction), key)
    for bound in (-budget.LIMIT_C, budget.LIMIT_C):
        axes.axhline(bound, color="grey", linewidth=0.8, linestyle="-.")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("trimmed error (C)")
    axes.set_xlim(-45, 130)
    _finish(figure, axes, path)


def mismatch_plot(run, path, limit=2.5):
    cold, hot = budget.mismatch_samples(run)
    figure, axes = plt.subplots(figsize=(5.0, 3.6))
    jitter = np.linspace(-6, 6, len(cold))
    title = []
    for centre, samples, name in ((budget.COLD, cold, "-40 C"), (budget.HOT, hot, "125 C")):
        mean, sigma = np.mean(samples), np.std(samples, ddof=1)
        axes.plot(centre + jitter, samples, "o", markersize=3, color="tab:blue",
                  label="samples" if not title else None)
        axes.errorbar(centre + 14, mean, yerr=3 * sigma, fmt="s", color="black", capsize=4, markersize=4,
                      label="mean and 3 sigma" if not title else None)
        title.append(f"{name}: mean {mean:+.2f}, 3 sigma {3 * sigma:.2f} C")
    for bound in (-limit, limit):
        axes.axhline(bound, color="grey", linewidth=0.8, linestyle="-.")
    axes.set_title(f"{len(cold)} samples; " + "; ".join(title), fontsize=7.5)
    axes.set_xticks([budget.COLD, budget.HOT], ["-40 C", "125 C"])
    axes.set_xlim(-90, 175)
    axes.set_ylim(-limit - 0.5, limit + 0.5)
    axes.set_xlabel("temperature")
    axes.set_ylabel("trimmed error (C)")
    axes.grid(True, axis="y", linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7, frameon=False, loc="lower center", ncol=2)
    figure.tight_layout()
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m marten.plots", description="datasheet curves from a run folder")
    parser.add_argument("run", help="signoff run folder, e.g. build/signoff/marten")
    parser.add_argument("--correction", default="model/correction.toml")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        points = budget.tsweep_points(args.run)
        correction = load_correction(args.correction)
        out.mkdir(parents=True, exist_ok=True)
        ratio_plot(points, out / FILES[0])
        error_plot(points, correction, out / FILES[1])
        mismatch_plot(args.run, out / FILES[2])
    except (MeasurementError, OSError) as e:
        print(f"marten.plots: {e}", file=sys.stderr)
        return 1
    for name in FILES:
        print(f"{out / name}: {(out / name).stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
