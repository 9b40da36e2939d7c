# ------------------------------------------------------------------------------
# test_study.py: study bench stimulus, figures and cross-checks
# ------------------------------------------------------------------------------
import argparse
import json
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from sprat import corners, kit, spice, study
from ngspice_stub import fake_ngspice

VECTORS = [study.vector_bits(value, 3) for value in range(8)]


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("output", ["S", "CO"])
def test_significance_from_the_truth_table(output):
    pairs = study.significant(study.FULL[output], 3)
    assert len(pairs) == 32

    # counted again from the adder's own arithmetic
    def value(vector):
        total = sum(vector)
        return total % 2 if output == "S" else total // 2

    again = {(a, b) for a in VECTORS for b in VECTORS if a != b and value(a) != value(b)}
    assert pairs == again


def test_half_adder_significance():
    assert len(study.significant(study.HALF["S"], 2)) == 8
    assert len(study.significant(study.HALF["CO"], 2)) == 6


@pytest.mark.parametrize("inputs", [1, 2, 3])
def test_euler_circuit_visits_every_ordered_pair_once(inputs):
    walk = study.euler_circuit(inputs)
    count = 2 ** inputs
    pairs = list(zip(walk, walk[1:]))
    assert len(pairs) == count * (count - 1)
    assert len(set(pairs)) == len(pairs)
    assert all(a != b for a, b in pairs)
    assert walk[0] == walk[-1] == (0,) * inputs


def test_patterns_follow_table_three():
    vectors = study.pattern_vectors(3)
    assert len(vectors) == 9 * 8

    # pattern 1 is fh, fm, fl: A toggles each slot, B every second, CI every fourth
    first = vectors[:8]
    assert [v[0] for v in first] == [0, 1, 0, 1, 0, 1, 0, 1]
    assert [v[1] for v in first] == [0, 0, 1, 1, 0, 0, 1, 1]
    assert [v[2] for v in first] == [0, 0, 0, 0, 1, 1, 1, 1]

    # pattern 7 is fm, fmd, fl: fmd is fm a quarter of its period late
    seventh = vectors[48:56]
    assert [v[0] for v in seventh] == [0, 0, 1, 1, 0, 0, 1, 1]
    assert [v[1] for v in seventh] == [1, 0, 0, 1, 1, 0, 0, 1]


def test_timeline_edges():
    line = study.Timeline.build(3)
    assert line.starts[1] == study.SETTLE_NS
    assert line.power_end - line.power_start == 180
    assert line.vectors[line.euler_first] == (0, 0, 0)
    assert len(line.vectors) - line.euler_first - 1 == 56
    assert line.stop == pytest.approx(study.SETTLE_NS + 180 + 57 * 2.5)


def test_too_many_inputs_fail():
    with pytest.raises(study.StudyError, match="three columns"):
        study.pattern_vectors(4)


# ------------------------------------------------------------------------------
# Worst delay
# ------------------------------------------------------------------------------

def test_worst_in_both_orders():
    low_first = {("000", "001"): 80.0, ("001", "000"): 95.0}
    high_first = {("001", "000"): 95.0, ("000", "001"): 80.0}
    assert study.worst(low_first) == (95.0, "001", "000")
    assert study.worst(high_first) == (95.0, "001", "000")
    swapped = {("000", "001"): 95.0, ("001", "000"): 80.0}
    assert study.worst(swapped) == (95.0, "000", "001")


def test_worst_of_nothing_fails():
    with pytest.raises(study.StudyError, match="no delay"):
        study.worst({})


# ------------------------------------------------------------------------------
# Delay figure of the locked rows (DR-18)
# ------------------------------------------------------------------------------

KIT = {"S": 270.0, "CO": 259.0}


@pytest.mark.parametrize("worst, expected", [
    ({"S": 297.0, "CO": 200.0}, 1.1),
    ({"CO": 200.0, "S": 297.0}, 1.1),
    ({"S": 200.0, "CO": 284.9}, 284.9 / 259.0),
    ({"CO": 284.9, "S": 200.0}, 284.9 / 259.0),
])
def test_delay_figure_takes_the_larger_ratio_in_both_orders(worst, expected):
    assert study.delay_figure(worst, KIT) == pytest.approx(expected)
    assert study.delay_figure(worst, dict(reversed(list(KIT.items())))) == pytest.approx(expected)


def test_delay_figure_is_not_worst_over_worst():
    # S and CO each within the kit's, worst over worst passes too; CO alone
    # just past the kit's CO fails the row even though its worst is below the kit's S
    assert study.delay_figure({"S": 262.0, "CO": 265.0}, KIT) == pytest.approx(265.0 / 259.0)
    assert study.delay_figure({"S": 262.0, "CO": 265.0}, KIT) > 1.0


def test_delay_figure_just_past_and_at_the_bar():
    assert study.delay_figure({"S": 270.0, "CO": 259.0}, KIT) == pytest.approx(1.0)
    assert study.delay_figure({"S": 270.01, "CO": 259.0}, KIT) > 1.0
    assert study.delay_figure({"S": 270.0, "CO": 259.01}, KIT) > 1.0


@pytest.mark.parametrize("worst, bar, message", [
    ({"S": 200.0}, KIT, "do not match"),
    ({"S": 200.0, "CO": 200.0, "X": 1.0}, KIT, "do not match"),
    ({"S": 200.0, "CO": 200.0}, {}, "no bar"),
    ({"S": 200.0, "CO": 200.0}, {"S": 0.0, "CO": 259.0}, "0.0 ps"),
])
def test_delay_figure_of_garbled_figures_fails(worst, bar, message):
    with pytest.raises(study.StudyError, match=message):
        study.delay_figure(worst, bar)


def test_adders_group_prints_both_delay_ratios():
    names = [name for name, _, _ in study.GROUPS["adders"].delays]
    assert names == ["hybrid_delay_ratio", "mirror_delay_ratio"]


# ------------------------------------------------------------------------------
# Planted waveforms
# ------------------------------------------------------------------------------

INVERTER = study.Dut("inv", "planted_inv", ("A", "Y", "VDD", "VSS"), ("A",), {"Y": lambda bits: 1 - bits[0]})
PIN_DELAY = 30e-12
CELL_DELAY = 50e-12
EDGE = 20e-12


def planted(line, glitch_at=None, height=1.0, late=None):
    """Ideal waveforms of an inverter: the pin moves 30 ps after each vector starts, Y 50 ps later."""
    pin, out = [], []
    for index, vector in enumerate(line.vectors):
        start = line.starts[index] * 1e-9
        if index == 0:
            pin.append((0.0, vector[0]))
            out.append((0.0, 1 - vector[0]))
            continue
        before = line.vectors[index - 1][0]
        if vector[0] != before:
            delay = late[1] if late and index == late[0] else CELL_DELAY
            pin += [(start + PIN_DELAY, before), (start + PIN_DELAY + EDGE, vector[0])]
            out += [(start + PIN_DELAY + delay, 1 - before), (start + PIN_DELAY + delay + EDGE, 1 - vector[0])]
        elif index == glitch_at:
            level = 1 - vector[0]
            peak = level + (height if level == 0 else -height)
            out += [(start + 0.5e-9, level), (start + 0.52e-9, peak),
                    (start + 0.7e-9, peak), (start + 0.72e-9, level)]
    stop = line.stop * 1e-9
    pin.append((stop, line.vectors[-1][0]))
    out.append((stop, 1 - line.vectors[-1][0]))
    return {"inv_a": _volts(pin), "inv_y": _volts(out)}


def _volts(points):
    return [time for time, _ in points], [1.2 * level for _, level in points]


def quiet_vector(line):
    """A pattern vector at which A does not move."""
    for index in range(2, line.euler_first):
        if line.vectors[index] == line.vectors[index - 1]:
            return index
    raise AssertionError("no quiet vector")


def test_planted_delays_are_found():
    line = study.Timeline.build(1)
    result = study.analyse(INVERTER, planted(line), 1.2, line)
    matrix = result["delays"]["Y"]
    assert set(matrix) == {("0", "1"), ("1", "0")}
    for delay in matrix.values():
        assert delay == pytest.approx(CELL_DELAY * 1e12, abs=1e-6)
    assert result["glitches"]["Y"] == 0


def test_planted_glitch_is_counted():
    line = study.Timeline.build(1)
    result = study.analyse(INVERTER, planted(line, glitch_at=quiet_vector(line)), 1.2, line)
    assert result["glitches"]["Y"] == 1


def test_planted_bump_under_half_is_no_glitch():
    line = study.Timeline.build(1)
    result = study.analyse(INVERTER, planted(line, glitch_at=quiet_vector(line), height=0.45), 1.2, line)
    assert result["glitches"]["Y"] == 0


def test_slow_planted_pair_is_the_worst():
    line = study.Timeline.build(1)
    index = line.euler_first + 1
    result = study.analyse(INVERTER, planted(line, late=(index, 120e-12)), 1.2, line)
    delay, before, after = result["worst"]["Y"]
    assert delay == pytest.approx(120.0, abs=1e-6)
    assert (before, after) == ("0", "1")


def test_wrong_level_fails():
    line = study.Timeline.build(1)
    waves = planted(line)
    times, values = waves["inv_y"]
    waves["inv_y"] = (times, [1.2 - value for value in values])
    with pytest.raises(study.StudyError, match="ends vector 1"):
        study.analyse(INVERTER, waves, 1.2, line)


def test_output_too_late_fails():
    line = study.Timeline.build(1)
    index = line.euler_first + 1
    with pytest.raises(study.StudyError, match="settles within"):
        study.analyse(INVERTER, planted(line, late=(index, 2.4e-9)), 1.2, line)


# ------------------------------------------------------------------------------
# Missing and garbled output
# ------------------------------------------------------------------------------

GROUP = study.Group("one", "planted", (INVERTER,))


def printed_output():
    return "\n".join(f"{name} = 1.000000e+00" for name in study.figure_names(GROUP)) + "\n"


def test_printed_figures_parse():
    figures = study.parse_figures(printed_output(), study.figure_names(GROUP))
    assert figures["inv_total_fj"] == 1.0


def test_missing_figure_fails():
    output = printed_output().replace("inv_drivers_fj = 1.000000e+00\n", "")
    with pytest.raises(study.StudyError, match="missing figures: inv_drivers_fj"):
        study.parse_figures(output, study.figure_names(GROUP))


@pytest.mark.parametrize("text", ["1.0x+00", "nan", "inf", "="])
def test_garbled_figure_fails(text):
    output = printed_output().replace("inv_cell_fj = 1.000000e+00", f"inv_cell_fj = {text}")
    with pytest.raises(study.StudyError, match="inv_cell_fj"):
        study.parse_figures(output, study.figure_names(GROUP))


def test_repeated_figure_fails():
    with pytest.raises(study.StudyError, match="printed twice"):
        study.parse_figures(printed_output() * 2, study.figure_names(GROUP))


def write_waves(path, rows):
    path.write_text("\n".join(rows) + "\n")
    return path


def test_waves_parse(tmp_path):
    path = write_waves(tmp_path / "w.txt", [" time v(inv_a) v(inv_y)", "0 0 1.2", "1e-9 1.2 0"])
    waves = study.read_waves(path, ["inv_a", "inv_y"])
    assert waves["inv_y"] == ([0.0, 1e-9], [1.2, 0.0])


@pytest.mark.parametrize("rows, message", [
    ([" time v(inv_a)", "0 0", "1e-9 1.2"], "missing columns v\\(inv_y\\)"),
    ([" time v(inv_a) v(inv_y)", "0 0 1.2", "1e-9 1.2"], "line 3 has 2 values"),
    ([" time v(inv_a) v(inv_y)", "0 0 1.2", "1e-9 1.2 x"], "line 3 is not numeric"),
    ([" time v(inv_a) v(inv_y)", "0 0 1.2", "1e-9 1.2 nan"], "not finite"),
    ([" time v(inv_a) v(inv_y)", "1e-9 0 1.2", "0 1.2 0"], "does not increase"),
    ([], "no waveforms"),
])
def test_garbled_waves_fail(tmp_path, rows, message):
    path = write_waves(tmp_path / "w.txt", rows)
    with pytest.raises(study.StudyError, match=message):
        study.read_waves(path, ["inv_a", "inv_y"])


def test_missing_waves_fail(tmp_path):
    with pytest.raises(study.StudyError, match="cannot read waveforms"):
        study.read_waves(tmp_path / "none.txt", ["inv_a"])




def test_ngspice_exit_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, f"print({printed_output()!r})\nsys.exit(1)")
    with pytest.raises(study.StudyError, match="ngspice exited 1"):
        study.run_group(GROUP, "tt", build=tmp_path / "build", netlists=[], ngspice=ngspice)


def test_ngspice_without_waves_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, f"print({printed_output()!r})")
    with pytest.raises(study.StudyError, match="cannot read waveforms"):
        study.run_group(GROUP, "tt", build=tmp_path / "build", netlists=[], ngspice=ngspice)


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(study.StudyError, match="ngspice not found"):
        study.run_group(GROUP, "tt", build=tmp_path, netlists=[], ngspice="/nonexistent/ngspice")


def test_post_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert study.main(["post"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_post_with_empty_run_folder_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert study.main(["post"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_unknown_corner_fails():
    with pytest.raises(study.StudyError, match="unknown corner 'nokit' \\(the limits file has tt, ss\\)"):
        study.header("nokit")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no schematic of sprat_none_1"):
        study.schematic("sprat_none_1", root=tmp_path)


# ------------------------------------------------------------------------------
# Corners and runner
# ------------------------------------------------------------------------------





def test_header_from_the_limits_file():
    assert study.header("ss") == (".lib cornerMOSlv.lib mos_ss\n.temp 125\n.param vdd=1.08\n"
                                  ".include cells.spice\n")


def test_header_follows_the_limits_file(fast_corner):
    assert study.header("ff").startswith(".lib cornerMOSlv.lib mos_ff\n.temp -40\n.param vdd=1.32\n")
    with pytest.raises(study.StudyError, match="unknown corner 'tt'"):
        study.header("tt")


def test_run_folder_is_prepared_by_the_shared_runner(tmp_path):
    ngspice = fake_ngspice(tmp_path, f"print({printed_output()!r})")
    build = tmp_path / "build"
    stale = build / "ss" / "one" / "stale.txt"
    stale.parent.mkdir(parents=True)
    stale.write_text("from the last run\n")
    with pytest.raises(study.StudyError, match="cannot read waveforms"):
        study.run_group(GROUP, "ss", build=build, netlists=["* planted"], ngspice=ngspice)

    folder = build / "ss" / "one"
    assert not stale.exists()
    spiceinit = (folder / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in spiceinit and "set rndseed=1" in spiceinit
    deck = (folder / "run.sp").read_text().splitlines()
    assert deck[0] == "sprat adder study: planted"
    assert deck[1:5] == [".lib cornerMOSlv.lib mos_ss", ".temp 125", ".param vdd=1.08",
                         ".include cells.spice"]
    assert (folder / "cells.spice").read_text() == "* planted\n"
    assert "inv_total_fj" in (folder / "stdout.log").read_text()


def test_unknown_corner_leaves_the_last_run(tmp_path):
    ngspice = fake_ngspice(tmp_path, f"print({printed_output()!r})")
    stale = tmp_path / "nokit" / "one" / "stdout.log"
    stale.parent.mkdir(parents=True)
    stale.write_text("last run\n")
    with pytest.raises(study.StudyError, match="unknown corner 'nokit'"):
        study.run_group(GROUP, "nokit", build=tmp_path, netlists=[], ngspice=ngspice)
    assert stale.read_text() == "last run\n"


def test_corner_choices_come_from_the_limits_file(fast_corner, capsys):
    with pytest.raises(SystemExit, match="2"):
        study.main(["report", "--corner", "tt"])
    error = capsys.readouterr().err
    assert "{ff}" in error and "invalid choice: 'tt'" in error


def test_missing_limits_file_fails_from_command_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(corners, "LIMITS", tmp_path / "none.toml")
    assert study.main(["report"]) == 1
    assert "study: cannot read" in capsys.readouterr().err


class Pool(ThreadPoolExecutor):
    sizes = []

    def __init__(self, max_workers):
        self.sizes.append(max_workers)
        super().__init__(max_workers=max_workers)


@pytest.mark.parametrize("cores, expected", [(1, 1), (2, 2), (3, 3), (4, 4), (5, 4), (16, 4)])
def test_pool_follows_the_affinity(tmp_path, monkeypatch, cores, expected):
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: set(range(cores)))
    monkeypatch.setattr(study.os, "cpu_count", lambda: 64)
    monkeypatch.setattr(study, "ThreadPoolExecutor", Pool)
    monkeypatch.setattr(study, "BUILD", tmp_path)
    monkeypatch.setattr(study, "extract", lambda cells: None)
    monkeypatch.setattr(study, "run_group", lambda *args, **options: {"cells": {}, "ratios": {}})
    Pool.sizes = []
    args = argparse.Namespace(group=None, corner="tt", mode="extracted", ngspice="ngspice")
    assert study.run(args) == 0
    assert Pool.sizes == [expected]
    assert json.loads((tmp_path / "tt" / "results.json").read_text()).keys() == study.GROUPS.keys()


# ------------------------------------------------------------------------------
# Committed deck and kit composite
# ------------------------------------------------------------------------------

def test_committed_deck_is_generated():
    assert study.DECK.read_text() == study.deck_text(study.GROUPS["adders"])


def test_deck_prints_the_ratio():
    deck = study.DECK.read_text()
    assert "print energy_ratio" in deck
    assert "let energy_ratio = hyb_total_fj / mirror_total_fj" in deck


def kit_pins(cell):
    text = kit.kit_file("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").read_text()
    return study.subckt_text(text, cell, "kit").split("\n", 1)[0].split()[2:]


def canonical(cells, ports):
    """Cells as (type, {pin: net}) with each inner net named by the cell that drives it."""
    names = {port: port for port in ports}
    pending = list(cells)
    while pending:
        for cell in pending:
            kind, pins = cell
            inputs = {pin: net for pin, net in pins.items() if pin not in ("X", "Y")}
            if all(net in names for net in inputs.values()):
                output = pins.get("X", pins.get("Y"))
                label = f"{kind}({','.join(f'{pin}={names[net]}' for pin, net in sorted(inputs.items()))})"
                names.setdefault(output, label)
                pending.remove(cell)
                break
        else:
            raise AssertionError("the netlist has a loop or an undriven net")
    return sorted((kind, tuple(sorted((pin, names[net]) for pin, net in pins.items()))) for kind, pins in cells)


def composite_cells(text):
    cells = []
    for line in text.splitlines()[1:-1]:
        words = line.split()
        kind = words[-1]
        pins = [pin for pin in kit_pins(kind) if pin not in ("VDD", "VSS")]
        cells.append((kind, dict(zip(pins, words[1:1 + len(pins)]))))
    return cells


@pytest.mark.parametrize("top, ports, composite", [
    ("kit_fa", ("A", "B", "CI", "S", "CO"), study.KIT_ADDER),
    ("kit_ha", ("A", "B", "S", "CO"), study.KIT_HALF_ADDER),
])
def test_kit_composite_is_the_yosys_mapping(tmp_path, top, ports, composite):
    assert shutil.which("yosys"), "yosys not found on PATH"
    liberty = kit.kit_file("libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
    source = study.ROOT / "benches" / "study" / "kit_adders.v"
    netlist = tmp_path / "mapped.json"
    script = (f"read_verilog {source}; synth -top {top}; abc -liberty {liberty}; opt_clean; "
              f"write_json {netlist}")
    run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                         env={"PATH": study.os.environ["PATH"], "TMPDIR": "/tmp", "HOME": str(tmp_path)})
    assert run.returncode == 0, run.stderr[-2000:]

    module = json.loads(netlist.read_text())["modules"][top]
    bits = {bits[0]: name for name, port in module["ports"].items() for bits in [port["bits"]]}
    mapped = [(cell["type"], {pin: bits.get(net[0], f"n{net[0]}") for pin, net in cell["connections"].items()})
              for cell in module["cells"].values()]
    assert canonical(mapped, ports) == canonical(composite_cells(composite), ports)


# ------------------------------------------------------------------------------
# Against hand calculation and a second simulation
# ------------------------------------------------------------------------------

HAND = """.subckt study_hand A Y VDD VSS
CA A  VSS 50f
X1 Y  A   VDD VSS sg13g2_inv_1
CY Y  VSS 200f
.ends"""

HAND_DUT = study.Dut("hand", "study_hand", ("A", "Y", "VDD", "VSS"), ("A",), {"Y": lambda bits: 1 - bits[0]})
HAND_GROUP = study.Group("hand", "hand calculation", (HAND_DUT,))


def kit_ready():
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    kit.kit_file("libs.tech/ngspice/.spiceinit")


@pytest.fixture(scope="module")
def hand_run(tmp_path_factory):
    kit_ready()
    build = tmp_path_factory.mktemp("hand")
    inverter = study.schematic("sg13g2_inv_1")
    results = study.run_group(HAND_GROUP, "tt", build=build, netlists=[HAND, inverter])
    return results["cells"]["hand"], build / "tt" / "hand"


def test_energy_matches_hand_calculation(hand_run):
    cell, _ = hand_run

    # A rises 20 times and falls 20 times over the nine patterns (4 + 4 + 2 + 2 + 1 + 1 + 2 + 2 + 2)
    rises, vdd = 20, 1.2

    # the driver charges the 50 fF pin capacitor and the inverter's gate (about 2 fF)
    assert cell["charge_fc"]["A"] == pytest.approx(rises * 52e-15 * vdd * 1e15, rel=0.10)
    assert cell["energy_fj"]["drivers"] == pytest.approx(rises * 52e-15 * vdd ** 2 * 1e15, rel=0.10)

    # Y rises 20 times into 200 fF and the four load gates (about 10 fF)
    assert cell["energy_fj"]["cell"] == pytest.approx(rises * 210e-15 * vdd ** 2 * 1e15, rel=0.10)


SECOND = """sprat study test: one A cycle through the same driver, cell and loads
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.20
.include cells.spice
.subckt study_drive IN OUT VDD VSS
X1 MID IN  VDD VSS sg13g2_inv_1
X2 OUT MID VDD VSS sg13g2_inv_1
.ends
VDD   vdd   0 {vdd}
VCELL cell  0 {vdd}
VLOAD load  0 {vdd}
VIN in 0 pwl(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0)
XDRV in a vdd 0 study_drive
XDUT a y cell 0 study_hand
XL1 l1 y load 0 sg13g2_inv_1
XL2 l2 y load 0 sg13g2_inv_1
XL3 l3 y load 0 sg13g2_inv_1
XL4 l4 y load 0 sg13g2_inv_1
.control
set num_threads=1
tran 1p 7n 0 1p
meas tran rise_ps trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran fall_ps trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
meas tran q_cell integ i(VCELL) from=0.5n to=6.9n
meas tran q_load integ i(VLOAD) from=0.5n to=6.9n
let a_rise_ps = rise_ps * 1e12
let a_fall_ps = fall_ps * 1e12
let cycle_cell_fj = -q_cell * 1.2e15
let cycle_loads_fj = -q_load * 1.2e15
print a_rise_ps
print a_fall_ps
print cycle_cell_fj
print cycle_loads_fj
.endc
.end
"""


@pytest.fixture(scope="module")
def second_run(tmp_path_factory):
    kit_ready()
    folder = tmp_path_factory.mktemp("second")
    shutil.copy(kit.kit_file("libs.tech/ngspice/.spiceinit"), folder / ".spiceinit")
    (folder / "cells.spice").write_text(HAND + "\n" + study.schematic("sg13g2_inv_1") + "\n")
    (folder / "second.sp").write_text(SECOND)
    env = dict(study.os.environ, PDK_ROOT=str(kit.pdk_root()), PDK=kit.KIT)
    run = subprocess.run(["ngspice", "-b", "second.sp"], cwd=folder, env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr[-2000:]
    return study.parse_figures(run.stdout, ["a_rise_ps", "a_fall_ps", "cycle_cell_fj", "cycle_loads_fj"])


def test_delay_matches_second_simulation(hand_run, second_run):
    cell, _ = hand_run
    second = second_run

    # Y falls on A's rise and rises on A's fall, and the two differ by far more than the tolerance
    delays = cell["delays_ps"]["Y"]
    assert abs(second["a_rise_ps"] - second["a_fall_ps"]) > 0.1 * second["a_rise_ps"]
    assert delays["0>1"] == pytest.approx(second["a_rise_ps"], rel=0.02)
    assert delays["1>0"] == pytest.approx(second["a_fall_ps"], rel=0.02)


def test_area_bound_is_the_kit_composite():
    import tomllib
    lef = kit.stdcell_lef().read_text()
    sizes = {name: (float(width), float(height))
             for name, width, height in re.findall(r"^MACRO (\S+)\s.*?^\s+SIZE (\S+) BY (\S+) ;", lef, re.S | re.M)}
    cells = ["sg13g2_and2_1", "sg13g2_a21o_1", "sg13g2_xor2_1", "sg13g2_xor2_1"]
    area = sum(sizes[cell][0] * sizes[cell][1] for cell in cells)
    assert [line.split()[-1] for line in study.KIT_ADDER.splitlines()[1:-1]] == [
        "sg13g2_xor2_1", "sg13g2_and2_1", "sg13g2_a21o_1", "sg13g2_xor2_1"]

    limits = tomllib.loads((study.ROOT / "signoff" / "sprat.limits.toml").read_text())
    goal = [goal for goal in limits["goal"] if goal["figure"] == "sprat_fa_hyb_1.area_um2"]
    assert goal[0]["max"] == pytest.approx(area, abs=1e-6)


def test_loads_match_second_simulation(hand_run, second_run):
    cell, _ = hand_run

    # the nine patterns hold 20 whole cycles of A, each as the single cycle of the second run
    assert cell["energy_fj"]["loads"] == pytest.approx(20 * second_run["cycle_loads_fj"], rel=0.05)
    assert cell["energy_fj"]["cell"] == pytest.approx(20 * second_run["cycle_cell_fj"], rel=0.05)


def test_power_and_pdp_from_figures(tmp_path):
    printed = {name: 0.0 for name in study.figure_names(GROUP)}
    printed.update(study_vdd_v=1.2, inv_cell_fj=900.0, inv_drivers_fj=360.0, inv_total_fj=1260.0)
    output = "\n".join(f"{name} = {value:e}" for name, value in printed.items())
    line = study.Timeline.build(1)
    times_a, volts_a = planted(line)["inv_a"]
    times_y, volts_y = planted(line)["inv_y"]
    assert times_a == times_y or len(times_a) == len(times_y)
    merged = sorted(set(times_a) | set(times_y))
    rows = [" time v(inv_a) v(inv_y)"]
    for time in merged:
        rows.append(f"{time:.15e} {study.value_at(times_a, volts_a, time):.6f} "
                    f"{study.value_at(times_y, volts_y, time):.6f}")
    path = write_waves(tmp_path / "waves.txt", rows)

    results = study.figures(GROUP, output, path)
    cell = results["cells"]["inv"]

    # 1260 fJ over 180 ns is 7 uW; times the 50 ps worst delay, 0.35 fJ
    assert cell["power_uw"] == pytest.approx(7.0)
    assert cell["pdp_fj"] == pytest.approx(0.35, rel=1e-4)


def test_label_that_is_no_vector_name_fails():
    with pytest.raises(study.StudyError, match="label 'hyb-1'"):
        study.Dut("hyb-1", "sprat_fa_hyb_1", study.ADDER_PORTS, ("A", "B", "CI"), study.FULL)


def test_simple_table():
    table = study.simple_table([["cell", "fJ"], ["sprat_fa_hyb_1", "1257"], ["kit", ""]])
    lines = table.splitlines()
    assert lines[0] == lines[2] == lines[-1] == "==============  ===="
    assert lines[3] == "sprat_fa_hyb_1  1257"


def test_simple_table_without_first_word_fails():
    with pytest.raises(study.StudyError, match="first column"):
        study.simple_table([["cell", "fJ"], ["", "1257"]])
