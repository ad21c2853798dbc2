"""Tests of the model and of the agree bench's measurements: a model table whose count is
known, a synthetic transistor conversion, the step in both orders, and missing or garbled
tables, which must fail."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from marten import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import agree  # noqa: E402
import make_table  # noqa: E402

VDD = 0.8
LEVEL = VDD / 2

# Known table: at 50 C and 0.8 V, f1 = 53.125 MHz and f2 = 12.5 MHz (R = 4.25) halfway between
# its rows, and delta f1 = 0.3, so 64 R + delta f1 = 272.3 and 1024 R + delta f1 = 4352.3. The
# count carries the cycle in flight: 273 and 4353.
DELTA = 0.3 / 53.125e6
KNOWN = f"""# known table for tests
0    0.8 50.0e6   12.0e6 {DELTA:.9e}
100  0.8 56.25e6  13.0e6 {DELTA:.9e}
0    0.9 60.0e6   14.0e6 {DELTA:.9e}
100  0.9 70.0e6   15.0e6 {DELTA:.9e}
"""

@pytest.fixture
def icarus():
    """The tests that use it run Icarus: without it they fail, since a check that can't run is no pass."""
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    assert not missing, f"Icarus is not installed: {', '.join(missing)} not on PATH"


needs_icarus = pytest.mark.usefixtures("icarus")


def model(tmp_path, table_text, temp, supply, mode):
    """(return code, output) of one conversion of the model through the agree bench's top."""
    table = tmp_path / "table.txt"
    if table_text is not None:
        table.write_text(table_text)
    (tmp_path / "agree_tb.sv").write_text(agree.TESTBENCH)
    vvp = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "agree_tb", "-o", str(vvp), str(agree.MODEL),
                    str(tmp_path / "agree_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(vvp), f"+marten_table={table}", f"+marten_temp={temp}",
                           f"+marten_vdd={supply}", f"+agree_mode={mode}"],
                          capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


# --- the model ------------------------------------------------------------------------------
@needs_icarus
@pytest.mark.parametrize("mode, count", [(0, 273), (1, 4353)])
def test_model_known_count(tmp_path, mode, count):
    code, text = model(tmp_path, KNOWN, 50, 0.8, mode)
    assert code == 0, text
    figures = agree.model_figures(text)
    assert figures["model_count"] == count
    assert figures["model_expected"] == count
    assert figures["model_ratio"] == pytest.approx(4.25, rel=1e-9)


@needs_icarus
def test_model_interpolates_supply(tmp_path):
    # 0.85 V, 0 C: f1 = 55 MHz, f2 = 13 MHz; 64 R + delta f1 = 270.769 + 0.311 = 271.08
    code, text = model(tmp_path, KNOWN, 0, 0.85, 0)
    assert code == 0, text
    assert agree.model_figures(text)["model_count"] == 272


@needs_icarus
def test_model_eoc_time(tmp_path):
    # GO at 60 ns, RUN delta later, EOC on the 64th reference edge
    code, text = model(tmp_path, KNOWN, 50, 0.8, 0)
    assert agree.model_figures(text)["model_t_eoc_ns"] == pytest.approx(60 + 1e9 * DELTA + 64 / 12.5e-3, abs=1e-3)


@needs_icarus
@pytest.mark.parametrize("text, why", [
    (None, "cannot open"),
    ("", "no rows"),
    ("# header only\n", "no rows"),
    ("0 0.8 50e6 12e6\n", "garbled"),
    ("0 0.8 50e6 twelve 1e-9\n", "garbled"),
    ("0 0.8 50e6 12e6 1e-9 extra\n", "garbled"),
    ("0 0.8 50e6 -12e6 1e-9\n", "out of range"),
])
def test_model_bad_table_fails(tmp_path, text, why):
    code, output = model(tmp_path, text, 0, 0.8, 0)
    assert code != 0
    assert why in output
    assert "model_count" not in output


@needs_icarus
@pytest.mark.parametrize("temp, supply", [(101, 0.8), (-1, 0.8), (50, 0.95), (50, 0.75)])
def test_model_point_outside_table_fails(tmp_path, temp, supply):
    code, output = model(tmp_path, KNOWN, temp, supply, 0)
    assert code != 0
    assert "outside the table" in output


# --- the table ------------------------------------------------------------------------------
def test_table_round_trip(tmp_path):
    rows = make_table.rows_from_sweep([27, -40], [70e6, 65e6], [13e6, 14e6], 0.8, 0.5)
    assert [r[0] for r in rows] == [-40, 27]
    assert rows[0][4] == pytest.approx(0.5 / 65e6)
    make_table.write_table(tmp_path / "t.txt", rows, "a test")
    assert np.array(make_table.read_table(tmp_path / "t.txt")) == pytest.approx(np.array(rows), rel=1e-6)


@pytest.mark.parametrize("text", ["", "# only a header\n", "1 2 3 4\n", "1 0.8 3e6 x 1e-9\n",
                                  "1 0.8 3e6 nan 1e-9\n", "1 0 3e6 2e6 1e-9\n"])
def test_table_garbled_fails(tmp_path, text):
    (tmp_path / "t.txt").write_text(text)
    with pytest.raises(MeasurementError):
        make_table.read_table(tmp_path / "t.txt")


def test_table_missing_fails(tmp_path):
    with pytest.raises(MeasurementError):
        make_table.read_table(tmp_path / "none.txt")


def test_generator_rejects_bad_sweep(tmp_path):
    (tmp_path / "s.csv").write_text("temp_c,f1_hz,f2_hz\n27,7e7\n")
    assert make_table.main([str(tmp_path / "s.csv"), "0.8", "0.5", str(tmp_path / "o.txt")]) == 1
    assert not (tmp_path / "o.txt").exists()


def test_typical_table_is_generated():
    rows = make_table.read_table(ROOT / "model" / "table_tt.txt")
    first = (ROOT / "model" / "table_tt.txt").read_text().splitlines()[0]
    assert first.startswith("# generated by model/make_table.py")
    assert min(r[0] for r in rows) == -40 and max(r[0] for r in rows) == 125


# --- the transistor conversion --------------------------------------------------------------
DT = 0.02e-9
EDGE = 0.1e-9
START = 10e-9        # RUN rises
T_REF = 10e-9        # reference period
T_SENSE = 2.4e-9     # sensing period
STOP_DELAY = 3e-9    # terminal reference edge to RUN falling


def digital(t, rises, falls):
    """0..VDD with EDGE ramps; crossings at each listed time."""
    v = np.zeros_like(t)
    for r in rises:
        v += VDD * np.clip((t - r) / EDGE + 0.5, 0, 1)
    for f in falls:
        v -= VDD * np.clip((t - f) / EDGE + 0.5, 0, 1)
    return v


def synthetic(periods=64):
    """RUN from START; ROUT rises every T_REF after START; EOC on the periods-th of them; RUN
    falls STOP_DELAY later; QS0 toggles at each sensing edge START + k T_SENSE up to the first
    after RUN falls (the cycle in flight), and twice before RUN (power-up), which must not
    count. Count: floor(periods T_REF / T_SENSE + STOP_DELAY / T_SENSE) + 1."""
    t = np.arange(0, START + (periods + 3) * T_REF, DT)
    terminal = START + periods * T_REF
    stop = terminal + STOP_DELAY
    run = digital(t, [START], [stop])
    ref_rises = START + T_REF * np.arange(1, periods + 3)
    rout = VDD - digital(t, ref_rises - T_REF / 2, ref_rises)
    eoc = digital(t, [terminal + 0.4e-9], [])
    edges = list(START + T_SENSE * np.arange(1, int(np.floor((stop - START) / T_SENSE)) + 2))
    toggles = [2e-9, 4e-9] + edges
    qs0 = np.zeros_like(t)
    for k, x in enumerate(toggles):
        qs0 += (1 if k % 2 == 0 else -1) * VDD * np.clip((t - x) / EDGE + 0.5, 0, 1)
    return t, run, rout, qs0, eoc, len(edges)


def test_conversion_known_count():
    t, run, rout, qs0, eoc, n = synthetic()
    result = agree.conversion(t, run, rout, qs0, eoc, LEVEL)
    expected = int(np.floor(64 * T_REF / T_SENSE + STOP_DELAY / T_SENSE)) + 1
    assert expected == 268 == n
    assert result.count == 268
    assert result.reference_edges == 64
    assert result.delta_s == pytest.approx(STOP_DELAY, abs=DT)
    assert result.t_eoc == pytest.approx(START + 64 * T_REF + 0.4e-9, abs=DT)


def test_conversion_wrong_terminal_count():
    t, run, rout, qs0, eoc, n = synthetic(periods=32)
    result = agree.conversion(t, run, rout, qs0, eoc, LEVEL)
    assert result.reference_edges == 32
    assert result.count == n == 135


def test_conversion_without_eoc_is_unfinished():
    t, run, rout, qs0, eoc, _ = synthetic()
    with pytest.raises(agree.Unfinished):
        agree.conversion(t, run, rout, qs0, np.zeros_like(t), LEVEL)


def test_conversion_without_run_fails():
    t, run, rout, qs0, eoc, _ = synthetic()
    with pytest.raises(MeasurementError):
        agree.conversion(t, np.zeros_like(t), rout, qs0, eoc, LEVEL)


# --- figures ----------------------------------------------------------------------------------
def test_count_error():
    assert agree.count_error_pct(202, 200) == pytest.approx(1.0)
    assert agree.count_error_pct(198, 200) == pytest.approx(1.0)
    assert agree.count_error_pct(200, 202) == pytest.approx(100 * 2 / 202)
    with pytest.raises(MeasurementError):
        agree.count_error_pct(200, 0)


def test_coarsest_step_either_order():
    # 67 C over 500 codes and 98 C over 1000: the first interval is the coarser, 0.134 C
    temps, counts = [-40, 27, 125], [4000, 4500, 5500]
    assert agree.coarsest_step(temps, counts) == pytest.approx(67 / 500)
    assert agree.coarsest_step(temps[::-1], counts[::-1]) == pytest.approx(67 / 500)
    assert agree.coarsest_step(temps, [5500, 5000, 4000]) == pytest.approx(67 / 500)
    assert agree.coarsest_step([-40, 27, 125], [4000, 5000, 5100]) == pytest.approx(98 / 100)


@pytest.mark.parametrize("temps, counts", [([27], [5000]), ([27, 27], [1, 2]), ([0, 1], [5, 5]),
                                           ([0, 1, 2], [1, 2])])
def test_coarsest_step_bad_input(temps, counts):
    with pytest.raises(MeasurementError):
        agree.coarsest_step(temps, counts)


def test_model_figures():
    text = "marten_model: note\nmodel_count = 273\nmodel_ratio = 4.250000000\n"
    assert agree.model_figures(text) == {"model_count": 273.0, "model_ratio": 4.25}


@needs_icarus
def test_model_overflow_is_sticky(tmp_path):
    # R = 40: 1024 R + delta f1 = 40960.3, so the 14-bit count wraps twice and bit 14 stays set
    table = f"0 0.8 400e6 10e6 {0.3 / 400e6:.9e}\n100 0.8 400e6 10e6 {0.3 / 400e6:.9e}\n"
    code, text = model(tmp_path, table, 50, 0.8, 1)
    assert code == 0, text
    figures = agree.model_figures(text)
    assert figures["model_expected"] == 40961
    assert figures["model_count"] == 2**14 + 40961 % 2**14


def test_unfinished_conversion_ends_the_bench_non_zero(tmp_path, monkeypatch, capsys):
    """A transistor conversion without EOC gives no count to compare: the bench prints no
    count_err_pct and exits non-zero, so its rows fail."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "0.8")
    monkeypatch.setattr(agree.ringsim, "run", lambda ring, temps, supply, tag: [1e6] * len(temps))

    def no_eoc(*args):
        raise agree.Unfinished("EOC never rose inside the window")

    monkeypatch.setattr(agree, "transistor_conversion", no_eoc)
    with pytest.raises(SystemExit) as ended:
        agree.main()
    assert ended.value.code not in (None, 0)
    assert "count_err_pct" not in capsys.readouterr().out
