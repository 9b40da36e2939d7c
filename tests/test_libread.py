# ------------------------------------------------------------------------------
# test_libread.py: Liberty reader, tables and the reference entry
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from sprat import kit, libread

CASES = Path(__file__).resolve().parent / "cases" / "liberty"
SMALL = CASES / "small.lib"


@pytest.fixture(scope="module")
def small():
    return libread.read(SMALL)


def garbled(tmp_path, old, new, count=1):
    text = SMALL.read_text()
    assert text.count(old) >= count, f"fixture text '{old}' not found"
    path = tmp_path / "small.lib"
    path.write_text(text.replace(old, new, count))
    return path


# ------------------------------------------------------------------------------
# Syntax
# ------------------------------------------------------------------------------

def test_library_attributes(small):
    assert small.name == "small"
    assert small.attributes["comment"] == "two cells, one table by hand"
    assert small.number("nom_voltage") == 1.2
    assert small.templates["delay_2x3"] == ((0.1, 0.3), (0.01, 0.02, 0.06),
                                            ("input_net_transition", "total_output_net_capacitance"))
    assert small.templates["power_3"] == ((0.1, 0.2, 0.4), (), ("input_transition_time",))
    assert sorted(small.cells) == ["small_buf", "small_nand2"]


def test_cell_attributes(small):
    nand, buffer = small.cell("small_nand2"), small.cell("small_buf")
    assert (nand.area, nand.dont_use, nand.leakage) == (5.4432, False, 25.0)
    assert (buffer.area, buffer.dont_use, buffer.leakage) == (3.6288, True, None)
    assert nand.leakage_states == (("!A&!B", 10.0), ("!A&B", 20.0), ("A&!B", 30.0), ("A&B", 40.0))


def test_pin_attributes(small):
    nand = small.cell("small_nand2")
    first = nand.pin("A")
    assert (first.direction, first.capacitance, first.rise_capacitance, first.fall_capacitance) == \
        ("input", 0.002, 0.0021, 0.0019)
    assert (nand.pin("B").capacitance, nand.pin("B").rise_capacitance) == (0.003, None)
    output = nand.pin("Y")
    assert (output.direction, output.function, output.max_capacitance) == ("output", "!(A & B)", 0.06)
    assert [(timing.related_pin, timing.when) for timing in output.timings] == \
        [("A", None), ("A", "B"), ("B", "A"), ("B", None)]
    assert {timing.sense for timing in output.timings} == {"negative_unate"}
    assert {timing.kind for timing in output.timings} == {"combinational"}
    assert output.timings[1].sdf_cond == "B == 1'b1"


def test_missing_number_attribute_reads_none(small):
    assert small.cell("small_buf").pin("X").capacitance is None


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_lookup_on_the_grid(small):
    table = small.cell("small_nand2").timing("Y", "A").table("cell_rise")
    assert (table.index_1, table.index_2) == ((0.1, 0.3), (0.01, 0.02, 0.06))
    assert [table.lookup(slew, load) for slew in (0.1, 0.3) for load in (0.01, 0.02, 0.06)] == [1, 2, 6, 3, 5, 13]


def test_bilinear_between_points(small):
    table = small.cell("small_nand2").timing("Y", "A").table("cell_rise")
    # halfway in both: the mean of the four corners
    assert table.lookup(0.2, 0.015) == pytest.approx((1 + 2 + 3 + 5) / 4)
    assert table.lookup(0.2, 0.04) == pytest.approx((2 + 6 + 5 + 13) / 4)
    assert table.lookup(0.15, 0.05) == pytest.approx(0.75 * (2 + 4 * 0.75) + 0.25 * (5 + 8 * 0.75))


def test_linear_just_past_each_limit(small):
    table = small.cell("small_nand2").timing("Y", "A").table("cell_rise")
    assert table.lookup(0.3, 0.059) == pytest.approx(5 + 8 * 0.975)
    assert table.lookup(0.3, 0.061) == pytest.approx(5 + 8 * 1.025)
    assert table.lookup(0.31, 0.01) == pytest.approx(1 + 2 * 1.05)
    assert table.lookup(0.09, 0.01) == pytest.approx(1 - 2 * 0.05)
    assert table.lookup(0.1, 0.009) == pytest.approx(1 - 0.1)


def test_own_indices_win_over_the_template(small):
    table = small.cell("small_nand2").timing("Y", "A").table("cell_fall")
    assert table.index_1 == (0.1, 0.5)
    assert table.lookup(0.3, 0.01) == pytest.approx(3.0)


def test_one_index_and_scalar_tables(small):
    power = small.cell("small_nand2").pin("Y").powers[0]
    assert power.related_pin == "A"
    assert power.tables["rise_power"].lookup(0.3) == pytest.approx(0.004)
    assert power.tables["rise_power"].lookup(0.45) == pytest.approx(0.007)
    assert small.cell("small_buf").timing("X", "A").delay("fall", 9.0, 9.0) == 0.3


def test_two_index_table_needs_two_values(small):
    with pytest.raises(libread.LibertyError, match="small.lib: cell small_nand2: pin Y: timing from A: "
                                                   "cell_rise has two indices, but one value"):
        small.cell("small_nand2").timing("Y", "A").table("cell_rise").lookup(0.2)


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_lookup_at_no_number_fails(small, value):
    with pytest.raises(libread.LibertyError, match="cell_rise looked up at"):
        small.cell("small_nand2").timing("Y", "A").delay("rise", value, 0.02)


# ------------------------------------------------------------------------------
# Arcs
# ------------------------------------------------------------------------------

def test_group_without_condition_in_both_orders(small):
    nand = small.cell("small_nand2")
    # A: the default group comes first, B: last
    assert nand.timing("Y", "A").delay("rise", 0.1, 0.01) == 1
    assert nand.timing("Y", "B").delay("rise", 0.1, 0.01) == 1.5
    assert nand.timing("Y", "A", when="B").delay("rise", 0.1, 0.01) == 0.25
    assert nand.timing("Y", "B", when="A").delay("rise", 0.1, 0.01) == 0.75


def test_missing_arc_fails(small):
    with pytest.raises(libread.LibertyError, match="small.lib: cell small_nand2: no timing group from A to Y when A"):
        small.cell("small_nand2").timing("Y", "A", when="A")


def test_two_groups_without_condition_fail(tmp_path):
    path = garbled(tmp_path, '        when : "B";\n', "")
    with pytest.raises(libread.LibertyError, match="cell small_nand2: 2 timing groups from A to Y without"):
        libread.read(path).cell("small_nand2").timing("Y", "A")


def test_table_over_load_and_transition_fails(tmp_path):
    path = garbled(tmp_path, "    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
                   "    variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;")
    with pytest.raises(libread.LibertyError, match="cell small_nand2: pin Y: timing from A: cell_rise runs over "
                                                   "total_output_net_capacitance, input_net_transition"):
        libread.read(path).cell("small_nand2").timing("Y", "A").delay("rise", 0.2, 0.02)


def test_template_with_too_few_variables_fails(tmp_path):
    path = garbled(tmp_path, "    variable_1 : input_transition_time;\n", "")
    with pytest.raises(libread.LibertyError, match=r"power_lut_template \(power_3\): fewer variables than indices"):
        libread.read(path)


def test_missing_table_fails(tmp_path):
    path = garbled(tmp_path, '        fall_transition (scalar) { values ("0.4"); }\n', "")
    with pytest.raises(libread.LibertyError, match="cell small_buf: pin X: timing from A: no fall_transition"):
        libread.read(path).cell("small_buf").timing("X", "A").transition("fall", 0.1, 0.01)


def test_missing_cell_fails(small):
    with pytest.raises(libread.LibertyError, match=r"small.lib: no cell small_inv"):
        small.cell("small_inv")


def test_missing_pin_fails(small):
    with pytest.raises(libread.LibertyError, match=r"small.lib: cell small_nand2: no pin C"):
        small.cell("small_nand2").pin("C")


# ------------------------------------------------------------------------------
# Garbled files
# ------------------------------------------------------------------------------

GARBLED = [
    ("area : 5.4432;", "area : 5.4432", r":25: cell small_nand2: expected ';' after area, found 'cell_leakage_power'"),
    ('function : "!(A & B)";', 'function : "!(A & B);', r"cell small_nand2: quoted string is not closed"),
    ("// NAND", "/* NAND", r":22: comment is never closed"),
    ("area : 3.6288;", "area : 3.6288; /", r":101: cell small_buf: unexpected character '/'"),
    ('"3, 5, 13");', '"3, 5");', r"cell small_nand2: pin Y: timing from A: cell_rise: values are 2 rows of 2, 3, "
                                r"but the indices make 2 rows of 3"),
    ('"3, 5, 13");', '"3, 5, 13", "4, 6, 14");', r"cell small_nand2: .*cell_rise: values are 3 rows of 3"),
    ('index_1 ("0.1, 0.5");', 'index_1 ("0.5, 0.1");', r"cell small_nand2: .*cell_fall: index_1 does not increase"),
    ('"1, 2, 6"', '"1, x, 6"', r"cell small_nand2: .*cell_rise: values holds 'x', which is not a number"),
    ("cell_rise (delay_2x3)", "cell_rise (delay_9x9)", r"cell small_nand2: .*cell_rise: unknown template"),
    ("timing_sense : positive_unate;", "timing_sense : positive;", r"cell small_buf: pin X: timing_sense 'positive'"),
    ("area : 5.4432;", "area : 5.4432; area : 1;", r"cell small_nand2: attribute area given twice"),
    ("area : 5.4432;", "area : big;", r"cell small_nand2: area is 'big', not a number"),
    ("dont_use : true;", "dont_use : maybe;", r"cell small_buf: dont_use is 'maybe'"),
    ('direction : "input";', 'direction : "in";', r"cell small_nand2: pin A: direction is 'in'"),
    ("leakage_power () { value : 10;", "leakage_power () { valu : 10;", r"cell small_nand2: leakage_power: no value"),
    ('related_pin : "B";\n        timing_sense : negative_unate;\n        cell_rise',
     'timing_sense : negative_unate;\n        cell_rise', r"cell small_nand2: pin Y: timing group without related_pin"),
    ("  cell (small_buf) {", "  cell (small_buf) {\n    area : 1;\n  }\n  cell (small_buf) {",
     r": cell small_buf given twice"),
    ("pin (B) {", "pin (A) {", r"cell small_nand2: pin A given twice"),
    ("pin (Y) {", "pin (Y) (", r":40: cell small_nand2: expected '{' or ';' after pin \(...\), found '\('"),
    ("cell (small_buf)", "cell (small_buf,)", r":100: expected a value in cell \(...\), found '\)'"),
    ("library (small) {", "library (small) {\n  }", r"'}' closes no group"),
    ("library (small) {", "library (small) ;", r":117: '}' closes no group"),
]


@pytest.mark.parametrize("old, new, message", GARBLED)
def test_garbled_file_fails(tmp_path, old, new, message):
    path = garbled(tmp_path, old, new)
    with pytest.raises(libread.LibertyError, match=str(path).replace(".", r"\.") + ".*" + message):
        libread.read(path)


def test_unclosed_group_fails(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(SMALL.read_text().rstrip().removesuffix("}"))
    with pytest.raises(libread.LibertyError,
                       match=r"small.lib:\d+: library \(small\) opened on line 4 is never closed"):
        libread.read(path)


def test_cell_left_open_is_named(tmp_path):
    path = tmp_path / "small.lib"
    text = SMALL.read_text()
    path.write_text(text[:text.index("    dont_use : true;")])
    with pytest.raises(libread.LibertyError, match=r"small.lib:102: cell small_buf: cell \(small_buf\) opened "
                                                   r"on line 100 is never closed"):
        libread.read(path)


@pytest.mark.parametrize("text", ["", "/* only a comment */\n", "library (a) { }\nlibrary (b) { }\n",
                                  "area : 1;\nlibrary (a) { }\n"])
def test_file_without_one_library_fails(text):
    with pytest.raises(libread.LibertyError, match="exactly one library group"):
        libread.parse(text, "empty.lib")


def test_missing_file_fails(tmp_path):
    with pytest.raises(libread.LibertyError, match=f"cannot read Liberty {tmp_path}/none.lib"):
        libread.read(tmp_path / "none.lib")


def test_changed_file_is_read_again(tmp_path):
    path = garbled(tmp_path, "area : 3.6288;", "area : 3.6288;")
    assert libread.read(path).cell("small_buf").area == 3.6288
    path.write_text(SMALL.read_text().replace("area : 3.6288;", "area : 7.2576;"))
    assert libread.read(path).cell("small_buf").area == 7.2576


# ------------------------------------------------------------------------------
# Kit Liberty and the reference entry
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit_typ():
    return libread.kit_library("tt")


def test_kit_liberty_reads_whole(kit_typ):
    text = kit.stdcell_liberty("tt", 1.2, 25).read_text()
    assert len(kit_typ.cells) == len(re.findall(r"^\s*cell \(", text, re.M)) == 84
    timings = sum(len(pin.timings) for cell in kit_typ.cells.values() for pin in cell.pins.values())
    assert timings == len(re.findall(r"^\s*timing \(\)", text, re.M))
    inverter = kit_typ.cell("sg13g2_inv_1")
    assert inverter.pin("Y").function == "!(A)"
    assert inverter.timing("Y", "A").sense == "negative_unate"
    assert inverter.timing("Y", "A").delay("rise", 0.3294, 0.0648) == 0.363301


def test_kit_condition_and_default_apart(kit_typ):
    cell = kit_typ.cell("sg13g2_a21o_1")
    assert cell.timing("X", "A1", when="!B1").sdf_cond == "B1 == 1'b0"
    assert cell.timing("X", "A1").when is None


def test_entry_from_the_kit_file(kit_typ):
    # read a second way: the inverter's pin A group and the delay template, by pattern
    text = kit.stdcell_liberty("tt", 1.2, 25).read_text()
    inverter = re.search(r"cell \(sg13g2_inv_1\) \{.*?pin \(A\) \{(.*?)\}", text, re.S).group(1)
    capacitance = float(re.search(r"^\s*capacitance : ([\d.]+);", inverter, re.M).group(1))
    template = re.search(r"lu_table_template \(TIMING_DELAY_7x7ds1\) \{.*?index_1 \(\"([^\"]+)\"\)", text, re.S)
    slews = [float(word) for word in template.group(1).split(",")]
    entry = libread.kit_entry()
    assert entry.slew == slews[3] == 0.3294
    assert entry.load == pytest.approx(4 * capacitance)
    assert entry.load == pytest.approx(0.0114698)
    assert entry.text() == "329.4 ps input transition and 11.47 fF load (4 x sg13g2_inv_1 pin A)"


def test_middle_of_an_even_axis_fails(small):
    with pytest.raises(libread.LibertyError, match="delay_2x3 has 2 transitions, so no middle one"):
        libread.middle_slew(small, "delay_2x3")
    assert libread.middle_slew(small, "power_3") == 0.2


def test_missing_template_fails(small):
    with pytest.raises(libread.LibertyError, match="small.lib: no template TIMING_DELAY_7x7ds1"):
        libread.middle_slew(small)


def test_fanout_without_inverter_fails(small):
    with pytest.raises(libread.LibertyError, match="small.lib: no cell sg13g2_inv_1"):
        libread.fanout_load(small)


def test_unknown_kit_corner_fails():
    with pytest.raises(libread.LibertyError, match="unknown corner 'ff'"):
        libread.kit_library("ff")


def test_kit_without_that_process_fails():
    with pytest.raises(kit.KitError, match="no stdcell Liberty for process sf"):
        kit.stdcell_liberty("sf", 1.2, 25)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(libread.LibertyError, match="PDK_ROOT is not set"):
        libread.kit_library("tt")


def test_sprat_fixtures_are_current():
    # the fixtures follow the cell records through their generator
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_fixtures", CASES / "make_fixtures.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    cells = module.records.load_all(module.ROOT / "cells")
    for corner in module.CORNERS:
        assert (CASES / f"{corner[0]}.lib").read_text() == module.render(corner, cells), \
            f"run {module.GENERATOR}"
        assert libread.read(CASES / f"{corner[0]}.lib").cells.keys() == {record.name for record in cells}
