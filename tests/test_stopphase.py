# ------------------------------------------------------------------------------------------
# test_stopphase.py  the stop-phase bench's judgement of its runs
# ------------------------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import stopphase  # noqa: E402


def rows(extra, counter=True, late=0, idle_high=1):
    phases = [(j + 0.5) / len(extra) for j in range(len(extra))]
    return [(p, e, counter, late, idle_high) for p, e in zip(phases, extra)]


def test_threshold_rule_holds():
    one_rule, counter_ok, stopped, theta = stopphase.judge(rows([0, 0, 0, 1, 1, 1, 1, 1]))
    assert (one_rule, counter_ok, stopped) == (1, 1, 1)
    assert theta == (0.3125, 0.4375)


def test_edge_counted_then_dropped_breaks_the_rule():
    assert stopphase.judge(rows([0, 1, 0, 1, 1, 1, 1, 1]))[0] == 0


def test_always_counted_or_never_is_not_one_rule():
    assert stopphase.judge(rows([1] * 8))[0] == 0
    assert stopphase.judge(rows([0] * 8))[0] == 0


def test_counter_and_stop_checks():
    assert stopphase.judge(rows([0, 0, 1, 1], counter=False))[1] == 0
    assert stopphase.judge(rows([0, 0, 1, 1], late=1))[2] == 0
    assert stopphase.judge(rows([0, 0, 1, 1], idle_high=0))[2] == 0
