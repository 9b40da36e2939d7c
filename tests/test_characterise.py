# ------------------------------------------------------------------------------
# test_characterise.py: characteriser arcs, states, runs and figures
# ------------------------------------------------------------------------------
import dataclasses
import shutil
from pathlib import Path

import pytest

from ngspice_stub import fake_ngspice
from sprat import characterise, corners, kit, records

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
GRID = characterise.Grid(tuple(value * 1e-9 for value in (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)),
                         tuple(value * 1e-12 for value in (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)))


def needs_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the characteriser cannot run")


# ------------------------------------------------------------------------------
# Arcs from the functions
# ------------------------------------------------------------------------------

def test_full_adder_arcs_and_senses():
    record = records.load("sprat_fa_mirror_1", CELLS)
    found = {(arc.pin, arc.output): arc for arc in characterise.arcs(record)}
    assert sorted(found) == sorted((pin, output) for pin in ("A", "B", "CI") for output in ("S", "CO"))

    # the sum follows A where B equals CI, the carry only where they differ
    assert found[("A", "S")].sense == "non_unate"
    assert {state.label(): state.positive for state in found[("A", "S")].states} == {
        "B0_CI0": True, "B0_CI1": False, "B1_CI0": False, "B1_CI1": True}
    assert found[("A", "CO")].sense == "positive_unate"
    assert [state.label() for state in found[("A", "CO")].states] == ["B0_CI1", "B1_CI0"]


def test_mux_select_arc_is_non_unate():
    record = records.load("sprat_mux2_tg_1", CELLS)
    arc = next(arc for arc in characterise.arcs(record) if arc.pin == "S")
    assert arc.sense == "non_unate"
    assert {state.label(): state.positive for state in arc.states} == {"D00_D11": True, "D01_D10": False}
    assert arc.states[0].when() == "!D0&D1"
    assert arc.states[0].sdf_cond() == "D0 == 1'b0 && D1 == 1'b1"


def test_input_edge_follows_the_sense():
    positive = characterise.State((("B", 0),), True)
    negative = characterise.State((("B", 1),), False)
    assert positive.input_edge(output_rise=True) is True
    assert negative.input_edge(output_rise=True) is False


# ------------------------------------------------------------------------------
# Side states
# ------------------------------------------------------------------------------

def probe_of(delays):
    """Probe results {True: {label: {point: figures}}} with the same delays at both edges."""
    runs = {label: {point: {"delay": value} for point, value in zip(GRID.probe, values)}
            for label, values in delays.items()}
    return {True: runs, False: runs}


@pytest.mark.parametrize("slow, fast", [("B0_CI1", "B1_CI0"), ("B1_CI0", "B0_CI1")])
def test_fastest_state_in_both_orders(slow, fast):
    probe = probe_of({slow: [30e-12, 200e-12, 900e-12], fast: [20e-12, 150e-12, 700e-12]})
    assert characterise.fastest_state(probe, True, GRID) == fast
    assert characterise.conditional_states(probe, GRID) == [fast]


def test_every_state_is_swept_at_both_edges():
    record = records.load("sprat_fa_hyb_1", CELLS)
    for arc in characterise.arcs(record):
        jobs = characterise.state_jobs(arc)
        assert sorted((state.label(), rise) for _, state, rise in jobs) == sorted(
            (state.label(), rise) for state in arc.states for rise in (True, False))


def test_states_within_the_tolerance_get_no_condition():
    # 4.9 % apart at every probe point, so one table serves both
    probe = probe_of({"B0": [100e-12, 200e-12, 1000e-12], "B1": [95.1e-12, 190.2e-12, 951e-12]})
    assert characterise.conditional_states(probe, GRID) == []


def test_states_just_past_the_tolerance_get_a_condition():
    probe = probe_of({"B0": [100e-12, 200e-12, 1000e-12], "B1": [94.9e-12, 200e-12, 1000e-12]})
    assert characterise.conditional_states(probe, GRID) == ["B1"]


def test_two_picosecond_floor_holds_at_short_delays():
    assert not characterise.differs(18.1e-12, 20e-12)
    assert characterise.differs(17.9e-12, 20e-12)


def full_sweep(scale, slow_point=None, factor=1.0):
    """Delays that grow with both indices, scaled, and once more at one point."""
    return {point: {"delay": scale * (factor if point == slow_point else 1.0) * (1 + point[0] + point[1]) * 1e-12,
                    "slew": scale * 1e-12}
            for point in GRID.every}


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_default_table_takes_the_pointwise_worst(first, second):
    record = records.load("sprat_mux2_tg_1", CELLS)
    arc = next(arc for arc in characterise.arcs(record) if arc.pin == "S")
    probe = probe_of({"D00_D11": [45e-12, 299e-12, 1236e-12], "D01_D10": [25e-12, 296e-12, 1468e-12]})
    sweeps = {(label, rise): full_sweep(scale)
              for label, scale in (("D00_D11", first), ("D01_D10", second)) for rise in (True, False)}
    result = characterise.arc_result(arc, probe, sweeps, GRID)
    worst = "D00_D11" if first > second else "D01_D10"
    for point in GRID.every:
        assert result["default"]["rise"][point]["state"] == worst
        assert result["default"]["rise"][point]["delay"] == pytest.approx(max(first, second) * (1 + sum(point)) * 1e-12)


@pytest.mark.parametrize("slow, wide", [("D00_D11", "D01_D10"), ("D01_D10", "D00_D11")])
def test_default_transition_is_the_largest_of_any_state(slow, wide):
    # the slower state ends in the shorter transition
    record = records.load("sprat_mux2_tg_1", CELLS)
    arc = next(arc for arc in characterise.arcs(record) if arc.pin == "S")
    probe = probe_of({slow: [45e-12, 299e-12, 1236e-12], wide: [25e-12, 296e-12, 1468e-12]})
    sweeps = {}
    for rise in (True, False):
        sweeps[(slow, rise)] = {point: {"delay": 100e-12, "slew": 40e-12, "supply_energy": 1.0} for point in GRID.every}
        sweeps[(wide, rise)] = {point: {"delay": 90e-12, "slew": 70e-12, "supply_energy": 2.0} for point in GRID.every}
    result = characterise.arc_result(arc, probe, sweeps, GRID)
    for edge in ("rise", "fall"):
        for point in GRID.every:
            entry = result["default"][edge][point]
            assert (entry["state"], entry["delay"], entry["supply_energy"]) == (slow, 100e-12, 1.0)
            assert (entry["slew_state"], entry["slew"]) == (wide, 70e-12)


@pytest.mark.parametrize("label, other", [("A0", "A1"), ("A1", "A0")])
def test_state_slowest_only_off_the_probe_diagonal_sets_its_point(label, other):
    # the XNOR's B to Y case: one state is slowest only at the last slew and middle load
    record = records.load("sprat_xnor2_hyb_1", CELLS)
    arc = next(arc for arc in characterise.arcs(record) if arc.pin == "B")
    probe = probe_of({label: [20e-12, 150e-12, 700e-12], other: [30e-12, 200e-12, 900e-12]})
    sweeps = {(label, rise): full_sweep(0.9, (6, 3), 1.2) for rise in (True, False)}
    sweeps.update({(other, rise): full_sweep(1.0) for rise in (True, False)})
    result = characterise.arc_result(arc, probe, sweeps, GRID)
    for edge in ("rise", "fall"):
        table = result["default"][edge]
        assert table[(6, 3)]["state"] == label
        assert table[(6, 3)]["delay"] == pytest.approx(0.9 * 1.2 * 10e-12)
        assert table[(6, 3)]["slew"] == pytest.approx(0.9e-12)
        assert {table[point]["state"] for point in GRID.every if point != (6, 3)} == {other}


def test_when_table_holds_the_fastest_state_on_the_full_grid():
    record = records.load("sprat_xnor2_hyb_1", CELLS)
    arc = next(arc for arc in characterise.arcs(record) if arc.pin == "B")
    probe = probe_of({"A0": [20e-12, 150e-12, 700e-12], "A1": [30e-12, 200e-12, 900e-12]})
    sweeps = {(label, rise): full_sweep(scale) for label, scale in (("A0", 0.5), ("A1", 1.0))
              for rise in (True, False)}
    result = characterise.arc_result(arc, probe, sweeps, GRID)
    assert [when["state"] for when in result["when"]] == ["A0"]
    for edge in ("rise", "fall"):
        table = result["when"][0][edge]
        assert sorted(table) == GRID.every
        assert all(table[point]["delay"] == pytest.approx(0.5 * (1 + sum(point)) * 1e-12) for point in table)


# ------------------------------------------------------------------------------
# Point lines
# ------------------------------------------------------------------------------

LINES = "point 0,0 1 2 3\nnoise\npoint 0,1 4 5 6\n"


def test_every_point_answers():
    found = characterise.parse_points(LINES, ["0,0", "0,1"], 3, "test")
    assert found == {"0,0": [1, 2, 3], "0,1": [4, 5, 6]}


@pytest.mark.parametrize("text, problem", [
    ("point 0,0 1 2 3\n", "no line for point 0,1"),
    ("point 0,0 1 2 3\npoint 0,1 4 5\n", "2 of 3 values"),
    ("point 0,0 1 2 3\npoint 0,1 4 5 six\n", "not a number"),
    ("point 0,0 1 2 3\npoint 0,1 4 5 nan\n", "not finite"),
    (LINES + "point 0,1 4 5 6\n", "printed twice"),
    (LINES + "point 9,9 1 2 3\n", "unexpected point 9,9"),
    ("", "no line for point 0,0, 0,1"),
])
def test_missing_or_garbled_point_fails(text, problem):
    with pytest.raises(characterise.CharacteriseError, match=problem):
        characterise.parse_points(text, ["0,0", "0,1"], 3, "test")


# ------------------------------------------------------------------------------
# Windows and steps
# ------------------------------------------------------------------------------

def test_step_bounds():
    assert characterise.grid_step(10e-12) == characterise.STEP_MIN
    assert characterise.grid_step(3e-9) == characterise.GRID_STEP_MAX
    assert characterise.grid_step(600e-12) == pytest.approx(20e-12)
    assert characterise.probe_step(0.0186e-9) == characterise.PROBE_STEP_MIN
    assert characterise.probe_step(2.5074e-9) == characterise.PROBE_STEP_MAX


def test_along_load_is_linear_between_probes():
    value = characterise.along_load([(1e-15, 10e-12), (65e-15, 100e-12), (300e-15, 400e-12)])
    assert value(33e-15) == pytest.approx(55e-12)
    assert value(0.5e-15) == pytest.approx(10e-12)
    assert value(1e-12) == pytest.approx(400e-12)
    with pytest.raises(characterise.CharacteriseError):
        characterise.along_load([])


def test_ramp_is_the_full_swing_of_the_slew():
    assert characterise.ramp(0.6e-9) == pytest.approx(1e-9)


# ------------------------------------------------------------------------------
# Kit grid and header
# ------------------------------------------------------------------------------

def test_grid_from_the_kit():
    grid = characterise.kit_grid(corners.get("tt"))
    assert grid.slews == pytest.approx(GRID.slews)
    assert grid.loads == pytest.approx(GRID.loads)
    assert grid.probe == [(0, 0), (3, 3), (6, 6)]
    assert grid.corners_and_middle == [(i, j) for i in (0, 3, 6) for j in (0, 3, 6)]


def test_library_grid_adds_points_to_the_kit(monkeypatch):
    monkeypatch.setattr(characterise, "ADDED_SLEWS", (50e-12,))
    monkeypatch.setattr(characterise, "ADDED_LOADS", (5e-15, 12e-15))
    grid = characterise.library_grid(corners.get("tt"))
    assert grid.slews == pytest.approx(sorted(GRID.slews + (50e-12,)))
    assert grid.loads == pytest.approx(sorted(GRID.loads + (5e-15, 12e-15)))


def test_arc_grid_adds_the_record_points_to_its_arc_only():
    record = records.load("sprat_fa_hyb_1", CELLS)
    found = characterise.arcs(record)
    entry = records.Index("A", "CO", (1885e-12,), (2.25e-15, 299e-15))
    record = dataclasses.replace(record, index=(entry,))
    grids = characterise.arc_grids(record, found, GRID)
    own = grids[("A", "CO")]
    assert own.slews == tuple(sorted(GRID.slews + (1885e-12,)))
    assert own.loads == tuple(sorted(GRID.loads + (2.25e-15, 299e-15)))
    assert all(grid is GRID for key, grid in grids.items() if key != ("A", "CO"))


ECHO_EVERY_POINT = """
import re
for line in open(sys.argv[2]).read().splitlines():
    match = re.match(r'echo "point (\\S+) (.*)"', line.strip())
    if match:
        print("point", match.group(1), " ".join(f"{k}e-10" for k, _ in enumerate(match.group(2).split(), 1)))
"""


def test_arc_with_added_points_is_swept_and_written_on_its_own_grid(tmp_path):
    record = records.load("sprat_mux2_tg_1", CELLS)
    record = dataclasses.replace(record, index=(records.Index("S", "Y", (1e-10,), (2e-15,)),))
    ngspice = fake_ngspice(tmp_path, ECHO_EVERY_POINT)
    found = characterise.characterise([record], corners.get("tt"), GRID, {record.name: "* no cell\n"},
                                      tmp_path / "build", ngspice)[record.name]
    own = characterise.arc_grids(record, characterise.arcs(record), GRID)[("S", "Y")]
    for arc in found["arcs"]:
        grid = own if arc["pin"] == "S" else GRID
        assert (arc["slews"], arc["loads"]) == (list(grid.slews), list(grid.loads))
        for table in [arc["default"]["rise"], arc["default"]["fall"]] + [when["fall"] for when in arc["when"]]:
            assert sorted(table) == grid.every
    assert (found["slews"], found["loads"]) == (list(GRID.slews), list(GRID.loads))
    sweeps = {run["run"]: run["transients"] for run in found["runs"] if not run["run"].endswith("_3")}
    assert sweeps["S_rise_Y_D00_D11_64"] == 64 and sweeps["D0_rise_Y_D10_S0_49"] == 49


@pytest.mark.parametrize("slews, loads, message", [
    ((2.5074e-9,), (2.25e-15,), "slew 2507.4 lies outside"),
    ((18.6e-12,), (2.25e-15,), "slew 18.6 lies outside"),
    ((1885e-12,), (300e-15,), "load 300 lies outside"),
    ((1885e-12,), (0.9e-15,), "load 0.9 lies outside"),
])
def test_arc_point_on_or_past_the_library_ends_fails(slews, loads, message):
    record = records.load("sprat_fa_hyb_1", CELLS)
    record = dataclasses.replace(record, index=(records.Index("A", "CO", slews, loads),))
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.arc_grids(record, characterise.arcs(record), GRID)


def test_index_of_an_arc_the_function_lacks_fails():
    # the arcs handed over lack D0 to Y, as those of a function without D0 would
    record = records.load("sprat_mux2_tg_1", CELLS)
    record = dataclasses.replace(record, index=(records.Index("D0", "Y", (1e-10,), (2e-15,)),))
    arcs = [arc for arc in characterise.arcs(record) if arc.pin != "D0"]
    with pytest.raises(characterise.CharacteriseError, match="Y does not follow D0"):
        characterise.arc_grids(record, arcs, GRID)


def test_added_point_on_a_kit_point_fails(monkeypatch):
    monkeypatch.setattr(characterise, "ADDED_LOADS", (23.4e-15 * (1 + 0.9e-6),))
    with pytest.raises(characterise.CharacteriseError, match="lies on another point"):
        characterise.library_grid(corners.get("tt"))
    monkeypatch.setattr(characterise, "ADDED_LOADS", (23.4e-15 * (1 + 1.1e-6),))
    assert len(characterise.library_grid(corners.get("tt")).loads) == 8


def test_kit_liberty_of_each_corner():
    assert characterise.kit_liberty(corners.get("tt")).name == "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert characterise.kit_liberty(corners.get("ss")).name == "sg13g2_stdcell_slow_1p08V_125C.lib"


def test_corner_the_kit_lacks_fails():
    corner = corners.Corner("odd", "tt", 1.17, 25, "lib/odd.lib")
    with pytest.raises(characterise.CharacteriseError, match="kit file missing"):
        characterise.kit_liberty(corner)


@pytest.mark.parametrize("text, problem", [
    ("library (x) {\n", "no cell group"),
    ('library (x) {\n  lu_table_template (T) {\n  }\n  cell (a) {\n', "no lu_table_template"),
])
def test_garbled_kit_header_fails(tmp_path, text, problem):
    path = tmp_path / "kit.lib"
    path.write_text(text)
    with pytest.raises(characterise.CharacteriseError, match=problem):
        header = characterise.liberty_header(path)
        characterise.template_block(header, "lu_table_template", "TIMING_DELAY_7x7ds1")


@pytest.mark.parametrize("index, problem", [('"1, 2, x"', "not a list of numbers"),
                                            ('"1, 3, 2"', "does not rise")])
def test_garbled_index_fails(index, problem):
    with pytest.raises(characterise.CharacteriseError, match=problem):
        characterise.index_values(f"index_1 ({index});", 1)


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

def test_supply_charges_a_restoring_load_only():
    vdd = 1.2
    load_energy = {j: GRID.loads[j] * vdd * vdd for j in range(len(GRID.loads))}
    restoring = {(0, j): {"supply_energy": 5e-15 + load_energy[j]} for j in range(len(GRID.loads))}
    passing = {(0, j): {"supply_energy": -3e-15} for j in range(len(GRID.loads))}
    assert characterise.supply_charges_load(restoring, GRID, vdd)
    assert not characterise.supply_charges_load(passing, GRID, vdd)


def test_internal_energy_takes_off_leakage_and_load():
    figures = {"supply_energy": 100e-15, "leak_start": 1e-9, "leak_end": 3e-9}
    # 2 nW over 1 ns is 2 aJ, and 10 fF at 1.2 V is 14.4 fJ
    assert characterise.internal_energy(figures, 10e-15, 1.2, True, 1e-9) == pytest.approx(85.598e-15)
    assert characterise.internal_energy(figures, 10e-15, 1.2, False, 1e-9) == pytest.approx(99.998e-15)


# ------------------------------------------------------------------------------
# Runs in ngspice
# ------------------------------------------------------------------------------

RUNS = ROOT / "build" / "characterise_tests"


def cell_runner(cell="sprat_fa_mirror_1", corner="tt"):
    needs_ngspice()
    record = records.load(cell, CELLS)
    netlist = characterise.netlist_text(cell)
    runner = characterise.Runner(record, corners.get(corner), GRID, netlist, RUNS)
    runner.leakage()
    return record, runner


def mirror_runner():
    return cell_runner()


def find_arc(record, pin, output):
    return next(arc for arc in characterise.arcs(record) if arc.pin == pin and arc.output == output)


def test_short_window_fails():
    record, runner = mirror_runner()
    arc = next(arc for arc in characterise.arcs(record) if arc.pin == "A" and arc.output == "CO")
    state = arc.states[0]

    # 40 ps ends before CO of the mirror adder crosses 80 % into 0.3 pF
    with pytest.raises(characterise.CharacteriseError, match="fell outside its window"):
        runner.sweep(arc, state, True, [(0, 6)], lambda i, j: 40e-12, lambda i, j: 1e-12)


def test_grid_step_holds_to_a_one_picosecond_reference():
    record, runner = mirror_runner()
    arc = next(arc for arc in characterise.arcs(record) if arc.pin == "A" and arc.output == "S")
    state = arc.states[0]
    points = [(0, 0), (6, 0), (0, 6)]
    window = lambda i, j: characterise.probe_window(GRID.slews[i], GRID.loads[j])
    reference = runner.sweep(arc, state, True, points, window, lambda i, j: 1e-12)

    # the grid's own step, from the output slew seen at each point
    step = lambda i, j: characterise.grid_step(reference[(i, j)]["slew"])
    coarse = runner.sweep(arc, state, True, points, window, step)
    for point in points:
        for figure in ("delay", "slew"):
            assert coarse[point][figure] == pytest.approx(reference[point][figure], rel=0.01, abs=0.5e-12)


def test_energy_against_the_load_charge():
    """Internal energy of a restoring output hardly moves with its load.

    From 1 fF to 300 fF the supply gives 0.3 pF x (1.2 V)^2 = 431 fJ more for
    a rising CO, against about 10 fJ of internal energy, so a CV2 left in,
    taken twice or taken on the falling edge shows at once.
    """
    record, runner = mirror_runner()
    arc = find_arc(record, "A", "CO")
    state = arc.states[0]
    points = [(0, 0), (0, 6)]
    window = lambda i, j: characterise.probe_window(GRID.slews[i], GRID.loads[j])
    step = lambda i, j: characterise.probe_step(GRID.slews[i])
    rise = runner.sweep(arc, state, True, points, window, step)
    fall = runner.sweep(arc, state, False, points, window, step)
    vdd = runner.corner.vdd

    grown = rise[(0, 6)]["supply_energy"] - rise[(0, 0)]["supply_energy"]
    assert grown == pytest.approx((GRID.loads[6] - GRID.loads[0]) * vdd * vdd, rel=0.05)

    table = {(0, j): rise[(0, j)] for j in (0, 6)}
    table.update({(0, j): rise[(0, 6)] for j in range(1, 6)})
    assert characterise.supply_charges_load(table, GRID, vdd)
    small, large = (characterise.internal_energy(rise[point], GRID.loads[point[1]], vdd, True, rise[point]["window"])
                    for point in points)
    assert 2e-15 < small < 40e-15
    assert large == pytest.approx(small, rel=0.5)
    falling = [characterise.internal_energy(fall[point], GRID.loads[point[1]], vdd, False, fall[point]["window"])
               for point in points]
    assert all(2e-15 < energy < 40e-15 for energy in falling)


def test_pass_through_load_is_charged_from_the_pin():
    record, runner = cell_runner("sprat_mux2_tg_1")
    arc = find_arc(record, "D0", "Y")
    state = arc.states[0]
    points = [(0, j) for j in range(len(GRID.loads))]
    window = lambda i, j: characterise.probe_window(GRID.slews[i], GRID.loads[j])
    step = lambda i, j: characterise.probe_step(GRID.slews[i])
    rise = runner.sweep(arc, state, True, points, window, step)
    assert not characterise.supply_charges_load(rise, GRID, runner.corner.vdd)

    # the pin's source gives the load's charge instead
    assert rise[(0, 6)]["input_charge"] == pytest.approx(GRID.loads[6] * runner.corner.vdd, rel=0.1)


INVERTER_DECK = """pin capacitance against a capacitor
{header}
.include {stdcells}
.include cell.spice
Vdd VDD 0 {vdd}
Vin in 0 pulse(0 {vdd} 50p 100p 100p 2n 4n)
Xdrive pin in VDD 0 sg13g2_inv_1
Xcell pin 0 {vdd} s co VDD 0 sg13g2_fa_mirror_stub
Xref ref_in in VDD 0 sg13g2_inv_1
Cref ref_in 0 {capacitance}
Xdouble twice_in in VDD 0 sg13g2_inv_1
Cdouble twice_in 0 {twice}
.control
tran 1p 4n
meas tran cell_fall when v(pin)={half} fall=1
meas tran ref_fall when v(ref_in)={half} fall=1
meas tran double_fall when v(twice_in)={half} fall=1
meas tran cell_rise when v(pin)={half} rise=1
meas tran ref_rise when v(ref_in)={half} rise=1
meas tran double_rise when v(twice_in)={half} rise=1
echo "point 0 $&cell_fall $&ref_fall $&double_fall $&cell_rise $&ref_rise $&double_rise"
.endc
.end
"""


def test_pin_capacitance_against_a_second_simulation():
    """An sg13g2_inv_1 driving pin A of the mirror adder switches at the time
    it does into a capacitor of the characterised capacitance, and visibly
    later into twice that."""
    record, runner = mirror_runner()
    states = runner.pin("A")
    capacitance = sum(state["rise"] + state["fall"] for state in states) / (2 * len(states))
    assert 1e-15 < capacitance < 20e-15

    corner = runner.corner
    netlist = characterise.netlist_text("sprat_fa_mirror_1").replace(
        ".subckt sprat_fa_mirror_1", ".subckt sg13g2_fa_mirror_stub")
    deck = INVERTER_DECK.format(
        header=corner.header().rstrip(), vdd=corner.vdd, half=corner.vdd / 2,
        stdcells=kit.kit_file("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"),
        capacitance=f"{capacitance:.6g}", twice=f"{2 * capacitance:.6g}")
    folder = RUNS / "pin_second"
    output, _ = characterise.simulate(deck, netlist, folder, "pin second simulation")
    times = characterise.parse_points(output, ["0"], 6, "pin second simulation")["0"]
    cell_fall, ref_fall, double_fall, cell_rise, ref_rise, double_rise = times
    # input 50 % points of the driver
    start_fall, start_rise = 0.1e-9, 2.2e-9
    for cell, ref, double, start in ((cell_fall, ref_fall, double_fall, start_fall),
                                     (cell_rise, ref_rise, double_rise, start_rise)):
        assert cell - start == pytest.approx(ref - start, rel=0.1)
        assert double - start > 1.15 * (ref - start)
