# ------------------------------------------------------------------------------------------
# supply.py  trimmed reading against the sensor rail at 27 C
# ------------------------------------------------------------------------------------------

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringsim  # noqa: E402
from marten.cost import process_seconds  # noqa: E402
from marten import transfer  # noqa: E402
from marten.correction import load_correction  # noqa: E402

SUPPLIES = [0.79, 0.80, 0.81]


def main():
    started = time.time()
    corr = load_correction(ringsim.ROOT / "model" / "correction.toml")
    r = {}
    for volts in SUPPLIES:
        tag = f"supply{int(round(volts * 1000))}"
        f1 = ringsim.run("sensing", [27], supply=volts, tag=tag)[0]
        f2 = ringsim.run("reference", [27], supply=volts, tag=tag)[0]
        r[volts] = float(transfer.ratio(f1, f2))

    trim = transfer.trim_word(transfer.code(r[0.80], 1024), corr.d27)
    temps = {v: transfer.temperature(transfer.reading(transfer.code(r[v], 1024), trim), corr) for v in SUPPLIES}
    for volts in SUPPLIES:
        print(f"# {volts:.2f} V: R = {r[volts]:.6f}, T_est = {temps[volts]:.3f} C")
    print(f"sens_c_per_mv = {abs(temps[0.81] - temps[0.79]) / 20:.4f}")
    print(f"spread_max_pct = {100 * max(ringsim.spreads):.4f}")
    print(f"supply_runtime_s = {time.time() - started:.1f}")
    print(f"cpu_s = {process_seconds():.1f}")


if __name__ == "__main__":
    main()
