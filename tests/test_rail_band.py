# ------------------------------------------------------------------------------
# test_rail_band.py: Metal2 out of the bands around the rails
# ------------------------------------------------------------------------------
import klayout.db as db
import pytest

from sprat import checks, template

CELL  = "sprat_band_1"
WIDTH = 4.8
STEP  = 0.005
BAND, RAILS = checks.band_table()
RAIL  = dict(RAILS)


def gds_with(folder, *boxes, landing=None):
    """folder/gds/CELL.gds, a cell WIDTH um wide with Metal2 boxes (x0, y0, x1, y1) in um.

    landing puts a Via1 cell with its Metal2 landing at (x, y)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    cell.shapes(layout.layer(189, 4)).insert(db.DBox(0, 0, WIDTH, 2 * RAIL["middle VDD"]))
    metal2 = layout.layer(10, 0)
    for box in boxes:
        cell.shapes(metal2).insert(db.DBox(*box))
    if landing:
        via = layout.create_cell("via1")
        via.shapes(layout.layer(19, 0)).insert(db.DBox(-0.095, -0.095, 0.095, 0.095))
        via.shapes(metal2).insert(db.DBox(-0.1, -0.145, 0.1, 0.145))
        cell.insert(db.DCellInstArray(via.cell_index(), db.DTrans(*landing)))
    path = folder / "gds" / f"{CELL}.gds"
    path.parent.mkdir(exist_ok=True)
    layout.write(str(path))
    return path


def below(y, gap):
    """A vertical Metal2 wire whose top edge lies gap um below the band of the rail at y."""
    return (1.0, y - BAND - gap - 0.5, 1.2, y - BAND - gap)


def above(y, gap):
    return (1.0, y + BAND + gap, 1.2, y + BAND + gap + 0.5)


SIDES = [("bottom VSS", above), ("middle VDD", below), ("middle VDD", above), ("top VSS", below)]


def faults(tmp_path, *boxes, **where):
    return checks.rail_band_faults(gds_with(tmp_path, *boxes, **where), CELL, BAND, RAILS)


# ------------------------------------------------------------------------------
# Band edges
# ------------------------------------------------------------------------------

def test_band_is_the_template_row():
    assert BAND == template.load()["metal2_rail_band"]
    assert [y for _, y in RAILS] == pytest.approx([0.0, 3.78, 7.56])


@pytest.mark.parametrize("rail, side", SIDES)
def test_wire_at_the_band_edge_passes(tmp_path, rail, side):
    assert faults(tmp_path, side(RAIL[rail], 0.0)) == []


@pytest.mark.parametrize("rail, side", SIDES)
def test_wire_one_step_inside_the_band_fails(tmp_path, rail, side):
    y = RAIL[rail]
    box = side(y, -STEP)
    assert faults(tmp_path, box) == [
        f"{CELL}: Metal2 (1, {box[1]:g}) to (1.2, {box[3]:g}) reaches into the band of the {rail} rail "
        f"(y = {y - BAND:g} to {y + BAND:g}) over x = 1 to 1.2"]


@pytest.mark.parametrize("rail", RAIL)
def test_wire_at_the_right_end_fails(tmp_path, rail):
    y = RAIL[rail]
    found = faults(tmp_path, (WIDTH - 0.2, y - 0.1, WIDTH, y + 0.1))
    assert len(found) == 1
    assert f"the {rail} rail" in found[0] and found[0].endswith(f"over x = {WIDTH - 0.2:g} to {WIDTH:g}")


def test_via1_landing_in_a_subcell_fails(tmp_path):
    found = faults(tmp_path, landing=(2.4, RAIL["middle VDD"] + BAND + 0.145 - STEP))
    assert len(found) == 1 and "the middle VDD rail" in found[0]


def test_landing_clear_of_the_band_passes(tmp_path):
    assert faults(tmp_path, landing=(2.4, RAIL["middle VDD"] + BAND + 0.145)) == []


def test_riser_fails_at_each_band_it_crosses(tmp_path):
    found = faults(tmp_path, (0.3, 1.0, 0.5, 7.0))
    assert len(found) == 1 and "the middle VDD rail" in found[0]
    found = faults(tmp_path, (0.3, -0.2, 0.5, 4.0))
    assert len(found) == 2 and "the bottom VSS rail" in found[0] and "the middle VDD rail" in found[1]


def test_cell_without_metal2_passes(tmp_path):
    assert faults(tmp_path) == []


# ------------------------------------------------------------------------------
# Inputs that cannot serve
# ------------------------------------------------------------------------------

def table_without(tmp_path, name):
    lines = [line for line in template.TABLE.read_text().splitlines() if not line.startswith(f"{name},")]
    path = tmp_path / "template.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_missing_template_row_fails(tmp_path):
    with pytest.raises(checks.CheckError, match="no row metal2_rail_band"):
        checks.band_table(table_without(tmp_path, "metal2_rail_band"))


def test_zero_band_fails(tmp_path):
    path = tmp_path / "template.csv"
    path.write_text(template.TABLE.read_text().replace(f"metal2_rail_band,{BAND:.3f}", "metal2_rail_band,0.000"))
    with pytest.raises(checks.CheckError, match="not a positive height"):
        checks.band_table(path)


def test_missing_template_fails(tmp_path):
    with pytest.raises(checks.CheckError, match="cannot read"):
        checks.band_table(tmp_path / "none.csv")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(checks.CheckError, match="cannot read"):
        checks.rail_band_faults(tmp_path / "none.gds", CELL, BAND, RAILS)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(checks.CheckError, match="cannot read"):
        checks.rail_band_faults(path, CELL, BAND, RAILS)


def test_gds_without_the_cell_fails(tmp_path):
    with pytest.raises(checks.CheckError, match=f"no cell {CELL}_2"):
        checks.rail_band_faults(gds_with(tmp_path), f"{CELL}_2", BAND, RAILS)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_line_passes_a_clear_cell(tmp_path, capsys):
    gds_with(tmp_path, above(0.0, 0.0))
    assert checks.main(["rail-band", CELL, "--build", str(tmp_path)]) == 0
    assert capsys.readouterr().out == f"{CELL}: no Metal2 within {BAND:g} um of a rail\n"


def test_command_line_prints_faults(tmp_path, capsys):
    gds_with(tmp_path, below(RAIL["top VSS"], -STEP))
    assert checks.main(["rail-band", CELL, "--build", str(tmp_path)]) == 1
    assert "the top VSS rail" in capsys.readouterr().out


def test_command_line_fails_on_a_missing_gds(tmp_path, capsys):
    gds_with(tmp_path)
    assert checks.main(["rail-band", "sprat_none_1", CELL, "--build", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "cannot read" in captured.err and "sprat_none_1.gds" in captured.err
    assert captured.out == f"{CELL}: no Metal2 within {BAND:g} um of a rail\n"


def test_command_line_fails_on_a_missing_row(tmp_path, capsys):
    gds_with(tmp_path)
    table = table_without(tmp_path, "metal2_rail_band")
    assert checks.main(["rail-band", CELL, "--build", str(tmp_path), "--template", str(table)]) == 1
    assert "no row metal2_rail_band" in capsys.readouterr().err
