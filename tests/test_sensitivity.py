# ------------------------------------------------------------------------------------------
# test_sensitivity.py  netlist shifting and DC figures of the sensitivity bench
# ------------------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import sensitivity  # noqa: E402

NETLIST = """* two cells and a buffer
.subckt ms_stage_s A Y VDD VSS
XMN1 Y A n1 VSS sg13_lv_nmos w=5.0u l=0.13u ; sizing note
XMN2 n1 A VSS VSS sg13_lv_nmos
+ w=5.0u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=1.5u l=0.13u
.ends ms_stage_s
.subckt ms_osc A Y VDD VSS
XS1 A n VDD VSS ms_stage_s
XMB1 Y n VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends ms_osc
"""

KIT = """.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 rfmode=0
.include sg13g2_moslv_parm.lib
.if (rfmode == 0)
    Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
      + w=w
      + delvto=0
      + factuo=1
.else
    Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp_rf
      + w=w
      + delvto=0
      + factuo=1
.endif
.ends
"""


# --- netlist copies ---------------------------------------------------------------------------
def test_only_the_listed_cell_is_shifted():
    text, counts = sensitivity.shift_cells(NETLIST, ("ms_stage_s",), "nmos")
    assert counts == {"ms_stage_s": 2}
    assert text.count("sg13_lv_nmos_shift") == 2
    assert "XMB1 Y n VSS VSS sg13_lv_nmos w=0.15u" in text
    assert "sg13_lv_pmos_shift" not in text
    assert "XMN2 n1 A VSS VSS sg13_lv_nmos_shift w=5.0u l=0.13u" in text


def test_a_netlist_without_the_cell_fails():
    extracted = NETLIST.replace("ms_stage_s", "ms_other")
    with pytest.raises(sensitivity.BenchError, match="schematic"):
        sensitivity.shift_cells(extracted, ("ms_stage_s",), "nmos")


def test_a_cell_defined_twice_fails():
    with pytest.raises(sensitivity.BenchError, match="twice"):
        sensitivity.shift_cells(NETLIST + NETLIST, ("ms_stage_s",), "nmos")


# --- shifted device ---------------------------------------------------------------------------
def test_the_device_takes_delvto_and_factuo_as_parameters():
    body = sensitivity.shifted_device(KIT, "nmos", 0.01, 1.02, Path("/kit"))
    assert body.startswith(".subckt sg13_lv_nmos_shift d g s b")
    assert "rfmode=0 delvto=0.01 factuo=1.02" in body
    assert body.count("+ delvto=delvto") == 2 and body.count("+ factuo=factuo") == 2
    assert "delvto=0\n" not in body and "factuo=1\n" not in body
    assert ".include /kit/sg13g2_moslv_parm.lib" in body


def test_a_kit_without_delvto_fails():
    with pytest.raises(sensitivity.BenchError, match="delvto"):
        sensitivity.shifted_device(KIT.replace("delvto=0", "dta=0"), "nmos", 0.01, 1.0, Path("/kit"))


def test_the_ring_sizes_come_from_the_stages():
    reference = (ROOT / "spice" / "ms_stage_r.spice").read_text()
    assert sensitivity.device_sizes(reference, "ms_stage_r") == {"nmos": (2.5, 0.5),
                                                                  "pmos": (1.25, 0.13)}


# --- DC figures -------------------------------------------------------------------------------
def test_threshold_and_linear_current_of_a_known_sweep(tmp_path):
    vg = np.linspace(0, 0.8, 81)
    sat = 1e-7 * np.exp((vg - 0.4) / 0.05)     # 1e-7 A at 0.4 V
    lin = 1e-6 * (1 + vg)
    data = tmp_path / "sweep.dat"
    data.write_text("".join(f"{v:.6e} {-s:.6e} {v:.6e} {-i:.6e}\n" for v, s, i in zip(vg, sat, lin)))
    devices = {"sensing_nmos": ("nmos", 1.0, 1.0)}
    threshold, ln_linear = sensitivity.dc_figures(data, devices, 0.8)["sensing_nmos"]
    assert threshold == pytest.approx(400.0, abs=1e-3)
    assert ln_linear == pytest.approx(np.log(1.8e-6))


def test_a_device_that_never_reaches_the_criterion_fails(tmp_path):
    vg = np.linspace(0, 0.8, 81)
    data = tmp_path / "sweep.dat"
    data.write_text("".join(f"{v:.6e} {1e-12:.6e} {v:.6e} {1e-9:.6e}\n" for v in vg))
    with pytest.raises(sensitivity.BenchError, match="does not cross"):
        sensitivity.dc_figures(data, {"sensing_nmos": ("nmos", 1.0, 1.0)}, 0.8)
