# ------------------------------------------------------------------------------
# test_sidestates.py: default tables against every side state
# ------------------------------------------------------------------------------
import json
import shutil
from pathlib import Path

import pytest

from sprat import between, corners, libread, sidestates

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "sidestates_tests"

TABLE = """{kind} (delay_3x3) {{
            index_1 ("0.0186, 0.3294, 2.5074");
            index_2 ("0.001, 0.0648, 0.3");
            values ("0.06, 0.2, 0.8", "0.1, 0.3, 0.9", "0.4, 0.6, 1.7");
          }}"""

HEADER = """library (test) {{
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : {derate};
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (delay_3x3) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3294, 2.5074");
    index_2 ("0.001, 0.0648, 0.3");
  }}
"""

LIBERTY = HEADER + """  cell (xnor) {{
    area : 10;
    pin (A) {{ direction : input; capacitance : 0.002; }}
    pin (B) {{ direction : input; capacitance : 0.002; }}
    pin (Y) {{
      direction : output;
      function : "!(A ^ B)";
      timing () {{
        related_pin : "B";
        timing_sense : non_unate;
        {when}
        {tables}
      }}
    }}
  }}
}}
"""


def library(derate="1", when="", tables=("cell_rise", "rise_transition", "cell_fall", "fall_transition")):
    text = LIBERTY.format(derate=derate, when=when, tables="\n        ".join(TABLE.format(kind=kind) for kind in tables))
    return libread.parse(text, "test.lib")


def states(**delays):
    return {label: {"delay": delay * 1e-12, "transition": transition * 1e-12}
            for label, (delay, transition) in delays.items()}


# ------------------------------------------------------------------------------
# Bound
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("table, simulated, inside", [
    (104.9, 100, True), (105.1, 100, False), (95.1, 100, True), (94.9, 100, False),
    (21.9, 20, True), (22.1, 20, False), (18.1, 20, True), (17.9, 20, False)])
def test_bound_is_five_percent_or_two_picoseconds(table, simulated, inside):
    assert (sidestates.miss(table * 1e-12, simulated * 1e-12) <= 1) is inside


# ------------------------------------------------------------------------------
# Slowest state
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slow, fast", [("A0", "A1"), ("A1", "A0")])
def test_slowest_state_in_both_orders(slow, fast):
    found = sidestates.judge(626.8e-12, 459.6e-12, states(**{slow: (709.3, 656.6), fast: (626.7, 459.6)}))
    assert found["slowest"] == slow
    assert found["delay_miss"] == pytest.approx((709.3 - 626.8) / (0.05 * 709.3))
    # the table holds the faster state's transition, below the largest
    assert found["transition_state"] == slow
    assert found["transition_miss"] > 1


@pytest.mark.parametrize("first, second", [("A0", "A1"), ("A1", "A0")])
def test_transition_is_the_largest_of_any_state_in_both_orders(first, second):
    # the faster state, 40 % faster, ends in the longer transition
    found = sidestates.judge(100e-12, 80e-12, states(**{first: (100, 50), second: (60, 80)}))
    assert found["slowest"] == first
    assert found["delay_miss"] == 0
    assert found["transition_state"] == second
    assert found["transition_miss"] == 0


@pytest.mark.parametrize("table, inside", [(76.1, True), (75.9, False), (83.9, True), (84.1, False)])
def test_transition_just_inside_and_past_the_bound_of_the_largest(table, inside):
    found = sidestates.judge(100e-12, table * 1e-12, states(A0=(100, 50), A1=(60, 80)))
    assert (found["transition_miss"] <= 1) is inside


def test_no_state_fails():
    with pytest.raises(sidestates.SideStateError, match="no side state"):
        sidestates.judge(1e-10, 1e-10, {})


@pytest.mark.parametrize("first, second", [(0.5, 1.5), (1.5, 0.5)])
def test_worst_cell_and_count_in_both_orders(first, second):
    rows = [{"cell": "one", "delay_miss": first, "transition_miss": 0.1},
            {"cell": "two", "delay_miss": 0.2, "transition_miss": second}]
    found = sidestates.figures(rows, ["one", "two"])
    assert found["one_worst_miss"] == first
    assert found["two_worst_miss"] == second
    assert found["worst_miss"] == 1.5
    assert found["delay_worst_miss"] == max(first, 0.2)
    assert found["transition_worst_miss"] == max(0.1, second)
    assert found["misses"] == 1


def test_cell_without_judged_entries_fails():
    with pytest.raises(sidestates.SideStateError, match="no table entry of two"):
        sidestates.figures([{"cell": "one", "delay_miss": 0, "transition_miss": 0}], ["one", "two"])
    with pytest.raises(sidestates.SideStateError, match="no table entry was judged"):
        sidestates.figures([], ["one"])


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

def test_default_arc_and_its_side_states():
    (arc,) = sidestates.default_arcs(library().cell("xnor"))
    assert (arc.pin, arc.output) == ("B", "Y")
    assert {state.label(): state.positive for state in arc.states} == {"A0": False, "A1": True}
    points = sidestates.checked_points(arc.timing.table("cell_rise"))
    assert points == [(i, j) for i in (0, 1, 2) for j in (0, 1, 2)]


def test_only_conditional_groups_fail():
    with pytest.raises(sidestates.SideStateError, match="no timing group without a condition"):
        sidestates.default_arcs(library(when='when : "A";').cell("xnor"))


def test_missing_transition_table_fails():
    with pytest.raises(libread.LibertyError, match="no fall_transition table"):
        sidestates.default_arcs(library(tables=("cell_rise", "rise_transition", "cell_fall")).cell("xnor"))


@pytest.mark.parametrize("derate, problem", [("0", "slew_derate_from_library"), ("1.5", "slew_derate_from_library")])
def test_garbled_derate_fails(derate, problem):
    with pytest.raises(sidestates.SideStateError, match=problem):
        sidestates.Thresholds.of(library(derate=derate))


def test_missing_threshold_fails():
    text = LIBERTY.format(derate="1", when="", tables="").replace("  output_threshold_pct_rise : 50;\n", "")
    with pytest.raises(libread.LibertyError, match="output_threshold_pct_rise"):
        sidestates.Thresholds.of(libread.parse(text, "test.lib"))


def test_ramp_is_the_full_swing_of_the_table_transition():
    thresholds = sidestates.Thresholds.of(library())
    assert thresholds.ramp(60e-12, True) == pytest.approx(100e-12)
    halved = sidestates.Thresholds.of(library(derate="0.5"))
    assert halved.ramp(60e-12, False) == pytest.approx(200e-12)


def test_netlist_without_the_cell_fails():
    with pytest.raises(sidestates.SideStateError, match="no subcircuit xnor"):
        sidestates.subckt_ports(".subckt other A B Y VDD VSS\n.ends\n", "xnor")
    assert sidestates.subckt_ports(".SUBCKT xnor A B Y VDD VSS\n.ends\n", "xnor") == ["A", "B", "Y", "VDD", "VSS"]


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

# both benches of the Liberty go through the same command
COMMANDS = [(sidestates.main, "sidestates", []), (between.main, "between", ["--every"])]


@pytest.mark.parametrize("main, tool, extra", COMMANDS)
def test_command_outside_signoff_fails(monkeypatch, capsys, main, tool, extra):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert main(extra) == 1
    assert f"{tool}: no corner" in capsys.readouterr().err


@pytest.mark.parametrize("main, tool, extra", COMMANDS)
def test_command_with_a_missing_liberty_fails(tmp_path, capsys, main, tool, extra):
    netlist, header = tmp_path / "cells.spice", tmp_path / "header.spice"
    netlist.write_text(".subckt xnor A B Y VDD VSS\n.ends\n")
    header.write_text("* header\n")
    code = main(["--corner", "tt", "--lib", str(tmp_path / "nokit.lib"), "--netlist", str(netlist),
                 "--header", str(header), "--out", str(tmp_path / "out"), *extra])
    assert code == 1
    assert "cannot read Liberty" in capsys.readouterr().err


def test_command_with_a_wrong_supply_fails(tmp_path, capsys):
    code = sidestates.main(["--corner", "tt", "--vdd", "1.08", "--netlist", "x", "--header", "y",
                            "--out", str(tmp_path)])
    assert code == 1
    assert "differs from corner tt" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Point lines
# ------------------------------------------------------------------------------

def test_every_point_answers():
    found = sidestates.parse_points("point 0,0 1 2 3 4 1.2\nnoise\n", ["0,0"], "test")
    assert found["0,0"] == {"tin": 1, "tout": 2, "tlow": 3, "thigh": 4, "vend": 1.2}


@pytest.mark.parametrize("text, problem", [
    ("point 0,0 1 2 3 4\n", "fell outside its window"),
    ("point 0,0 1 2 x 4 1.2\n", "not a number"),
    ("point 0,0 1 2 3 4 nan\n", "not finite"),
    ("point 0,0 1 2 3 4 1.2\npoint 0,0 1 2 3 4 1.2\n", "printed twice"),
    ("", "no line for point 0,0"),
    ("point 0,0 1 2 3 4 1.2\npoint 0,1 1 2 3 4 1.2\n", "unexpected point 0,1")])
def test_missing_or_garbled_point_fails(text, problem):
    with pytest.raises(sidestates.SideStateError, match=problem):
        sidestates.parse_points(text, ["0,0"], "test")


def test_output_off_its_rail_fails():
    thresholds = sidestates.Thresholds.of(library())
    values = {"tin": 0, "tout": 1e-10, "tlow": 5e-11, "thigh": 1.5e-10, "vend": 1.2}
    assert sidestates.edge(values, 1.2, True, thresholds, "test")["delay"] == pytest.approx(1e-10)
    with pytest.raises(sidestates.SideStateError, match="ends at 1.07 V"):
        sidestates.edge(dict(values, vend=1.07), 1.2, True, thresholds, "test")
    assert sidestates.edge(dict(values, vend=1.09), 1.2, True, thresholds, "test")["delay"] == pytest.approx(1e-10)


# ------------------------------------------------------------------------------
# Against the characteriser's own runs
# ------------------------------------------------------------------------------

def test_slowest_state_against_the_characteriser():
    """The XNOR's B to Y fall at the first and the last slew into 64.8 fF,
    simulated by this bench and by the characteriser, agree on the slowest
    state and its delay, and on the state with the largest transition and
    that transition."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the bench cannot run")
    corner = corners.get("tt")
    results = ROOT / "build" / "characterise" / "tt" / "sprat_xnor2_hyb_1.json"
    netlist = ROOT / "build" / "extracted" / "sprat_xnor2_hyb_1.spice"
    for path in (results, netlist):
        if not path.is_file():
            pytest.fail(f"{path} is missing: run make first")
    default = json.loads(results.read_text())
    (arc_results,) = [arc for arc in default["arcs"] if arc["pin"] == "B"]

    RUNS.mkdir(parents=True, exist_ok=True)
    header = RUNS / "header.spice"
    header.write_text(corner.header())
    lib = libread.read(ROOT / corner.lib)
    (arc,) = [arc for arc in sidestates.default_arcs(lib.cell("sprat_xnor2_hyb_1")) if arc.pin == "B"]
    thresholds = sidestates.Thresholds.of(lib)
    points = sidestates.run_points(sidestates.table_entries(arc, False, [(0, 3), (6, 3)]), thresholds)
    setup = (corner.vdd, thresholds, str(header), str(netlist), RUNS)
    ports = sidestates.subckt_ports(netlist.read_text(), "sprat_xnor2_hyb_1")
    simulated = {state.label(): sidestates.run_arc((arc, state, False, tuple(points), ports, setup))
                 for state in arc.states}

    for i, j, *_ in points:
        expected = arc_results["default"]["fall"][f"{i},{j}"]
        found = sidestates.judge(0, 0, {label: result[(i, j)] for label, result in simulated.items()})
        assert found["slowest"] == expected["state"]
        assert found["delay"] == pytest.approx(expected["delay"], rel=0.01, abs=0.5e-12)
        assert found["transition_state"] == expected["slew_state"]
        assert found["transition"] == pytest.approx(expected["slew"], rel=0.01, abs=0.5e-12)
