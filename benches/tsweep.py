# ------------------------------------------------------------------------------------------
# tsweep.py  temperature transfer of both rings, trimmed error
# ------------------------------------------------------------------------------------------

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringsim  # noqa: E402
from marten.cost import process_seconds  # noqa: E402
from marten import transfer  # noqa: E402
from marten.correction import load_correction  # noqa: E402

TEMPS = [-40, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125]
CORRECTION = ringsim.ROOT / "model" / "correction.toml"


def main():
    started = time.time()
    f1 = ringsim.run("sensing", TEMPS, tag="tsweep")
    f2 = ringsim.run("reference", TEMPS, tag="tsweep")

    folder = Path(ringsim.env("SIGNOFF_DIR"))
    with (folder / "tsweep.csv").open("w") as handle:
        handle.write("temp_c,f1_hz,f2_hz\n")
        for row in zip(TEMPS, f1, f2):
            handle.write("%g,%.9e,%.9e\n" % row)

    # transfer and slope
    r = transfer.ratio(f1, f2)
    for temp, a, b, x in zip(TEMPS, f1, f2, r):
        print(f"# T = {temp:4d} C  f1 = {a / 1e6:9.4f} MHz  f2 = {b / 1e6:9.4f} MHz  R = {x:.5f}")
    print(f"slope_min_pct = {transfer.slope_min_pct(TEMPS, r):.5f}")
    print(f"r_min = {np.min(r):.4f}")
    print(f"r_max = {np.max(r):.4f}")
    print(f"f2_min_mhz = {np.min(f2) / 1e6:.4f}")

    # trimmed error
    errors = transfer.trimmed_errors(TEMPS, r, load_correction(CORRECTION))
    for temp, e in zip(TEMPS, errors):
        print(f"# T = {temp:4d} C  trimmed error {e:+.3f} C")
    print(f"err_abs_c = {transfer.err_abs(errors):.4f}")
    print(f"spread_max_pct = {100 * max(ringsim.spreads):.4f}")
    print(f"tsweep_runtime_s = {time.time() - started:.1f}")
    print(f"cpu_s = {process_seconds():.1f}")


if __name__ == "__main__":
    main()
