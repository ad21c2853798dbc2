# ------------------------------------------------------------------------------------------
# mismatch.py  trimmed error of one mismatch sample
# ------------------------------------------------------------------------------------------

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringsim  # noqa: E402
from marten.cost import process_seconds  # noqa: E402
from marten import transfer  # noqa: E402
from marten.correction import load_correction  # noqa: E402

TEMPS = [-40, 27, 125]


def main():
    started = time.time()
    f1 = ringsim.run("sensing", TEMPS, tag="mismatch")
    f2 = ringsim.run("reference", TEMPS, tag="mismatch")
    r = transfer.ratio(f1, f2)
    errors = transfer.trimmed_errors(TEMPS, r, load_correction(ringsim.ROOT / "model" / "correction.toml"))
    print(f"# f1 = {[round(f / 1e6, 4) for f in f1]} MHz, f2 = {[round(f / 1e6, 4) for f in f2]} MHz")
    print(f"err_cold_c = {errors[0]:.4f}")
    print(f"err_hot_c = {errors[2]:.4f}")
    print(f"spread_max_pct = {100 * max(ringsim.spreads):.4f}")
    print(f"mismatch_runtime_s = {time.time() - started:.1f}")
    print(f"cpu_s = {process_seconds():.1f}")


if __name__ == "__main__":
    main()
