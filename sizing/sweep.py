# ------------------------------------------------------------------------------------------
# sweep.py  sizing-ring periods of every flavor
# ------------------------------------------------------------------------------------------
"""First step of `make sizing`: ring periods over process, supply and temperature."""

import csv
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngrun  # noqa: E402
import rings  # noqa: E402
from rings import Flavor  # noqa: E402

SENSING = [Flavor(0.13, 0.13, k) for k in (1, 2, 3)]
REFERENCE = [Flavor(l, l) for l in (0.3, 0.5, 0.8, 1.2, 2.0)] + [
    Flavor(0.13, 1.0), Flavor(1.0, 0.13), Flavor(2.0, 0.5), Flavor(0.5, 2.0)]
OUT = ngrun.BUILD / "periods.csv"


def _job(job):
    flavor, process, vdd, shift = job
    return job, rings.periods(flavor, process, vdd, shift_mv=shift)


def jobs(flavors):
    todo = [(f, p, v, 0.0) for f in flavors for p, v in rings.POINTS]
    # +1 mV of |Vth| on every device at tt, 0.8 V, for the mismatch sensitivity S
    todo += [(f, "tt", 0.8, 1.0) for f in flavors]
    return todo


def collect(flavors, workers=3, out=OUT):
    done = {}
    if out.exists():
        for row in csv.DictReader(out.open()):
            done[(row["flavor"], row["process"], float(row["vdd"]), float(row["shift_mv"]))] = row
    todo = [j for j in jobs(flavors) if (j[0].tag, j[1], j[2], j[3]) not in done]
    fields = ["flavor", "ln", "lp", "k", "wn", "wp", "stages", "process", "vdd", "shift_mv"] + [f"per_{t}" for t in rings.TEMPS]
    new = not out.exists()
    with out.open("a", newline="") as handle, ProcessPoolExecutor(workers) as pool:
        writer = csv.DictWriter(handle, fieldnames=fields)
        if new:
            writer.writeheader()
        for (flavor, process, vdd, shift), pers in pool.map(_job, todo):
            writer.writerow({"flavor": flavor.tag, "ln": flavor.ln, "lp": flavor.lp, "k": flavor.k, "wn": flavor.wn,
                             "wp": flavor.wp, "stages": flavor.stages, "process": process, "vdd": vdd, "shift_mv": shift,
                             **{f"per_{t}": f"{p:.6e}" for t, p in zip(rings.TEMPS, pers)}})
            handle.flush()
            print(flavor.tag, process, vdd, shift, f"{1e-6 / pers[5]:.2f} MHz at 27 C", flush=True)


# Second round (after the first showed the supply spread of the slope): stacked long
# references, long-nmos/short-pmos references, and sensing rings with the other device dominant.
SENSING_2 = [Flavor(0.13, 0.13, 1, wn=0.5, wp=2.0), Flavor(0.13, 0.13, 1, wn=1.0, wp=0.5)]
REFERENCE_2 = [Flavor(2.0, 2.0, 2), Flavor(2.0, 2.0, 3),
               Flavor(2.0, 0.13, 1), Flavor(0.5, 0.13, 1), Flavor(2.0, 0.13, 2)]

# Third round: the second showed the least spread for an nmos-dominant sensing ring against a
# long-nmos, short-pmos reference; push both further.
SENSING_3 = [Flavor(0.13, 0.13, 1, wn=1.0, wp=0.3)]
REFERENCE_3 = [Flavor(0.3, 0.13), Flavor(0.7, 0.13), Flavor(0.5, 0.13, 1, wn=1.0, wp=0.5)]

# Fourth round: stacked nmos-dominant sensing rings (fewer, slower stages at the same area and
# power, which the whole-circuit bench needs for its run time) and a more nmos-dominant reference.
SENSING_4 = [Flavor(0.13, 0.13, 3, wn=1.0, wp=0.3), Flavor(0.13, 0.13, 2, wn=1.0, wp=0.3)]
REFERENCE_4 = [Flavor(0.5, 0.13, 1, wn=1.0, wp=0.3), Flavor(0.5, 0.13, 2, wn=1.0, wp=0.5)]


if __name__ == "__main__":
    workers = int(sys.argv[1]) if len(sys.argv) > 1 else 3
    collect(SENSING + REFERENCE, workers=workers)
    collect(SENSING_2 + REFERENCE_2, workers=workers)
    collect(SENSING_3 + REFERENCE_3, workers=workers)
    collect(SENSING_4 + REFERENCE_4, workers=workers)
