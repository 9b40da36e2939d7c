# ------------------------------------------------------------------------------
# test_checks.py: pin grid and inner-net label checks
# ------------------------------------------------------------------------------
from pathlib import Path

import klayout.db as db
import pytest

from sprat import checks
from sprat.build import CELLS

ROOT = Path(__file__).resolve().parents[1]

LEF = """MACRO cell_a
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT {rect} ;
    END
  END A
  PIN VDD
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4.0 ;
    END
  END VDD
END cell_a
"""


def lef_with(rect):
    return LEF.format(rect=rect)


# ------------------------------------------------------------------------------
# Metal2 grid (design review DR-7)
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_every_signal_pin_covers_the_metal2_grid(cell):
    assert checks.off_grid_pins(ROOT / "lef" / f"{cell}.lef") == []


def test_landing_that_just_fits_passes():
    assert checks.covers_grid([(0.48 - 0.145, 1.0, 0.48 + 0.145, 1.21)])
    assert checks.covers_grid([(0.96 - 0.105, 1.0, 0.96 + 0.105, 1.29)])


def test_landing_one_step_short_fails():
    assert not checks.covers_grid([(0.48 - 0.145 + 0.005, 1.0, 0.48 + 0.145, 1.21)])
    assert not checks.covers_grid([(0.48 - 0.145, 1.0, 0.48 + 0.145, 1.205)])
    assert not checks.covers_grid([(0.96 - 0.105, 1.0, 0.96 + 0.1, 1.29)])


def test_landing_off_the_grid_fails():
    assert not checks.covers_grid([(0.60, 1.0, 0.89, 1.21)])


def test_landing_across_two_rects_passes():
    assert checks.covers_grid([(0.2, 1.0, 0.48, 1.3), (0.48, 1.0, 0.7, 1.3)])


def test_supply_pins_are_not_judged():
    pins = checks.signal_pins(lef_with("0.335 1.0 0.625 1.21"))
    assert list(pins) == [("cell_a", "A")]


def test_garbled_rect_fails():
    with pytest.raises(checks.CheckError, match="garbled RECT"):
        checks.signal_pins(lef_with("0.335 1.0 0.625"))


def test_pin_without_metal1_fails():
    with pytest.raises(checks.CheckError, match="no Metal1 RECT"):
        checks.signal_pins(lef_with("0.335 1.0 0.625 1.21").replace("LAYER Metal1 ;\n        RECT 0.335", "LAYER Metal2 ;\n        RECT 0.335"))


def test_lef_without_macro_fails():
    with pytest.raises(checks.CheckError, match="no MACRO"):
        checks.signal_pins("VERSION 5.7 ;\n")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(checks.CheckError, match="cannot read"):
        checks.off_grid_pins(tmp_path / "none.lef")


# ------------------------------------------------------------------------------
# Inner gate nets carry labels (design review DR-2)
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_every_inner_gate_net_is_labelled(cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    cdl = ROOT / "cells" / cell / f"{cell}.cdl"
    assert gds.is_file(), "run make first"
    assert checks.gate_nets(cdl.read_text(), cell)
    assert checks.unlabelled_gate_nets(cdl, gds, cell) == []


CDL = """.SUBCKT cell_b A Y VDD VSS
MN0 A_N A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MN1 Y A_N VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ENDS
"""


def gds_with_label(tmp_path, label_at):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cell_b")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 260, 1000))
    if label_at is not None:
        cell.shapes(layout.layer(8, 25)).insert(db.Text("A_N", db.Trans(*label_at)))
    path = tmp_path / "cell_b.gds"
    layout.write(str(path))
    cdl = tmp_path / "cell_b.cdl"
    cdl.write_text(CDL)
    return cdl, path


def test_label_on_metal_passes(tmp_path):
    assert checks.unlabelled_gate_nets(*gds_with_label(tmp_path, (130, 500)), "cell_b") == []


def test_missing_label_fails(tmp_path):
    assert checks.unlabelled_gate_nets(*gds_with_label(tmp_path, None), "cell_b") == ["A_N"]


def test_label_off_metal_fails(tmp_path):
    assert checks.unlabelled_gate_nets(*gds_with_label(tmp_path, (400, 500)), "cell_b") == ["A_N"]


def test_unparsed_cdl_line_fails():
    with pytest.raises(checks.CheckError, match="unparsed line"):
        checks.gate_nets(CDL.replace("MN1 Y A_N", "R1 Y A_N"), "cell_b")


def test_missing_subcircuit_fails():
    with pytest.raises(checks.CheckError, match="no .SUBCKT"):
        checks.gate_nets(CDL, "cell_c")


def test_missing_gds_fails(tmp_path):
    cdl, _ = gds_with_label(tmp_path, (130, 500))
    with pytest.raises(checks.CheckError, match="cannot read"):
        checks.unlabelled_gate_nets(cdl, tmp_path / "none.gds", "cell_b")
