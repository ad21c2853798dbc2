# ------------------------------------------------------------------------------------------
# plot.py  routed sequencer picture for the datasheet
# ------------------------------------------------------------------------------------------

import sys
from pathlib import Path

from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
SIZE = 400


def main(argv):
    work = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "flow"
    out = Path(argv[2]) if len(argv) > 2 else ROOT / "doc" / "seq_layout.png"
    # ORFS saves its routing view as PNG under a .webp.png name
    source = work / "reports" / "ihp-sg13g2" / "marten_seq" / "base" / "final_routing.webp.png"
    if not source.is_file():
        sys.exit(f"plot: missing {source}; run the flow first")
    picture = Image.open(source).convert("RGB")
    picture.thumbnail((SIZE, SIZE), Image.LANCZOS)
    picture = picture.quantize(colors=32)
    picture.save(out, optimize=True)
    print(f"plot: {out} ({picture.size[0]} x {picture.size[1]})")


if __name__ == "__main__":
    main(sys.argv)
