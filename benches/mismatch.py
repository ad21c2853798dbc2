"""mismatch: trimmed error at -40 and 125 C of one mismatch sample (rows mismatch_cold/_hot).

signoff runs this once for each sample, with the kit's mismatch models and the sample's seed in
$SIGNOFF_HEADER; this bench draws nothing itself. Each ring alone in ms_osc at 27, -40 and
125 C (ringsim.py); the sample is trimmed at 27 C from its own count and read through the
typical correction of model/correction.toml, codes quantised at 1024 (marten.transfer).
signoff takes 3 sigma about the mean over the samples.
"""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringsim  # noqa: E402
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
    print(f"mismatch_runtime_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    main()
