# ------------------------------------------------------------------------------------------
# convtime.py  1024-cycle conversion time at the slowest host clock
# ------------------------------------------------------------------------------------------

import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringsim  # noqa: E402
from marten.cost import process_seconds  # noqa: E402

F_CLK = 1e6


def latency_cycles(folder):
    vvp = folder / "latency.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "latency_tb", "-o", str(vvp),
                    str(ringsim.ROOT / "rtl/marten_seq.sv"), str(ringsim.ROOT / "tb/latency_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=300)
    print("\n".join("# icarus: " + line for line in done.stdout.strip().split("\n")))
    found = re.findall(r"(?m)^latency_cycles = (\d+)\s*$", done.stdout)
    if done.returncode != 0 or len(found) != 1:
        raise ringsim.BenchError(f"the latency bench failed ({done.returncode}) or printed no single latency_cycles")
    return int(found[0])


def main():
    started = time.time()
    temp = float(ringsim.env("SIGNOFF_TEMP"))
    f2 = ringsim.run("reference", [temp], tag="convtime")[0]
    cycles = latency_cycles(Path(ringsim.env("SIGNOFF_DIR")))
    print(f"# f2 = {f2 / 1e6:.4f} MHz at {temp:g} C, sequencer latency {cycles} cycles at 1 MHz")
    print(f"t_conv_us = {(1024 / f2 + cycles / F_CLK) * 1e6:.3f}")
    print(f"convtime_runtime_s = {time.time() - started:.1f}")
    print(f"cpu_s = {process_seconds():.1f}")


if __name__ == "__main__":
    main()
