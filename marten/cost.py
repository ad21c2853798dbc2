# ------------------------------------------------------------------------------------------
# cost.py  core-minutes of each bench in a sign-off run
# ------------------------------------------------------------------------------------------

import re
import resource
import sys
from collections import defaultdict
from pathlib import Path

from marten.errors import MeasurementError

CPU = re.compile(r"(?m)^cpu_s\s*=\s*(\S+)\s*$")


def process_seconds():
    """Processor seconds of this process and of the children it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_seconds(text):
    """The last cpu_s of one run's log, or None where the run printed none."""
    found = CPU.findall(text)
    if not found:
        return None
    try:
        value = float(found[-1])
    except ValueError as error:
        raise MeasurementError(f"cpu_s is not a number: {found[-1]!r}") from error
    if value < 0:
        raise MeasurementError(f"cpu_s is negative: {value}")
    return value


def collect(root):
    """{(group, bench): ([seconds of each counted run], runs not counted)} under one run
    folder. group is 'rows' for the rows and the folder path of a fault's copy otherwise."""
    root = Path(root)
    if not root.is_dir():
        raise MeasurementError(f"no run folder {root}")
    table = defaultdict(lambda: ([], 0))
    logs = sorted(list(root.rglob("run.log")) + list(root.rglob("command.log")))
    for log in logs:
        parts = log.relative_to(root).parts
        if len(parts) < 4 or parts[-4] != "spec":
            continue
        index = len(parts) - 4
        group = "/".join(parts[:index]) or "rows"
        bench = parts[index + 1]
        seconds = run_seconds(log.read_text(errors="replace"))
        counted, missing = table[(group, bench)]
        if seconds is None:
            table[(group, bench)] = (counted, missing + 1)
        else:
            counted.append(seconds)
    return dict(table)


def report(roots):
    lines = []
    total = 0.0
    for root in roots:
        table = collect(root)
        lines.append(f"== core-minutes of {root} (sum of each run's processor time) ==")
        lines.append(f"{'group':<28} {'bench':<12} {'runs':>5} {'core-min':>9} {'longest':>8}  not counted")
        subtotal = 0.0
        for (group, bench), (counted, missing) in sorted(table.items()):
            minutes = sum(counted) / 60
            longest = max(counted) / 60 if counted else 0.0
            subtotal += minutes
            note = f"{missing} run(s) printed no cpu_s" if missing else ""
            lines.append(f"{group:<28} {bench:<12} {len(counted) + missing:>5} {minutes:>9.1f} "
                         f"{longest:>8.1f}  {note}")
        lines.append(f"{'':<28} {'total':<12} {'':>5} {subtotal:>9.1f}")
        total += subtotal
    lines.append(f"core-minutes counted in all: {total:.1f}")
    return "\n".join(lines)


def main(argv):
    if not argv:
        print("usage: python3 -m marten.cost RUN_FOLDER [RUN_FOLDER ...]", file=sys.stderr)
        return 2
    try:
        print(report(argv))
    except MeasurementError as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
