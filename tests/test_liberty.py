# ------------------------------------------------------------------------------
# test_liberty.py: Liberty files written from characterisation results
# ------------------------------------------------------------------------------
import copy
import re
from pathlib import Path

import pytest

from sprat import characterise, corners, libread, liberty, records
from sprat.layout import CellLayout

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
GRID = characterise.Grid(tuple(value * 1e-9 for value in (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)),
                         tuple(value * 1e-12 for value in (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)))


def cell_groups(text):
    return dict(re.findall(r"^  cell \((\w+)\) \{\n(.*?)^  \}$", text, re.M | re.S))


def committed(corner):
    return (ROOT / corner.lib).read_text()


# ------------------------------------------------------------------------------
# Results of known figures
# ------------------------------------------------------------------------------

def figures(delay, vdd, load, charged):
    energy = 5e-15 + (load * vdd * vdd if charged else 0.0)
    return {"delay": delay, "slew": 2 * delay, "supply_energy": energy, "input_charge": 0.0,
            "window": 1e-9, "leak_start": 0.0, "leak_end": 0.0, "settle": 1e-10}


def synthetic(record, corner, own=None):
    """Results with delay = 10 ps + 1 ns/pF x load + slew / 2 under every side state.

    own maps an input pin to the grid of its arcs, by default GRID.
    """
    def table(grid, rise):
        return {(i, j): figures(10e-12 + 1e3 * grid.loads[j] + grid.slews[i] / 2, corner.vdd, grid.loads[j], rise)
                for i, j in grid.every}

    arcs = []
    for arc in characterise.arcs(record):
        conditional = arc.states[0]
        grid = (own or {}).get(arc.pin, GRID)
        arcs.append({"pin": arc.pin, "output": arc.output, "sense": arc.sense, "probe": {},
                     "slews": list(grid.slews), "loads": list(grid.loads),
                     "default": {"rise": table(grid, True), "fall": table(grid, False)},
                     "when": [{"state": conditional.label(), "when": conditional.when(),
                               "sdf_cond": conditional.sdf_cond(),
                               "sense": "positive_unate" if conditional.positive else "negative_unate",
                               "rise": table(grid, True), "fall": table(grid, False)}]})
    states = 2 ** (len(record.inputs) - 1)
    return {"cell": record.name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
            "slews": list(GRID.slews), "loads": list(GRID.loads), "arcs": arcs,
            "pins": {pin: [{"rise": 2e-15, "fall": 3e-15}] * states for pin in record.inputs},
            "leakage": [{"vector": vector, "power": 40e-12} for vector in characterise.input_vectors(record)],
            "runs": []}


@pytest.fixture
def xnor():
    record = records.load("sprat_xnor2_hyb_1", CELLS)
    corner = corners.get("tt")
    return record, corner, {record.name: synthetic(record, corner)}


def test_synthetic_tables_read_back(xnor, tmp_path):
    record, corner, results = xnor
    path = tmp_path / "test.lib"
    path.write_text(liberty.render(corner, [record], results))
    library = libread.read(path)
    cell = library.cell(record.name)
    timing = cell.timing("Y", "A")
    # 10 ps + 1 ns/pF x 64.8 fF + 329.4 ps / 2
    assert timing.delay("rise", 0.3294, 0.0648) == pytest.approx(0.010 + 0.0648 + 0.1647, abs=1e-6)
    assert timing.transition("fall", 0.3294, 0.0648) == pytest.approx(2 * (0.010 + 0.0648 + 0.1647), abs=1e-6)
    assert cell.pin("A").capacitance == pytest.approx(0.0025)


def test_internal_energy_in_picojoules(xnor):
    record, corner, results = xnor
    text = liberty.render(corner, [record], results)
    assert "power_lut_template (sprat_power_7x7)" in text
    powers = re.findall(r"(rise|fall)_power \(sprat_power_7x7\) \{.*?values \( \\\n\s*\"([^\"]*)\"", text, re.S)
    assert powers
    # 5 fJ of internal energy at every point of both edges, the load's CV2 taken off the rising one
    for _, row in powers:
        assert [float(value) for value in row.split(",")] == pytest.approx([0.005] * 7, abs=1e-9)


def test_conditional_group_on_the_full_grid(xnor):
    record, corner, results = xnor
    group = cell_groups(liberty.render(corner, [record], results))[record.name]
    assert 'when : "B";' in group or 'when : "!B";' in group
    # two arcs, each with a default and a conditional group of four tables
    assert group.count("(sprat_delay_7x7)") == 2 * 2 * 4
    library = libread.parse(liberty.render(corner, [record], results), "test.lib")
    (conditional,) = [timing for timing in library.cell(record.name).timings("Y", "A") if timing.when]
    assert len(conditional.table("cell_rise").index_1) == 7
    assert len(conditional.table("fall_transition").index_2) == 7


OWN = characterise.Grid(tuple(sorted(GRID.slews + (1.885e-9,))), tuple(sorted(GRID.loads + (2.25e-15, 0.2e-12))))


def test_arc_on_its_own_grid_carries_its_index(xnor):
    record, corner, _ = xnor
    results = {record.name: synthetic(record, corner, {"A": OWN})}
    text = liberty.render(corner, [record], results)
    for template in ("lu_table_template (sprat_delay_7x7)", "lu_table_template (sprat_delay_8x9)",
                     "power_lut_template (sprat_power_7x7)", "power_lut_template (sprat_power_8x9)"):
        assert text.count(template) == 1
    timings = libread.parse(text, "test.lib").cell(record.name).timings("Y", "A")
    assert len(timings) == 2
    for timing in timings:
        table = timing.table("cell_fall")
        assert table.index_1 == pytest.approx(tuple(value * 1e9 for value in OWN.slews))
        assert table.index_2 == pytest.approx(tuple(value * 1e12 for value in OWN.loads))
        # at an added point the table holds the point's own figure
        assert timing.delay("fall", 1.885, 0.00225) == pytest.approx(0.010 + 0.00225 + 0.9425, abs=1e-6)
    (other,) = [timing for timing in libread.parse(text, "test.lib").cell(record.name).timings("Y", "B")
                if not timing.when]
    assert len(other.table("cell_rise").index_1) == 7


@pytest.mark.parametrize("slews, loads, message", [
    (GRID.slews[1:], GRID.loads, "slew index of A to Y runs from"),
    (GRID.slews, GRID.loads + (0.4e-12,), "load index of A to Y runs from"),
])
def test_arc_grid_past_the_library_ends_fails(xnor, slews, loads, message):
    record, corner, _ = xnor
    results = {record.name: synthetic(record, corner, {"A": characterise.Grid(slews, loads)})}
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.render(corner, [record], results)


def test_arc_without_its_index_fails(xnor):
    record, corner, results = xnor
    del results[record.name]["arcs"][0]["slews"]
    with pytest.raises(liberty.LibertyError, match="have no index; characterise again"):
        liberty.render(corner, [record], results)


def test_cells_on_different_grids_fail(xnor):
    record, corner, results = xnor
    other = records.load("sprat_mux2_tg_1", CELLS)
    results[other.name] = dict(synthetic(other, corner), loads=list(GRID.loads[:-1]) + [0.4e-12])
    with pytest.raises(liberty.LibertyError, match="2 different index grids"):
        liberty.render(corner, [record, other], results)


def test_missing_cell_fails(xnor):
    record, corner, _ = xnor
    with pytest.raises(liberty.LibertyError, match="no characterisation of sprat_xnor2_hyb_1 at tt"):
        liberty.render(corner, [record], {})


def test_results_of_another_corner_fail(xnor):
    record, corner, results = xnor
    with pytest.raises(liberty.LibertyError, match="are for tt at 1.2 V, not ss"):
        liberty.render(corners.get("ss"), [record], results)


def test_missing_arc_fails(xnor):
    record, corner, results = xnor
    broken = copy.deepcopy(results)
    broken[record.name]["arcs"] = [arc for arc in broken[record.name]["arcs"] if arc["pin"] != "B"]
    with pytest.raises(liberty.LibertyError, match="arcs from A to Y, the function has A, B"):
        liberty.render(corner, [record], broken)


def test_short_leakage_fails(xnor):
    record, corner, results = xnor
    broken = copy.deepcopy(results)
    broken[record.name]["leakage"].pop()
    with pytest.raises(liberty.LibertyError, match="leakage of 3 input states, the cell has 4"):
        liberty.render(corner, [record], broken)


def test_missing_pin_capacitance_fails(xnor):
    record, corner, results = xnor
    broken = copy.deepcopy(results)
    del broken[record.name]["pins"]["B"]
    with pytest.raises(liberty.LibertyError, match="no pin capacitance of B"):
        liberty.render(corner, [record], broken)


def test_without_results_nothing_is_written(tmp_path, capsys):
    assert liberty.main(["--results", str(tmp_path / "none"), "--out", str(tmp_path / "out")]) == 1
    assert "no characterisation of" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_no_records_fails(tmp_path, capsys):
    assert liberty.main(["--cells", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "no cell records" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Header from the kit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, kit_name", [("tt", "sg13g2_stdcell_typ_1p20V_25C.lib"),
                                            ("ss", "sg13g2_stdcell_slow_1p08V_125C.lib")])
def test_header_from_the_kit(name, kit_name):
    corner = corners.get(name)
    header, source = liberty.kit_header(corner)
    assert source == kit_name
    assert "slew_lower_threshold_pct_rise : 20;" in header
    assert "lu_table_template (TIMING_DELAY_7x7ds1)" in header
    assert f"operating_conditions ({corner.library})" in header
    assert "sg13g2_stdcell" not in header
    assert "date :" not in header


def test_kit_without_that_corner_fails():
    with pytest.raises(liberty.LibertyError, match="kit file missing"):
        liberty.kit_header(corners.Corner("tt", "tt", 1.08, 25, "lib/x.lib"))


def test_templates_on_the_grid():
    slews, loads = (0.0186e-9, 0.3294e-9, 2.5074e-9), (1e-15, 5e-15, 300e-15)
    lines = liberty.templates("", [(slews, loads)])
    assert lines[0] == "  lu_table_template (sprat_delay_3x3) {"
    assert lines[6] == "  power_lut_template (sprat_power_3x3) {"
    assert lines[4] == lines[10] == '    index_2 ("0.001, 0.005, 0.3");'
    assert lines[3] == '    index_1 ("0.0186, 0.3294, 2.5074");'


def test_template_named_as_one_of_the_kit_fails():
    with pytest.raises(liberty.LibertyError, match="already has a template sprat_delay_3x3"):
        liberty.templates("  lu_table_template (sprat_delay_3x3) {\n  }\n", [((1, 2, 3), (1, 2, 3))])


def test_one_template_of_each_size_with_the_first_grid_index():
    first, second = ((1e-9, 2e-9), (1e-15, 2e-15)), ((1e-9, 3e-9), (1e-15, 2e-15))
    lines = liberty.templates("", [first, second, ((1e-9, 2e-9, 3e-9), (1e-15, 2e-15))])
    assert [line for line in lines if "template" in line] == [
        "  lu_table_template (sprat_delay_2x2) {", "  power_lut_template (sprat_power_2x2) {",
        "  lu_table_template (sprat_delay_3x2) {", "  power_lut_template (sprat_power_3x2) {"]
    assert lines[3] == '    index_1 ("1, 2");'


# ------------------------------------------------------------------------------
# Committed files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["tt", "ss"])
def test_committed_liberty_covers_every_cell_and_arc(name):
    corner = corners.get(name)
    cells = records.load_all(CELLS)
    library = libread.read(ROOT / corner.lib)
    assert library.name == corner.library
    for record in cells:
        cell = library.cell(record.name)
        for arc in characterise.arcs(record):
            timing = cell.timing(arc.output, arc.pin)
            assert timing.sense == arc.sense


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_dont_use_exactly_on_pass_through_cells(name):
    cells = records.load_all(CELLS)
    groups = cell_groups(committed(corners.get(name)))
    marked = {cell for cell, body in groups.items() if "dont_use : true;" in body}
    assert marked == {record.name for record in cells if record.pass_outputs}
    assert marked == {"sprat_mux2_tg_1", "sprat_xnor2_hyb_1", "sprat_fa_hyb_1"}


def test_liberty_area_is_sites_by_height():
    cells = records.load_all(CELLS)
    groups = cell_groups(committed(corners.get("ss")))
    assert sorted(groups) == [record.name for record in cells]
    for record in cells:
        area = float(re.search(r"area : ([\d.]+);", groups[record.name]).group(1))
        assert area == pytest.approx(record.sites * 0.48 * 7.56, abs=1e-4)
    assert CellLayout.size(1) == (0.48, 7.56)
