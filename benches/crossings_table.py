# ------------------------------------------------------------------------------------------
# crossings_table.py  tables of the block benches at the corner crossings
# ------------------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# bench: (title, [(figure, heading)])
FIGURES = {
    "blk_tff": ("ms_tff", [("fmax_mhz", "fmax MHz"), ("tcq_rise_ps", "tcq rise ps"),
                           ("tcq_fall_ps", "tcq fall ps"), ("clr_ok", "clear"),
                           ("hold_ok", "hold")]),
    "blk_cnt": ("ms_cnt_s and ms_cnt_r", [("count_s", "count s"), ("count_r", "count r"),
                                          ("count_ok", "counts right")]),
    "blk_tcd": ("ms_tcd", [("eoc64_edge", "EOC edge, 64"), ("eoc64_held", "held"),
                           ("eoc1024_edge", "EOC edge, 1024"), ("eoc1024_false", "false EOC"),
                           ("delta64_ps", "stop delay ps"), ("hold_margin_ps", "hold margin ps")]),
    "blk_lsh": ("ms_lsh", [("tpr_ps", "rise ps"), ("tpf_ps", "fall ps"),
                           ("peak_ih_ua", "peak IH uA"), ("ih_hi_na", "IH high nA"),
                           ("levels_ok", "levels")]),
    "blk_lsd": ("ms_lsd", [("tpr_ps", "rise ps"), ("tpf_ps", "fall ps"), ("id_hi_na", "ID high nA"),
                           ("clr_ok", "clears")]),
    "blk_leak": ("disabled blocks", [("total_max_na", "worst total nA"), ("states_ok", "states")]),
    "ringstart": ("ms_osc start-up", [("settle_cycles", "settle cycles"),
                                      ("ripple_pct", "ripple %")]),
}

LINE = re.compile(r"^(\S+) (\S+): (.*)$")


def parse(path):
    rows = {}
    if not path.exists():
        return rows
    for line in path.read_text().splitlines():
        match = LINE.match(line)
        if not match:
            continue
        bench, corner, rest = match.groups()
        if rest.startswith("ngspice") or "gave no value" in rest or "not finished" in rest:
            rows[corner] = None
            continue
        rows[corner] = dict(item.split("=", 1) for item in re.split(r",\s*", rest) if "=" in item)
        if " and " in rest.split(",")[-1]:
            rows[corner] |= from_log(path, bench, corner)
    return rows


def from_log(path, bench, corner):
    """Every 'name = value' line of the run's log, for the figures cut from signoff's line."""
    log = ROOT / "build" / "signoff" / f"crossings.{path.stem}" / "spec" / bench / corner / "run.log"
    if not log.exists():
        return {}
    found = re.findall(r"(?m)^(\w+) = (\S+)\s*$", log.read_text(errors="replace"))
    return {name: value for name, value in found}


def table(bench, rows):
    title, figures = FIGURES[bench]
    out = [f"### {title} ({bench})", "",
           "| corner | " + " | ".join(heading for _, heading in figures) + " |",
           "|---|" + "---|" * len(figures)]
    for corner, values in rows.items():
        if values is None:
            out.append(f"| {corner} | " + " | ".join(["no value"] * len(figures)) + " |")
        else:
            out.append(f"| {corner} | " + " | ".join(values.get(name, "-") for name, _ in figures) + " |")
    return "\n".join(out) + "\n"


def main(folder=ROOT / "build" / "crossings"):
    for bench in FIGURES:
        path = Path(folder) / f"{bench}.txt"
        if not path.exists():
            print(f"### {FIGURES[bench][0]} ({bench})\n\nnot run\n")
            continue
        rows = parse(path)
        again = parse(Path(folder) / f"{bench}_rest.txt")
        rows |= {corner: values for corner, values in again.items() if values is not None or corner not in rows}
        print(table(bench, rows))


if __name__ == "__main__":
    main(*sys.argv[1:])
