# ------------------------------------------------------------------------------------------
# flow.py  marten_seq through stock ORFS on ihp-sg13g2
# ------------------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from marten.cost import process_seconds  # noqa: E402
FLOW = ROOT / "flow"
DERATE_PCT = 5
CONFIG_FILES = ["config.mk", "marten_seq.sdc", "tracks.tcl", "fastroute.tcl", "sta.tcl"]
# a flow or STA step not ended after this many seconds is taken as hung: in CI the flow shares
# the cores with every other run of the main configuration (Makefile)
HUNG_S = 6000


def fail(message):
    print(f"# flow: {message}", file=sys.stderr)
    sys.exit(1)


def figure(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        fail(f"{what}: found {len(found)} values")
    return float(found[0])


def main():
    started = time.time()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold OpenROAD-flow-scripts")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()

    # --- copy of the configuration ---------------------------------------------------------
    config = work / "config"
    if config.exists():
        shutil.rmtree(config)
    config.mkdir(parents=True)
    for name in CONFIG_FILES:
        shutil.copy(FLOW / name, config / name)
    for folder in ("objects", "logs", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    env = dict(os.environ,
               DESIGN_CONFIG=str(config / "config.mk"), WORK_HOME=str(work),
               MARTEN_ROOT=str(ROOT), MARTEN_FLOW=str(config),
               NUM_CORES=str(len(os.sched_getaffinity(0))))

    # --- stock flow to the routed, filled design -------------------------------------------
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(["make", "-C", flow_home, "finish"], env=env, stdout=log,
                              stderr=subprocess.STDOUT, timeout=HUNG_S)
    if done.returncode != 0:
        print((work / "flow.log").read_text()[-3000:], file=sys.stderr)
        fail(f"ORFS stopped with status {done.returncode}, log in {work / 'flow.log'}")
    flow_seconds = time.time() - started

    design = "ihp-sg13g2/marten_seq/base"
    results = work / "results" / design
    reports = work / "reports" / design
    for needed in (results / "6_final.odb", results / "6_final.spef", results / "6_final.sdc",
                   reports / "5_route_drc.rpt"):
        if not needed.is_file():
            fail(f"missing {needed}")

    # --- detailed-routing violations -------------------------------------------------------
    route_drc = len(re.findall(r"(?m)^\s*violation type:", (reports / "5_route_drc.rpt").read_text()))

    # --- timing and antenna on the routed design -------------------------------------------
    platform = Path(flow_home) / "platforms" / "ihp-sg13g2" / "lib"
    env.update(MARTEN_RESULTS=str(results), MARTEN_DERATE_PCT=str(DERATE_PCT),
               SLOW_LIB_FILES=str(platform / "sg13g2_stdcell_slow_1p08V_125C.lib"),
               FAST_LIB_FILES=str(platform / "sg13g2_stdcell_fast_1p32V_m40C.lib"))
    sta = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(config / "sta.tcl")],
                         env=env, capture_output=True, text=True, timeout=HUNG_S)
    (work / "sta.log").write_text(sta.stdout + sta.stderr)
    if sta.returncode != 0:
        fail(f"OpenSTA session stopped with status {sta.returncode}, log in {work / 'sta.log'}")
    number = r"(-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)"
    slack = {}
    for corner in ("slow", "fast"):
        setup = figure(rf"^setup_{corner}_ns = {number}\s*$", sta.stdout, f"setup slack, {corner}")
        hold = figure(rf"^hold_{corner}_ns = {number}\s*$", sta.stdout, f"hold slack, {corner}")
        print(f"# {corner}: setup {setup:.3f} ns, hold {hold:.3f} ns")
        slack[corner] = min(setup, hold)
    antenna = int(figure(rf"^antenna_nets = {number}\s*$", sta.stdout, "antenna count"))
    # The derate that OpenSTA applied, read from its arrivals: the smaller of late and early.
    late = figure(rf"^derate_late_pct = {number}\s*$", sta.stdout, "late derate")
    early = figure(rf"^derate_early_pct = {number}\s*$", sta.stdout, "early derate")
    print(f"# derate read back from OpenSTA: late {late:.3f} %, early {early:.3f} %")

    # --- figures ---------------------------------------------------------------------------
    print(f"# detailed routing {route_drc} violations, antenna {antenna} nets; ORFS {flow_seconds:.0f} s")
    print(f"violations = {route_drc + antenna}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"derate_pct = {min(late, early):.3f}")
    print(f"flow_runtime_s = {time.time() - started:.1f}")
    print(f"cpu_s = {process_seconds():.1f}")


if __name__ == "__main__":
    main()
