# ------------------------------------------------------------------------------
# test_between.py: Liberty tables between their index points
# ------------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from sprat import between, characterise, corners, libread, records, sidestates
from test_sidestates import HEADER, TABLE

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "between_tests"

LIBERTY = HEADER + """  cell (mux) {{
    area : 10;
    pin (D0) {{ direction : input; capacitance : 0.002; }}
    pin (D1) {{ direction : input; capacitance : 0.002; }}
    pin (S) {{ direction : input; capacitance : 0.002; }}
    pin (Y) {{
      direction : output;
      function : "(D0&!S) | (D1&S)";
      timing () {{
        related_pin : "S";
        timing_sense : non_unate;
        {tables}
      }}
      timing () {{
        related_pin : "S";
        timing_sense : negative_unate;
        when : "{when}";
        {tables}
      }}
    }}
  }}
}}
"""


def library(when="D0&!D1"):
    tables = "\n        ".join(TABLE.format(kind=kind)
                               for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"))
    return libread.parse(LIBERTY.format(derate="1", when=when, tables=tables), "test.lib")


# ------------------------------------------------------------------------------
# Timing groups
# ------------------------------------------------------------------------------

def test_default_group_takes_every_state_and_a_when_group_its_own():
    default, conditional = sidestates.timing_groups(library().cell("mux"))
    assert (default.pin, default.output, default.when) == ("S", "Y", "")
    assert [state.label() for state in default.states] == ["D00_D11", "D01_D10"]
    assert conditional.when == "D0&!D1"
    assert [state.label() for state in conditional.states] == ["D01_D10"]
    assert conditional.states[0].positive is False


def test_when_that_names_the_related_pin_fails():
    with pytest.raises(sidestates.SideStateError, match="names S, which is no side input of S"):
        sidestates.timing_groups(library(when="D0&S").cell("mux"))


def test_when_that_allows_no_sensitising_state_fails():
    # with D0 and D1 both low the output never follows S
    with pytest.raises(sidestates.SideStateError, match="allows no state"):
        sidestates.timing_groups(library(when="!D0&!D1").cell("mux"))


def test_garbled_when_fails():
    with pytest.raises(records.RecordError, match="cannot read"):
        sidestates.timing_groups(library(when="D0 + D1").cell("mux"))


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

def test_every_cell_of_a_small_table():
    assert between.between_points((1, 2, 3), (1, 2, 3)) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert between.between_points((1, 2, 3), (1, 2, 3), every=True) == [(0, 0), (0, 1), (1, 0), (1, 1)]


def test_first_row_first_column_and_diagonal():
    chosen = between.between_points(range(8), range(11))
    assert {(0, j) for j in range(10)} <= set(chosen)
    assert {(i, 0) for i in range(7)} <= set(chosen)
    assert {(6, 9), (3, 4)} <= set(chosen) or {(6, 9), (3, 5)} <= set(chosen)
    assert len(chosen) < 7 * 10
    assert len(between.between_points(range(8), range(11), every=True)) == 7 * 10


@pytest.mark.parametrize("first, second", [((1,), (1, 2)), ((1, 2), (1,))])
def test_table_without_a_point_between_fails(first, second):
    with pytest.raises(sidestates.SideStateError, match="no point between"):
        between.between_points(first, second)


def test_table_at_the_centre_of_a_cell():
    default, _ = sidestates.timing_groups(library().cell("mux"))
    ((i, j, slew, load, delay, transition),) = between.table_entries(default, True, [(1, 0)])
    assert (i, j) == (1, 0)
    assert slew == pytest.approx((0.3294 + 2.5074) / 2)
    assert load == pytest.approx((0.001 + 0.0648) / 2)
    assert delay == pytest.approx((0.1 + 0.3 + 0.4 + 0.6) / 4)
    assert transition == pytest.approx(delay)


def test_delay_and_transition_tables_on_different_grids_fail():
    text = LIBERTY.format(derate="1", when="D0&!D1", tables="\n        ".join(
        TABLE.format(kind=kind) for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")))
    text = text.replace("""rise_transition (delay_3x3) {
            index_1 ("0.0186, 0.3294, 2.5074");
            index_2 ("0.001, 0.0648, 0.3");""", """rise_transition (delay_3x3) {
            index_1 ("0.0186, 0.3294, 2.5074");
            index_2 ("0.001, 0.0648, 0.4");""", 1)
    assert "0.4" in text
    default, _ = sidestates.timing_groups(libread.parse(text, "test.lib").cell("mux"))
    with pytest.raises(sidestates.SideStateError, match="different indices"):
        between.table_entries(default, True, [(0, 0)])
    assert between.table_entries(default, False, [(0, 0)])


@pytest.mark.parametrize("first, second", [((3e-9, 2e-12), (2e-9, 1e-12)), ((2e-9, 1e-12), (3e-9, 2e-12))])
def test_shared_point_takes_the_longer_stop_and_finer_step(first, second):
    points = between.merge_points({}, [(0, 0, 1e-10, 1e-15, *first), (0, 1, 1e-10, 2e-15, 1e-9, 5e-12)])
    between.merge_points(points, [(0, 0, 1e-10, 1e-15, *second)])
    assert points[(0, 0)] == (0, 0, 1e-10, 1e-15, 3e-9, 1e-12)
    assert points[(0, 1)] == (0, 1, 1e-10, 2e-15, 1e-9, 5e-12)


# ------------------------------------------------------------------------------
# Against the characteriser's own runs
# ------------------------------------------------------------------------------

def test_point_between_against_the_characteriser():
    """The XNOR's B to Y fall at 485.1 ps and 12.2 fF, a point between index
    values, simulated by this bench and by the characteriser's own deck,
    agree on the slowest state, its delay and its transition."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the bench cannot run")
    corner = corners.get("tt")
    netlist = ROOT / "build" / "extracted" / "sprat_xnor2_hyb_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make first")
    slew, load = 485.1e-12, 12.2e-15

    RUNS.mkdir(parents=True, exist_ok=True)
    header = RUNS / "header.spice"
    header.write_text(corner.header())
    lib = libread.read(ROOT / corner.lib)
    thresholds = sidestates.Thresholds.of(lib)
    (group,) = [group for group in sidestates.timing_groups(lib.cell("sprat_xnor2_hyb_1"))
                if group.pin == "B" and not group.when]
    stop, step = sidestates.window(slew, 300e-12, 150e-12, thresholds)
    points = ((0, 0, slew, load, stop, step),)
    setup = (corner.vdd, thresholds, str(header), str(netlist), RUNS / "bench")
    ports = sidestates.subckt_ports(netlist.read_text(), "sprat_xnor2_hyb_1")
    simulated = {state.label(): between.run_group((group, state, False, points, ports, setup))[(0, 0)]
                 for state in group.states}
    found = sidestates.judge(0, 0, simulated)

    record = records.load("sprat_xnor2_hyb_1")
    grid = characterise.Grid((slew,), (load,))
    runner = characterise.Runner(record, corner, grid, netlist.read_text(), RUNS / "characteriser")
    runner.leakage()
    (arc,) = [arc for arc in characterise.arcs(record) if arc.pin == "B"]
    own = {state.label(): runner.sweep(arc, state, state.input_edge(False), [(0, 0)],
                                       lambda i, j: 4e-9, lambda i, j: 2e-12)[(0, 0)]
           for state in arc.states}
    slowest = max(sorted(own), key=lambda label: own[label]["delay"])

    assert found["slowest"] == slowest
    assert found["delay"] == pytest.approx(own[slowest]["delay"], rel=0.01, abs=0.5e-12)
    assert simulated[slowest]["transition"] == pytest.approx(own[slowest]["slew"], rel=0.01, abs=0.5e-12)
