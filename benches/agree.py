# ------------------------------------------------------------------------------------------
# agree.py  the model's 64-cycle count against the transistors
# ------------------------------------------------------------------------------------------

import re
import subprocess
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringsim  # noqa: E402
from marten.cost import process_seconds  # noqa: E402
from marten.errors import MeasurementError  # noqa: E402
from marten.waveform import falling_edges, read_wrdata, rising_edges  # noqa: E402

sys.path.insert(0, str(ringsim.ROOT / "model"))
import make_table  # noqa: E402

TEMPS = (-40.0, -25.0, 27.0, 125.0)   # R is flattest at the cold end, so 15 C there for step_c
MODEL = ringsim.ROOT / "model" / "marten_model.sv"

# --- the transistor conversion ---------------------------------------------------------------
# CLR is held until the reference ring has settled to idle from power-up, then GO rises. The
# transient ends four sensing periods after EOC rises, or, where EOC never rises, two reference
# periods past the 64th and four sensing periods past the stop. EOC floats near VDD/2 at power-up
# under CLR, so its level is watched only from ARMED after GO's edge.
CLEAR_PERIODS = 1.2
CLEAR_MIN = 20e-9
GO_AFTER_CLEAR = 5e-9
ARMED = 5e-9
EXTRA_REFERENCE = 2.0
EXTRA_SENSING = 4.0
EDGE = 100e-12
SOURCE_OHMS = "2k"

# The largest step is a hundredth of a sensing period (a two-hundredth of QS0's), the bound that
# left 0.005 % of period spread in the ring benches. The ring benches' own method is kept: gear
# at reltol 1e-3 counted one code fewer at tt, its sensing period 0.5 % long.
STEPS_PER_PERIOD = 100


class Conversion(NamedTuple):
    count: int           # QS0 toggles from RUN's rise to the end of the window
    reference_edges: int  # ROUT rising edges from RUN's rise to EOC's rise
    delta_s: float       # terminal ROUT edge to RUN falling
    t_eoc: float         # EOC rising, s


class Unfinished(MeasurementError):
    pass


# --- measurement ---------------------------------------------------------------------------
def conversion(t, run, rout, qs0, eoc, level):
    """The 64-cycle conversion in one transistor waveform. Raises Unfinished when EOC never
    rises after RUN, MeasurementError when RUN does not rise exactly once."""
    starts = rising_edges(t, run, level)
    if starts.size != 1:
        raise MeasurementError(f"RUN rises {starts.size} times")
    start = starts[0]
    eoc_rise = rising_edges(t, eoc, level)
    eoc_rise = eoc_rise[eoc_rise > start]
    if eoc_rise.size == 0:
        raise Unfinished("EOC never rose inside the window")
    t_eoc = eoc_rise[0]

    reference = rising_edges(t, rout, level)
    counted = reference[(reference > start) & (reference <= t_eoc)]
    if counted.size == 0:
        raise MeasurementError("no reference edge between RUN and EOC")
    stops = falling_edges(t, run, level)
    stops = stops[stops > counted[-1]]
    if stops.size == 0:
        raise Unfinished("RUN never fell after EOC")

    toggles = np.concatenate([rising_edges(t, qs0, level), falling_edges(t, qs0, level)])
    count = int(np.count_nonzero(toggles > start))
    return Conversion(count, int(counted.size), float(stops[0] - counted[-1]), float(t_eoc))


def count_error_pct(model, transistors):
    if not transistors > 0:
        raise MeasurementError(f"the transistor count must be > 0: {transistors}")
    return 100.0 * abs(model - transistors) / transistors


def coarsest_step(temps, counts):
    """Largest (T[i+1] - T[i]) / |D[i+1] - D[i]| over the points sorted by temperature, C."""
    if len(temps) != len(counts) or len(temps) < 2:
        raise MeasurementError(f"need two equal sets of >= 2 points: {len(temps)}, {len(counts)}")
    order = np.argsort(np.asarray(temps, dtype=float))
    temps = np.asarray(temps, dtype=float)[order]
    counts = np.asarray(counts, dtype=float)[order]
    if np.any(np.diff(temps) <= 0):
        raise MeasurementError(f"a temperature appears twice: {temps}")
    codes = np.abs(np.diff(counts))
    if np.any(codes == 0):
        raise MeasurementError(f"the count does not change between neighbouring temperatures: {counts}")
    return float(np.max(np.diff(temps) / codes))


def model_figures(text):
    """name -> value of every 'name = number' line that the model's bench printed."""
    found = dict(re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", text))
    try:
        return {name: float(value) for name, value in found.items()}
    except ValueError as error:
        raise MeasurementError(f"the model's bench printed a garbled figure: {error}") from None


# --- the model in Icarus -------------------------------------------------------------------
TESTBENCH = """\
// agree_tb.sv  one conversion of marten_model, written by benches/agree.py
`timescale 1ns/1ps
module agree_tb;
  logic        go = 1'b0, clr = 1'b1, mode = 1'b0;
  logic        eoc;
  logic [14:0] cnt;
  int          m;

  marten_model dut (.go(go), .clr(clr), .mode(mode), .eoc(eoc), .cnt(cnt));

  initial begin
    if (!$value$plusargs("agree_mode=%d", m)) $fatal(1, "agree_tb: +agree_mode missing");
    mode = m[0];
    #50 clr = 1'b0;
    #10 go = 1'b1;
    wait (eoc === 1'b1);
    #(dut.delta_s * 1e9 + 3e9 / dut.f1_hz);
    $display("model_count = %0d", cnt);
    $display("model_expected = %0.1f", dut.expected_count);
    $display("model_ratio = %0.9f", dut.ratio);
    $display("model_t_eoc_ns = %0.4f", dut.t_eoc);
    $finish;
  end

  initial begin
    #100;
    #(2000.0 * 1e9 / dut.f2_hz);
    $fatal(1, "agree_tb: no EOC");
  end
endmodule
"""


def model_count(folder, table, temp, supply, mode):
    vvp = folder / "agree_tb.vvp"
    if not vvp.exists():
        (folder / "agree_tb.sv").write_text(TESTBENCH)
        built = subprocess.run(["iverilog", "-g2012", "-s", "agree_tb", "-o", str(vvp),
                                str(MODEL), str(folder / "agree_tb.sv")], capture_output=True, text=True)
        if built.returncode != 0:
            raise ringsim.BenchError(f"iverilog failed: {built.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(vvp), f"+marten_table={table}", f"+marten_temp={temp:g}",
                           f"+marten_vdd={supply:g}", f"+agree_mode={mode}"],
                          capture_output=True, text=True, timeout=300)
    text = done.stdout + done.stderr
    for line in text.strip().split("\n"):
        print(f"# icarus {temp:g} C, mode {mode}: {line}")
    figures = model_figures(done.stdout)
    if done.returncode != 0 or "FATAL" in text or "model_count" not in figures:
        raise ringsim.BenchError(f"the model failed at {temp:g} C ({done.returncode})")
    return int(figures["model_count"])


# --- the transistor deck -------------------------------------------------------------------
def deck(supply, vhost, f1, f2, data):
    period1, period2 = 1 / f1, 1 / f2
    t_clear = max(CLEAR_PERIODS * period2, CLEAR_MIN)
    t_go = t_clear + GO_AFTER_CLEAR
    tstop = t_go + (64 + EXTRA_REFERENCE) * period2 + EXTRA_SENSING * period1
    tmax = period1 / STEPS_PER_PERIOD
    netlist = Path(ringsim.env("SIGNOFF_NETLIST"))
    lines = [f"* 64-cycle conversion on ms_osc, ms_tcd and ms_cnt_r, {supply:g} V",
             f'.include "{ringsim.env("SIGNOFF_HEADER")}"',
             f'.include "{netlist}"',
             *[f'.include "{ringsim.ROOT}/spice/{name}.spice"' for name in ringsim._own_levels()],
             f'.include "{ringsim.ROOT}/spice/ms_cnt_r.spice"',
             f".param vsup={supply} vhigh={vhost}",
             "Vdd vdd 0 {vsup}",
             "Vhost vhost 0 {vhigh}",
             "",
             "* GO, CLR and MODE through a source impedance with real edges",
             f"Vclr clr_s 0 pwl(0 {{vsup}} {t_clear:.4e} {{vsup}} {t_clear + EDGE:.4e} 0)",
             f"Rclr clr_s clr {SOURCE_OHMS}",
             f"Vgo go_s 0 pwl(0 0 {t_go:.4e} 0 {t_go + EDGE:.4e} {{vsup}})",
             f"Rgo go_s go {SOURCE_OHMS}",
             "Vmode mode_s 0 0",
             f"Rmode mode_s mode {SOURCE_OHMS}",
             "",
             "* counting path, wired as in ms_core",
             "Xosc run run clr rout qs0 qs1 qs1b qr0 qr1 qr1b vdd 0 ms_osc",
             "Xcr qr1b clr qr2 qr3 qr4 qr5 qr6 qr7 qr8 qr9 vdd 0 ms_cnt_r",
             "Xtcd rout qr0 qr1 qr2 qr3 qr4 qr5 qr6 qr7 qr8 qr9 mode go clr eoc run vdd 0 ms_tcd",
             "",
             "* next stages: up-shifters on QS0, QS1 and EOC, ms_cnt_s's first stage on QS1B",
             "Xu0 qs0 cnt0 vdd vhost 0 ms_lsh",
             "Xu1 qs1 cnt1 vdd vhost 0 ms_lsh",
             "Xue eoc eoch vdd vhost 0 ms_lsh",
             "Xs2 qs1b clr qs2 qs2b vdd 0 ms_tffl",
             "Xch0 cnt0 0 cparasitic c=3f",
             "Xch1 cnt1 0 cparasitic c=3f",
             "Xche eoch 0 cparasitic c=3f",
             "",
             "* wire loads of ms_core",
             "Xcw1 run 0 cparasitic c=4f",
             "Xcw2 clr 0 cparasitic c=50f",
             "Xcw3 go 0 cparasitic c=2f",
             "Xcw4 mode 0 cparasitic c=2f",
             "Xcw5 rout 0 cparasitic c=2f",
             "Xcws0 qs0 0 cparasitic c=10f",
             "Xcws1 qs1 0 cparasitic c=10f",
             "Xcwsb qs1b 0 cparasitic c=2f",
             "Xcwr0 qr0 0 cparasitic c=6f",
             "Xcwr1 qr1 0 cparasitic c=6f",
             "Xcwrb qr1b 0 cparasitic c=2f",
             "Xcwe eoc 0 cparasitic c=10f",
             "Xcws2 qs2 0 cparasitic c=10f",
             *[f"Xcwr{k} qr{k} 0 cparasitic c=6f" for k in range(2, 10)],
             "",
             ".save v(run) v(rout) v(qs0) v(eoc)",
             f".options {ringsim.METHOD} klu",
             ".control",
             "set num_threads=1",
             f"stop when time > {t_go + EDGE + ARMED:.4e}",
             f"tran {tmax:.4e} {tstop:.4e} 0 {tmax:.4e} uic",
             "delete all",
             f"stop when v(eoc) > {supply / 2:g}",
             "resume",
             "let t_eoc = time[length(time) - 1]",
             f"if t_eoc < {tstop - 2 * tmax:.4e}",
             "  delete all",
             f"  let t_end = t_eoc + {EXTRA_SENSING * period1:.4e}",
             "  stop when time > $&t_end",
             "  resume",
             "end",
             f"wrdata {data} v(run) v(rout) v(qs0) v(eoc)",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def transistor_conversion(folder, supply, f1, f2):
    vhost = float(ringsim.env("SIGNOFF_VHOST"))
    data = "agree_conversion.dat"
    started = time.time()
    ringsim._simulate(folder, "agree_conversion", deck(supply, vhost, f1, f2, data), minutes=ringsim.HUNG)
    print(f"# transistor conversion: ngspice {time.time() - started:.1f} s", flush=True)
    t, (run, rout, qs0, eoc) = read_wrdata(folder / data)
    return conversion(t, run, rout, qs0, eoc, supply / 2)


# --- bench -----------------------------------------------------------------------------------
def main():
    started = time.time()
    folder = Path(ringsim.env("SIGNOFF_DIR"))
    temp = float(ringsim.env("SIGNOFF_TEMP"))
    supply = ringsim.vdd()
    temps = sorted(set(TEMPS) | {temp})

    # rings alone
    f1 = ringsim.run("sensing", temps, supply, tag="agree")
    f2 = ringsim.run("reference", temps, supply, tag="agree")
    here = temps.index(temp)

    # transistors
    try:
        result = transistor_conversion(folder, supply, f1[here], f2[here])
    except Unfinished as error:
        # no count to compare: the run prints no count_err_pct and ends non-zero
        print(f"agree_runtime_s = {time.time() - started:.1f}")
        print(f"cpu_s = {process_seconds():.1f}")
        sys.exit(f"agree: the transistor conversion did not end: {error}")
    delta_f1 = result.delta_s * f1[here]
    print(f"# transistors: count {result.count}, {result.reference_edges} reference edges to EOC, "
          f"delta {1e9 * result.delta_s:.3f} ns (delta f1 {delta_f1:.3f}), EOC at {1e6 * result.t_eoc:.4f} us")

    # model
    table = folder / "agree_table.txt"
    rows = make_table.rows_from_sweep(temps, f1, f2, supply, delta_f1)
    make_table.write_table(table, rows, f"benches/agree.py, corner {ringsim.env('SIGNOFF_CORNER')}, "
                           f"rings alone in ms_osc at {supply:g} V, delta f1 {delta_f1:.4f} from the "
                           "transistor conversion")
    count = model_count(folder, table, temp, supply, mode=0)
    codes = [model_count(folder, table, t, supply, mode=1) for t in temps]
    for t, d in zip(temps, codes):
        print(f"# model 1024-cycle count at {t:g} C: {d}")

    print(f"# 64 f1/f2 = {64 * f1[here] / f2[here]:.3f} (rings alone), model {count}, transistors {result.count}")
    print(f"model_count = {count}")
    print(f"transistor_count = {result.count}")
    print(f"reference_edges = {result.reference_edges}")
    print(f"delta_f1 = {delta_f1:.4f}")
    print(f"count_err_pct = {count_error_pct(count, result.count):.4f}")
    print(f"step_c = {coarsest_step(temps, codes):.5f}")
    print(f"spread_max_pct = {100 * max(ringsim.spreads):.4f}")
    print(f"agree_runtime_s = {time.time() - started:.1f}")
    print(f"cpu_s = {process_seconds():.1f}")


if __name__ == "__main__":
    main()
