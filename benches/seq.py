# ------------------------------------------------------------------------------------------
# seq.py  sequencer bench and reset test in Icarus
# ------------------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from marten.cost import process_seconds  # noqa: E402
RTL = ROOT / "rtl" / "marten_seq.sv"
MODEL = ROOT / "model" / "marten_model.sv"
TABLE = ROOT / "model" / "table_tt.txt"
TEMP_C = 27.0
VDD_V = 0.8


def fail(message):
    print(f"# seq: {message}", file=sys.stderr)
    sys.exit(1)


def simulate(work, top, sources, plusargs, figures):
    vvp = work / f"{top}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(vvp), *map(str, sources)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        print(built.stdout + built.stderr, file=sys.stderr)
        fail(f"iverilog stopped on {top} with status {built.returncode}")
    ran = subprocess.run(["vvp", "-n", str(vvp), *plusargs], capture_output=True, text=True,
                         timeout=600, cwd=ROOT)
    (work / f"{top}.log").write_text(ran.stdout + ran.stderr)
    # figures are printed once, below, under their own names
    for line in ran.stdout.strip().split("\n"):
        if not re.match(r"^\w+ = ", line):
            print(f"# {top}: {line}")
    if ran.returncode != 0:
        print(ran.stderr, file=sys.stderr)
        fail(f"vvp stopped on {top} with status {ran.returncode}")
    values = {}
    for name in figures:
        found = re.findall(rf"(?m)^{name} = (\d+)\s*$", ran.stdout)
        if len(found) != 1:
            fail(f"{top} printed {len(found)} values of {name}")
        values[name] = int(found[0])
    return values


def main():
    started = time.time()
    for needed in (RTL, MODEL, TABLE):
        if not needed.is_file():
            fail(f"missing {needed}")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq").resolve()
    work.mkdir(parents=True, exist_ok=True)

    bench = simulate(work, "seq_tb", [RTL, MODEL, ROOT / "tb" / "seq_tb.sv"],
                     [f"+marten_table={TABLE}", f"+marten_temp={TEMP_C:g}", f"+marten_vdd={VDD_V:g}"],
                     ["failures", "checks"])
    reset = simulate(work, "reset_tb", [RTL, ROOT / "tb" / "reset_tb.sv"], [], ["reset_x"])

    print(f"failures = {bench['failures']}")
    print(f"checks = {bench['checks']}")
    print(f"reset_x = {reset['reset_x']}")
    print(f"seq_runtime_s = {time.time() - started:.1f}")
    print(f"cpu_s = {process_seconds():.1f}")


if __name__ == "__main__":
    main()
