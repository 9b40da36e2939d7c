# ------------------------------------------------------------------------------
# test_checks.py: pin grid and inner-net label checks
# ------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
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
# Labels on the schematic nets of their names (design review DR-2)
# ------------------------------------------------------------------------------

XNOR = "sprat_xnor2_hyb_1"
FAULTS = Path(__file__).resolve().parent / "faults"


def built(cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    assert gds.is_file(), "run make first"
    return ROOT / "cells" / cell / f"{cell}.cdl", gds


def xnor_with(folder, edit):
    """The built XNOR layout, changed by edit(layout, top) and written into folder."""
    cdl, gds = built(XNOR)
    layout = db.Layout()
    layout.read(str(gds))
    edit(layout, layout.cell(XNOR))
    path = folder / f"{XNOR}.gds"
    layout.write(str(path))
    return cdl, path


def move_label(name, onto=None, to=None):
    """Edit that moves label name onto another label, to (x, y) in um, or away when neither is given."""
    def edit(layout, top):
        texts = top.shapes(layout.layer(8, 25))
        shape = next(shape for shape in texts.each() if shape.text.string == name)
        if onto is not None:
            shape.text = db.Text(name, next(other.text.trans for other in texts.each() if other.text.string == onto))
        elif to is not None:
            shape.text = db.Text(name, db.Trans(round(to[0] * 1000), round(to[1] * 1000)))
        else:
            texts.erase(shape)
    return edit


def cdl_with(tmp_path, old, new):
    cdl, gds = built(XNOR)
    text = cdl.read_text()
    assert old in text
    path = tmp_path / cdl.name
    path.write_text(text.replace(old, new))
    return path, gds


@pytest.mark.parametrize("cell", CELLS)
def test_every_label_sits_on_its_schematic_net(cell):
    cdl, gds = built(cell)
    assert checks.gate_nets(cdl.read_text(), cell)
    assert checks.label_faults(cdl, gds, cell) == []


def test_label_renamed_in_the_recipe_fails(tmp_path):
    copy = tmp_path / "project"
    for folder in ("sprat", "cells", "tech"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    run = subprocess.run(["git", "apply", str(FAULTS / "xnor2_label_b_n_as_a_n.patch")],
                         cwd=copy, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    run = subprocess.run([sys.executable, "-m", "sprat.build", XNOR, "--build", str(tmp_path / "build")],
                         cwd=copy, capture_output=True, text=True, env={**os.environ, "PDK": "ihp-sg13g2"})
    assert run.returncode == 0, run.stderr
    faults = checks.label_faults(copy / "cells" / XNOR / f"{XNOR}.cdl",
                                 tmp_path / "build" / "gds" / f"{XNOR}.gds", XNOR)
    assert len(faults) == 2
    assert re.fullmatch(rf"{XNOR}: label A_N at \(.+\) is on net B_N", faults[0])
    assert faults[1] == f"{XNOR}: gate net B_N has no label"


def test_label_on_a_port_net_fails(tmp_path):
    faults = checks.label_faults(*xnor_with(tmp_path, move_label("B_N", onto="Y")), XNOR)
    assert len(faults) == 2
    assert re.fullmatch(rf"{XNOR}: label B_N at \(.+\) is on net Y", faults[0])
    assert faults[1] == f"{XNOR}: gate net B_N has no label"


def test_missing_label_fails(tmp_path):
    faults = checks.label_faults(*xnor_with(tmp_path, move_label("B_N")), XNOR)
    assert faults == [f"{XNOR}: gate net B_N has no label"]


def test_label_off_metal_fails(tmp_path):
    faults = checks.label_faults(*xnor_with(tmp_path, move_label("B_N", to=(-1.0, 5.0))), XNOR)
    assert faults == [f"{XNOR}: label B_N at (-1, 5) is on no Metal1",
                      f"{XNOR}: gate net B_N has no label"]


def test_label_on_floating_metal_fails(tmp_path):
    def island(layout, top):
        top.shapes(layout.layer(8, 0)).insert(db.Box(-1300, 5000, -1000, 5300))
        move_label("B_N", to=(-1.15, 5.15))(layout, top)
    faults = checks.label_faults(*xnor_with(tmp_path, island), XNOR)
    assert faults == [f"{XNOR}: label B_N at (-1.15, 5.15) is on a layout net without a schematic partner",
                      f"{XNOR}: gate net B_N has no label"]


def test_poly_across_the_taps_makes_no_device(tmp_path):
    def cross(layout, top):
        activ = db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
        for y in (0, 3780, 7560):
            poly = db.Box(1000, y - 300, 1130, y + 300)
            assert not (activ & db.Region(poly)).is_empty()
            top.shapes(layout.layer(5, 0)).insert(poly)
    assert checks.label_faults(*xnor_with(tmp_path, cross), XNOR) == []


def test_layout_unlike_its_schematic_fails(tmp_path):
    def drop_gate(layout, top):
        inverter = next(inst for inst in top.each_inst() if inst.cell.name.startswith("sprat_nmos_w0p55"))
        area = db.Region(inverter.bbox())
        top.flatten(True)
        channel = db.Region(top.shapes(layout.layer(1, 0))) & area
        poly = top.shapes(layout.layer(5, 0))
        for shape in list(poly.each()):
            if not channel.interacting(db.Region(shape.polygon)).is_empty():
                poly.erase(shape)
    faults = checks.label_faults(*xnor_with(tmp_path, drop_gate), XNOR)
    assert faults
    assert all(fault.startswith(f"{XNOR}: layout does not match the schematic: ") for fault in faults)
    assert any(re.search(r"schematic device MN[01] .* is not in the layout", fault) for fault in faults)


@pytest.mark.parametrize("key, old, new, matches", [
    ("w", "0.55", "0.555", True),
    ("w", "0.55", "0.5562", False),
    ("w", "0.55", "0.545", True),
    ("w", "0.55", "0.5438", False),
    ("l", "0.13", "0.1312", True),
    ("l", "0.13", "0.1315", False),
    ("l", "0.13", "0.1288", True),
    ("l", "0.13", "0.1285", False),
])
def test_sizes_within_one_percent_match(tmp_path, key, old, new, matches):
    line = "MN0 A_N A VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1"
    sized = line.replace(f"{key}={old}u", f"{key}={new}u")
    faults = checks.label_faults(*cdl_with(tmp_path, line, sized), XNOR)
    if matches:
        assert faults == []
    else:
        sizes = {"w": "0.55", "l": "0.13", key: new}
        assert faults[0].endswith(f"is sized unlike schematic MN0 (sg13_lv_nmos W={sizes['w']} L={sizes['l']})")


def test_parallel_devices_are_joined(tmp_path):
    line = "MN2 Y B A VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1"
    halves = "\n".join(line.replace("MN2", name).replace("0.74u", "0.37u") for name in ("MN2", "MN4"))
    assert checks.label_faults(*cdl_with(tmp_path, line, halves), XNOR) == []


@pytest.mark.parametrize("old, new, message", [
    ("MN1 B_N B VSS VSS", "MN1 B_N B VSS", "unparsed line"),
    ("MN1 B_N B VSS VSS sg13_lv_nmos m=1 w=0.55u", "RN1 B_N B", "unparsed line"),
    ("w=0.55u l=0.13u ng=1\nMP1", "w=0.55u l=0.13 ng=1\nMP1", "unparsed line"),
    ("w=0.55u l=0.13u ng=1\nMP1", "w=0.55u l=0.13u nf=1\nMP1", "unparsed line"),
    ("w=0.55u l=0.13u ng=1\nMP1", "w=0.55u l=0.13u ng=2\nMP1", "ng=2 in .* is not supported"),
    ("MN1 B_N B VSS VSS sg13_lv_nmos m=1", "MN1 B_N B VSS VSS sg13_lv_nmos m=2", "m=2 in .* is not supported"),
    ("MN1 B_N B VSS VSS", "+ B_N B VSS VSS", "unparsed line"),
])
def test_garbled_cdl_line_fails(tmp_path, old, new, message):
    with pytest.raises(checks.CheckError, match=message):
        checks.label_faults(*cdl_with(tmp_path, old, new), XNOR)


def test_missing_gds_fails(tmp_path):
    cdl, _ = built(XNOR)
    with pytest.raises(checks.CheckError, match="cannot read"):
        checks.label_faults(cdl, tmp_path / "none.gds", XNOR)


def test_missing_cdl_fails(tmp_path):
    _, gds = built(XNOR)
    with pytest.raises(checks.CheckError, match="cannot read"):
        checks.label_faults(tmp_path / "none.cdl", gds, XNOR)


CDL = """.SUBCKT cell_b A Y VDD VSS
MN0 A_N A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MN1 Y A_N VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ENDS
"""


def test_gate_nets_are_the_inner_ones():
    assert checks.gate_nets(CDL, "cell_b") == ["A_N"]


def test_unparsed_cdl_line_fails():
    with pytest.raises(checks.CheckError, match="unparsed line"):
        checks.gate_nets(CDL.replace("MN1 Y A_N", "R1 Y A_N"), "cell_b")


def test_missing_subcircuit_fails():
    with pytest.raises(checks.CheckError, match="no .SUBCKT"):
        checks.gate_nets(CDL, "cell_c")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_line_passes_the_built_cells(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert checks.main(["labels", *CELLS]) == 0
    assert capsys.readouterr().out.splitlines() == [f"{cell}: labels on their nets" for cell in CELLS]


def test_command_line_prints_faults(tmp_path, monkeypatch, capsys):
    (tmp_path / "gds").mkdir()
    xnor_with(tmp_path / "gds", move_label("B_N"))
    monkeypatch.chdir(ROOT)
    assert checks.main(["labels", XNOR, "--build", str(tmp_path)]) == 1
    assert capsys.readouterr().out == f"{XNOR}: gate net B_N has no label\n"


def test_command_line_fails_on_a_missing_input(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert checks.main(["labels", "sprat_none_1", XNOR]) == 1
    captured = capsys.readouterr()
    assert "cannot read cells/sprat_none_1/sprat_none_1.cdl" in captured.err
    assert captured.out == f"{XNOR}: labels on their nets\n"
