"""Tests of marten.budget, marten.datasheet and marten.plots on synthetic run folders whose
answers are worked by hand (tests/cases/budget_basic/README.md)."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from marten import MeasurementError, datasheet, plots
from marten.budget import along, build, code_steps, main, read_values

CASES = Path(__file__).parent / "cases"
BASIC = CASES / "budget_basic"
CORRECTION = BASIC / "correction.toml"
LIMITS = Path(__file__).parent.parent / "signoff" / "marten.limits.toml"

# hand-worked terms at -40, 27 and 125 C
SIGMA_COLD = math.sqrt(0.2 / 3)
SIGMA_HOT = math.sqrt(1.25 / 3)
WORST_COLD = 1 + 2 + 5 + 0.4 + 3 * SIGMA_COLD + 0.2
WORST_HOT = 2 + 3 + 4 + 0.25 + 3 * SIGMA_HOT + 0.2
RSS_COLD = 0.6 + math.sqrt(2**2 + 5**2 + (3 * SIGMA_COLD) ** 2 + 0.2**2)
RSS_HOT = 1.75 + math.sqrt(3**2 + 4**2 + (3 * SIGMA_HOT) ** 2 + 0.2**2)


def copy_basic(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(BASIC, run)
    return run


def drop_rows(run, name):
    path = run / "spec" / "values.csv"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if not line.startswith(name + ",")))


# --- known answers -----------------------------------------------------------------------


def test_terms_of_the_basic_run():
    b = build(BASIC, CORRECTION)
    assert list(b["temps"]) == [-40.0, 27.0, 125.0]
    assert np.allclose(b["residual"], [-1, 0, 2])
    assert np.allclose(b["supply"], [2, 0, 3])                  # tt 0.9 V cold, tt 0.7 V hot
    assert b["supply_at"][0] == ("tt", 0.9) and b["supply_at"][2] == ("tt", 0.7)
    assert np.allclose(b["process"], [5, 0, 4])                 # ss cold, ff hot
    assert b["process_at"][0] == ("ss_cold", 0.8) and b["process_at"][2] == ("ff_hot", 0.8)
    assert np.allclose(b["mean"], [0.4, 0, -0.25])              # sample mean less the typical error
    assert np.allclose(b["three_sigma"], [3 * SIGMA_COLD, 0, 3 * SIGMA_HOT])
    assert np.allclose(b["quant"], 0.2)
    assert np.allclose(b["worst_case"], [WORST_COLD, 0.2, WORST_HOT])
    assert np.allclose(b["rss"], [RSS_COLD, 0.2, RSS_HOT])
    assert np.allclose(b["measured"], [4, 0, 6])
    assert b["samples"] == 4 and b["logged_drift"] == 0
    assert b["netlists"] == {"tsweep": "extracted", "mismatch": None, "supply": None}


def test_quantisation_takes_the_coarsest_step_in_either_order(tmp_path):
    run = copy_basic(tmp_path)
    path = run / "spec" / "values.csv"
    lines = path.read_text().splitlines(keepends=True)
    quant = [line for line in lines if line.startswith("quant_step,")]
    assert quant[0].startswith("quant_step,ss_cold,0.15")
    path.write_text("".join([line for line in lines if line not in quant] + quant[::-1]))
    b = build(run, CORRECTION)
    assert np.allclose(b["quant"], 0.2) and "0.2 C at tt" in b["quant_source"]


def test_no_step_in_the_run_fails_unless_told(tmp_path):
    run = copy_basic(tmp_path)
    drop_rows(run, "quant_step")
    with pytest.raises(MeasurementError, match="agree.step_c"):
        build(run, CORRECTION)
    b = build(run, CORRECTION, from_tsweep=True)
    # R = D / 1024: steps of 67 C over 1088 codes and 98 C over 1600 codes
    assert np.allclose(b["quant"], [67 / 1088, 67 / 1088, 98 / 1600])
    assert "from the tsweep at tt, 0.8 V" in b["quant_source"]


def test_code_steps_in_either_order():
    temps = np.array([-40.0, 27.0, 125.0])
    ratios = np.array([3008, 4096, 5696]) / 1024
    assert np.allclose(code_steps(temps, ratios), [67 / 1088, 67 / 1088, 98 / 1600])
    assert np.allclose(code_steps(temps[::-1], ratios[::-1]), [98 / 1600, 67 / 1088, 67 / 1088])
    assert np.allclose(code_steps(temps, ratios, n=64), 16 * code_steps(temps, ratios))
    with pytest.raises(MeasurementError):
        code_steps(temps, [4.0, 4.0, 5.0])


def test_along_is_zero_at_the_trim_point_and_linear():
    got = along([-40, -6.5, 27, 76, 125], 2.0, -4.0)
    assert np.allclose(got, [2.0, 1.0, 0.0, -2.0, -4.0])


def test_rail_drift_adds_the_supply_bench_figure():
    b = build(BASIC, CORRECTION, rail_drift_mv=2.0)
    assert np.allclose(b["drift"], 1.0)                         # 0.5 C/mV x 2 mV
    assert b["worst_case"][0] == pytest.approx(WORST_COLD + 1.0)
    assert b["rss"][0] == pytest.approx(0.6 + math.sqrt((RSS_COLD - 0.6) ** 2 + 1.0))


def test_logged_errors_that_differ_are_reported(tmp_path):
    run = copy_basic(tmp_path)
    (run / "spec/tsweep/tt_vdd_0.8/command.log").write_text(
        "# T =  -40 C  trimmed error -1.500 C\n# T =   27 C  trimmed error +0.000 C\n")
    b = build(run, CORRECTION)
    assert b["logged_drift"] == pytest.approx(0.5)


def test_main_prints_and_writes_the_table(tmp_path, capsys):
    out = tmp_path / "budget.md"
    assert main([str(BASIC), "--correction", str(CORRECTION), "--run-name", "run Z", "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert out.read_text() == printed.rstrip("\n") or out.read_text() + "\n" == printed
    assert "From run Z." in printed
    assert f"| -40 | -1.00 | 2.00 | 5.00 | +0.40 | 0.77 | 0.200 | 0.00 | {WORST_COLD:.2f} | {RSS_COLD:.2f} | 4.00 | 5 |" in printed


def test_main_fails_loudly_without_a_step(tmp_path, capsys):
    run = copy_basic(tmp_path)
    drop_rows(run, "quant_step")
    out = tmp_path / "budget.md"
    assert main([str(run), "--correction", str(CORRECTION), "--out", str(out)]) == 1
    assert "--step-from-tsweep" in capsys.readouterr().err
    assert not out.exists()
    assert main([str(run), "--correction", str(CORRECTION), "--out", str(out), "--step-from-tsweep"]) == 0


# --- missing and garbled inputs ----------------------------------------------------------


def test_static_bad_cases_fail():
    with pytest.raises(MeasurementError, match="not a number"):
        read_values(CASES / "budget_garbled")
    with pytest.raises(MeasurementError, match="tt_vdd_0.8"):
        build(CASES / "budget_no_typical", CORRECTION)


def _no_values(run):
    (run / "spec/values.csv").unlink()


def _bad_header(run):
    path = run / "spec/values.csv"
    path.write_text(path.read_text().replace("row,where,value", "row,value,where", 1))


def _short_row(run):
    with (run / "spec/values.csv").open("a") as handle:
        handle.write("supply_sensitivity,tt,0.5\n")


def _nan_value(run):
    with (run / "spec/values.csv").open("a") as handle:
        handle.write("quant_step,ff_hot,nan,C,configured\n")


def _no_sample_figure(run):
    path = run / "spec/mismatch/tt_sample_3/command.log"
    path.write_text(path.read_text().replace("err_hot_c", "err_hot"))


def _two_sample_figures(run):
    with (run / "spec/mismatch/tt_sample_2/command.log").open("a") as handle:
        handle.write("err_cold_c = 0.1\n")


def _sample_missing(run):
    shutil.rmtree(run / "spec/mismatch/tt_sample_4")


def _one_sample(run):
    for n in (2, 3, 4):
        shutil.rmtree(run / f"spec/mismatch/tt_sample_{n}")


def _no_supply_figure(run):
    drop_rows(run, "supply_sensitivity")


def _other_temperatures(run):
    path = run / "spec/tsweep/ss_cold_vdd_0.8/tsweep.csv"
    path.write_text(path.read_text().replace("125,", "110,"))


def _no_hot_point(run):
    for point in (run / "spec/tsweep").iterdir():
        lines = (point / "tsweep.csv").read_text().splitlines()
        (point / "tsweep.csv").write_text("\n".join(lines[:3]) + "\n")


def _garbled_tsweep(run):
    (run / "spec/tsweep/tt_vdd_0.9/tsweep.csv").write_text("temp_c,f1_hz,f2_hz\n-40,abc,1e6\n")


def _no_supply_points(run):
    for volts in ("0.7", "0.9"):
        shutil.rmtree(run / f"spec/tsweep/tt_vdd_{volts}")


@pytest.mark.parametrize("spoil", [
    _no_values, _bad_header, _short_row, _nan_value, _no_sample_figure, _two_sample_figures,
    _sample_missing, _one_sample, _no_supply_figure, _other_temperatures, _no_hot_point,
    _garbled_tsweep, _no_supply_points,
])
def test_spoilt_run_fails(tmp_path, spoil):
    run = copy_basic(tmp_path)
    spoil(run)
    with pytest.raises(MeasurementError):
        build(run, CORRECTION)


def test_missing_correction_fails(tmp_path):
    with pytest.raises(MeasurementError):
        build(BASIC, tmp_path / "none.toml")
    assert main([str(BASIC), "--correction", str(tmp_path / "none.toml"), "--out", str(tmp_path / "b.md")]) == 1


# --- datasheet tables and curves ---------------------------------------------------------


@pytest.mark.parametrize("row, low, high", [
    ({"max": 5.0}, 2.0, 6.0),
    ({"min": 0.05}, 0.06, 0.04),
    ({"min": -2.5, "max": 2.5}, -1.4, 2.3),
    ({"min": -2.5, "max": 2.5}, 1.2, -2.0),
])
def test_worst_is_the_least_margin_in_either_order(row, low, high):
    entries = [{"value": low, "where": "a"}, {"value": high, "where": "b"}]
    assert datasheet.worst(entries, row)["value"] == high
    assert datasheet.worst(entries[::-1], row)["value"] == high
    assert datasheet.worst([], row) is None


def test_limit_text():
    assert datasheet.limit_text({"max": 5, "unit": "C"}) == "at most 5 C"
    assert datasheet.limit_text({"min": 0.05, "unit": "%/C"}) == "at least 0.05 %/C"
    assert datasheet.limit_text({"max": 0.2, "unit": "C/mV", "stretch": True}) == "at most 0.2 C/mV (stretch)"
    assert (datasheet.limit_text({"min": -2.5, "max": 2.5, "unit": "C", "statistic": "3sigma", "samples": 30})
            == "mean -+ 3 sigma -2.5 to 2.5 C, 30 samples")


def test_state_follows_the_run_and_gives_its_reason():
    row = {"name": "trim_error"}
    entry = [{"value": 11.0}]
    assert datasheet.state(row, entry, {"trim_error": ("fail", "11 C")}, {}) == ("missed", "")
    assert datasheet.state(row, entry, {"trim_error": ("pass", "")}, {}) == ("met", "")
    assert datasheet.state(row, [], {"trim_error": ("error", "time-out; see build/x/run.log")}, {}) == \
        ("not measured", "time-out")
    assert datasheet.state(row, [], {}, {}) == ("not measured", "no figure in the run")
    assert datasheet.state({"name": "quant_step"}, [], {}, {"quant_step": ("not measured", "no bench")}) == \
        ("not measured", "no bench")


def test_datasheet_blocks_replace_and_fail_without_markers(tmp_path):
    text = "# sheet\n" + "".join(f"{datasheet.BEGIN.format(k)}\nold\n{datasheet.END.format(k)}\n\n"
                                 for k in datasheet.BLOCKS)
    made = {k: [f"new {k}"] for k in datasheet.BLOCKS}
    out = datasheet.replace(text, made)
    assert "old" not in out and all(f"new {k}" in out for k in datasheet.BLOCKS)
    assert datasheet.replace(out, made) == out
    with pytest.raises(MeasurementError):
        datasheet.replace(text.replace(datasheet.END.format("budget"), ""), made)


def test_datasheet_main_on_the_basic_run(tmp_path, capsys):
    sheet = tmp_path / "sheet.md"
    sheet.write_text("".join(f"{datasheet.BEGIN.format(k)}\n{datasheet.END.format(k)}\n" for k in datasheet.BLOCKS))
    pending = tmp_path / "pending"
    pending.write_text("# open\nmarten:spec:trim_error  not met\nmodel  not built\n")
    args = [str(BASIC), "--correction", str(CORRECTION), "--limits", str(LIMITS), "--pending", str(pending),
            "--run-name", "run Z: a synthetic run", "--write", str(sheet)]
    assert datasheet.main(args) == 0
    text = sheet.read_text()
    assert "| trim_error | at most 5 C | 6 C | ff_hot vdd=0.8 | extracted layout (ms_osc) |" in text
    assert "| quant_step | at most 0.25 C (stretch) | 0.2 C | tt |" in text
    assert "| conv_time | at most 400 us | not measured |" in text
    assert "| trim_error | not met |" in text and "| model | not built |" in text
    assert "run Z: a synthetic run" in text and "Figure 2." in text
    assert datasheet.main(args[:-2] + ["--write", str(tmp_path / "none.md")]) == 1


def test_power_rows_name_the_sensor_rail(tmp_path):
    run = copy_basic(tmp_path)
    with open(run / "spec" / "values.csv", "a") as handle:
        handle.write("power_conv,tt,29.1,uW,configured\nidle_current,ff_hot,0.7184,uA,configured\n")
    rows = datasheet.load_rows(LIMITS)
    lines = datasheet.characteristics(run, rows, read_values(run), (None, {}, {}), "run Z")
    rail = "sensor rail (VDD) only; the host rail is not included"
    assert any(line.startswith(f"| power_conv | at most 40 uW | 29.1 uW, {rail} | tt |") for line in lines)
    assert any(line.startswith(f"| idle_current | at most 1 uA | 0.7184 uA, {rail} | ff_hot |") for line in lines)
    assert not any(rail in line for line in lines if line.startswith("| trim_error "))


def test_plots_are_small_pngs(tmp_path):
    assert plots.main([str(BASIC), "--correction", str(CORRECTION), "--out", str(tmp_path)]) == 0
    for name in plots.FILES:
        data = (tmp_path / name).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 100_000
    assert plots.main([str(CASES / "budget_no_typical"), "--correction", str(CORRECTION),
                       "--out", str(tmp_path)]) == 1


def test_drawn_core_block():
    limits = LIMITS.parent / "marten_osc.limits.toml"
    lines = datasheet.drawn_block(CASES / "budget_osc", limits, "run Z")
    assert "verdict SIGNOFF PASS" in lines[0]
    assert "| ring_start (at most 3 cycles) | 2 cycles at ss_cold | met |" in lines
    assert "| Extraction of ms_osc | 1.0 fF of wiring | met |" in lines
    assert "| planted fault tie_gap | caught by drc | caught |" in lines
    assert "| planted fault slow_one | not finished | not run to the end |" in lines
    assert "no run folder" in datasheet.drawn_block(CASES / "none", limits, "run Z")[0]
