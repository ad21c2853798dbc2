# ------------------------------------------------------------------------------------------
# ngrun.py  ngspice runs for the sizing scripts
# ------------------------------------------------------------------------------------------
"""ngspice runs for the sizing scripts, one thread and one folder a run."""

import math
import os
import re
import subprocess
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"
BUILD = Path(__file__).resolve().parent.parent / "build" / "sizing"

SPICEINIT = "\n".join(["set num_threads=1", "set ng_nomodcheck"]
                      + [f"osdi {OSDI / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]) + "\n"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunError(RuntimeError):
    pass


def header(process, cap="typ"):
    """The kit's model sections for one process corner (sg13_lv MOS and the wire-load capacitor)."""
    return (f".lib {MODELS}/cornerMOSlv.lib mos_{process}\n"
            f".lib {MODELS}/cornerCAP.lib cap_{cap}\n")


def run(name, deck, minutes=10):
    """Run one deck in build/sizing/NAME/; return {name: [values in print order]}."""
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    except subprocess.TimeoutExpired as error:
        raise RunError(f"{name}: ngspice timed out") from error
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    # any error, a non-zero exit or a failed measure raises, so no figure comes from a broken run
    bad = [line for line in log.split("\n") if re.search(r"^\s*(Error|ERROR|error:)|Timestep too small|aborted|failed!", line)]
    if done.returncode != 0 or bad:
        raise RunError(f"{name}: ngspice failed ({done.returncode}): {bad[:2]}; see {folder}/run.log")
    values = {}
    for key, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", log):
        values.setdefault(key.lower(), []).append(float(value))
    for key, found in values.items():
        if any(math.isnan(v) for v in found):
            raise RunError(f"{name}: {key} is not a number")
    return values
