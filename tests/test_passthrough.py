# ------------------------------------------------------------------------------
# test_passthrough.py: pass-through bench, figures and a second simulation
# ------------------------------------------------------------------------------
import re
import shutil
from pathlib import Path

import pytest

from sprat import corners, kit, libread, passthrough, records, spice

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
TT_FIXTURE = ROOT / "tests" / "cases" / "liberty" / "sprat_tt_fixture.lib"
MUX = "sprat_mux2_tg_1"


def case_of(cell, pin, **side):
    record = records.load(cell, CELLS)
    for case in passthrough.cases(record):
        if case.pin == pin and dict(case.side) == side:
            return case
    raise AssertionError(f"no case {cell} {pin} {side}")


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def test_side_states_of_every_pass_through_cell():
    found = {}
    for record in records.load_all(CELLS):
        for case in passthrough.cases(record):
            found.setdefault(record.name, []).append((case.pin, case.output, case.side_text, case.high))
    assert found == {
        "sprat_fa_hyb_1": [("A", "CO", "B=0 CI=1", 1), ("A", "CO", "B=1 CI=0", 1),
                           ("CI", "CO", "A=0 B=1", 1), ("CI", "CO", "A=1 B=0", 1)],
        "sprat_mux2_tg_1": [("D0", "Y", "D1=0 S=0", 1), ("D0", "Y", "D1=1 S=0", 1),
                            ("D1", "Y", "D0=0 S=1", 1), ("D1", "Y", "D0=1 S=1", 1)],
        "sprat_xnor2_hyb_1": [("A", "Y", "B=0", 0), ("A", "Y", "B=1", 1)],
    }


@pytest.mark.parametrize("high, pin_edge, output_edge", [(1, "rise", "rise"), (1, "fall", "fall"),
                                                         (0, "rise", "fall"), (0, "fall", "rise")])
def test_edges_through_the_cell(high, pin_edge, output_edge):
    case = passthrough.Case("cell", "A", "Y", (("B", 0),), high)
    assert case.output_edge(pin_edge) == output_edge
    assert case.pin_edge(output_edge) == pin_edge


def test_record_without_a_passing_state_fails(tmp_path):
    folder = tmp_path / "test_and2"
    folder.mkdir()
    (folder / "cell.toml").write_text('description = "and"\nports = ["A", "B", "Y", "VDD", "VSS"]\nsites = 2\n'
                                      '[pass_through]\noutputs = ["Y"]\ninputs = ["B"]\n[function]\nY = "A"\n')
    with pytest.raises(passthrough.PassError, match="no side state passes an input to an output"):
        passthrough.cases(records.load("test_and2", tmp_path))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def thresholds(lower, upper, derate="1"):
    return libread.parse(f"library (x) {{ slew_lower_threshold_pct_rise : {lower}; "
                         f"slew_upper_threshold_pct_rise : {upper}; slew_derate_from_library : {derate}; }}", "x.lib")


def test_ramp_from_the_slew_thresholds():
    assert passthrough.ramp_ns(libread.kit_library("tt"), 0.3294) == pytest.approx(0.549)
    assert passthrough.ramp_ns(thresholds(10, 90), 0.4) == pytest.approx(0.5)
    assert passthrough.ramp_ns(thresholds(20, 80, "0.5"), 0.3) == pytest.approx(1.0)


@pytest.mark.parametrize("lower, upper, derate", [(80, 20, 1), (20, 101, 1), (20, 80, 0)])
def test_bad_slew_thresholds_fail(lower, upper, derate):
    with pytest.raises(passthrough.PassError, match="slew thresholds"):
        passthrough.ramp_ns(thresholds(lower, upper, derate), 0.3)


def test_deck_of_a_negative_case():
    case = case_of("sprat_xnor2_hyb_1", "A", B=0)
    text = passthrough.deck_text(case, corners.get("tt"), ("A", "B", "Y", "VDD", "VSS"),
                                 ("Y", "A", "VDD", "VSS"), 0.549)
    assert text.splitlines()[0] == "sprat pass-through bench: sprat_xnor2_hyb_1 A to Y with B=0"
    assert ".lib cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd=1.20\n.include cells.spice\n" in text
    assert "VRAMP ramp 0 pwl(0 0 1n 0 1.549n {vdd} 41n {vdd} 41.549n 0)" in text
    assert "XDRV_100 pin_100 ramp vdd 0 sg13g2_inv_1" in text
    assert "XDUT_100 pin_100 0 out_100 vdd 0 sprat_xnor2_hyb_1" in text
    assert "CLOAD_300 out_300 0 300f" in text

    # a rising ramp pulls A low, and with B low that raises Y
    assert "meas tran m_delay_10_rise trig v(ramp) val=0.6 rise=1 targ v(out_10) val=0.6 rise=1\n" in text
    assert ("meas tran m_delay_10_fall trig v(ramp) val=0.6 fall=1 targ v(out_10) val=0.6 fall=1 td=41n\n"
            in text)
    assert all(f"print {name}\n" in text for name in passthrough.figure_names())


def test_deck_at_the_slow_corner():
    case = case_of(MUX, "D1", D0=1, S=1)
    text = passthrough.deck_text(case, corners.get("ss"), ("D0", "D1", "S", "Y", "VDD", "VSS"),
                                 ("Y", "A", "VDD", "VSS"), 0.549)
    assert ".lib cornerMOSlv.lib mos_ss\n.temp 125\n.param vdd=1.08\n" in text
    assert "XDUT_10 vdd pin_10 vdd out_10 vdd 0 sprat_mux2_tg_1" in text
    assert "val=0.54 rise=1 targ v(out_10) val=0.54 fall=1\n" in text


def test_ports_that_do_not_match_fail():
    case = case_of(MUX, "D0", D1=0, S=0)
    with pytest.raises(passthrough.PassError, match="ports D0 D1 SEL Y VDD VSS of sprat_mux2_tg_1 do not match"):
        passthrough.deck_text(case, corners.get("tt"), ("D0", "D1", "SEL", "Y", "VDD", "VSS"),
                              ("Y", "A", "VDD", "VSS"), 0.549)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(passthrough.PassError, match=r"sg13g2_inv_1.spice is missing \(signoff extract "
                                                    r"signoff/sprat.toml sg13g2_inv_1\)"):
        passthrough.subckt(tmp_path, "sg13g2_inv_1")
    (tmp_path / "sg13g2_inv_1.spice").write_text(".subckt sg13g2_inv_2 Y A VDD VSS\n.ends\n")
    with pytest.raises(passthrough.PassError, match="no subcircuit sg13g2_inv_1"):
        passthrough.subckt(tmp_path, "sg13g2_inv_1")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(case, **changed):
    values = {}
    for load in passthrough.LOADS_FF:
        values.update({f"delay_{load}_rise": 200e-12, f"delay_{load}_fall": 150e-12,
                       f"level_{load}_start": 1.2 * case.high, f"level_{load}_first": 1.2 * (1 - case.high),
                       f"level_{load}_second": 1.2 * case.high})
    values.update(changed)
    return values


def test_judged_delays_in_ps():
    case = case_of(MUX, "D0", D1=0, S=0)
    delays = passthrough.judge(case, figures(case, delay_100_fall=321e-12), 1.2)
    assert delays == {"rise": {10: pytest.approx(200), 100: pytest.approx(200), 300: pytest.approx(200)},
                      "fall": {10: pytest.approx(150), 100: pytest.approx(321), 300: pytest.approx(150)}}


@pytest.mark.parametrize("name, value, passes", [
    ("level_100_first", 0.119, True), ("level_100_first", 0.121, False),
    ("level_300_start", 1.081, True), ("level_300_start", 1.079, False),
    ("level_10_second", 1.319, True), ("level_10_second", 1.321, False),
    ("delay_10_rise", 1e-15, True), ("delay_10_rise", 0.0, False), ("delay_10_rise", -5e-12, False),
    ("delay_300_fall", 39.999e-9, True), ("delay_300_fall", 40.001e-9, False),
])
def test_judge_limits(name, value, passes):
    case = case_of(MUX, "D0", D1=0, S=0)
    values = figures(case, **{name: value})
    if passes:
        passthrough.judge(case, values, 1.2)
    else:
        with pytest.raises(passthrough.PassError, match=case.label):
            passthrough.judge(case, values, 1.2)


def test_swapped_levels_fail():
    case = case_of("sprat_xnor2_hyb_1", "A", B=1)
    other = case_of("sprat_xnor2_hyb_1", "A", B=0)
    with pytest.raises(passthrough.PassError, match="at the start check"):
        passthrough.judge(case, figures(other), 1.2)


def test_missing_measurement_fails():
    names = passthrough.figure_names()
    output = "\n".join(f"{name} = 1.0e-10" for name in names if name != "delay_300_rise")
    output += "\nError: measure  m_delay_300_rise  (TARG) : out of interval\n"
    with pytest.raises(spice.SpiceError, match="missing figures: delay_300_rise"):
        spice.parse_figures(output, names, "case")


def test_unparsed_measurement_fails():
    names = passthrough.figure_names()
    output = "\n".join(f"{name} = {'failed' if name == 'level_10_start' else '1.0e-10'}" for name in names)
    with pytest.raises(spice.SpiceError, match="'level_10_start' is not a number"):
        spice.parse_figures(output, names, "case")


def by_delay(case, edge, load, delay):
    return delay / 100.0


def test_greatest_ratio_in_both_orders():
    high = case_of(MUX, "D0", D1=1, S=0)
    low = case_of(MUX, "D0", D1=0, S=0)
    first = {"rise": {10: 200.0}, "fall": {10: 150.0}}
    second = {"rise": {10: 180.0}, "fall": {10: 151.0}}
    for measured in ([(high, first), (low, second)], [(low, second), (high, first)]):
        greatest = passthrough.worst(measured, by_delay)
        assert greatest[("D0", "rise", 10)] == (2.0, 200.0, high)
        assert greatest[("D0", "fall", 10)] == (1.51, 151.0, low)


def test_ratio_not_delay_picks_the_side():
    # the faster side state has the greater ratio where its summed delay is smaller
    slow = case_of(MUX, "D0", D1=1, S=0)
    fast = case_of(MUX, "D0", D1=0, S=0)
    summed = {slow: 250.0, fast: 100.0}
    ratio = lambda case, edge, load, delay: delay / summed[case]
    measured = [(slow, {"rise": {10: 200.0}}), (fast, {"rise": {10: 150.0}})]
    for order in (measured, measured[::-1]):
        assert passthrough.worst(order, ratio)[("D0", "rise", 10)] == (1.5, 150.0, fast)


def test_equal_ratios_keep_the_first_side():
    one, other = case_of(MUX, "D0", D1=1, S=0), case_of(MUX, "D0", D1=0, S=0)
    delays = {"rise": {10: 200.0}}
    assert passthrough.worst([(one, delays), (other, delays)], by_delay)[("D0", "rise", 10)][2] == one
    assert passthrough.worst([(other, delays), (one, delays)], by_delay)[("D0", "rise", 10)][2] == other


@pytest.mark.parametrize("total, passes", [(0.001, True), (0.0, False), (-1.0, False)])
def test_summed_delay_must_be_positive(monkeypatch, total, passes):
    record = records.load(MUX, CELLS)
    measured = [(case, {edge: {10: 100.0} for edge in passthrough.EDGES}) for case in passthrough.cases(record)]
    monkeypatch.setattr(passthrough, "summed", lambda *arguments: total)
    if passes:
        found = passthrough.rows(record, measured, None, None, 0.3294, loads=(10,))
        assert [row["ratio"] for row in found] == [100000.0] * 4
    else:
        with pytest.raises(passthrough.PassError, match="summed Liberty delay is"):
            passthrough.rows(record, measured, None, None, 0.3294, loads=(10,))


def test_missing_delay_fails(monkeypatch):
    monkeypatch.setattr(passthrough, "summed", lambda *arguments: 80.0)
    record = records.load(MUX, CELLS)
    measured = [(case, {"rise": {10: 100.0}, "fall": {10: 90.0}}) for case in passthrough.cases(record)
                if case.pin == "D0"]
    with pytest.raises(passthrough.PassError, match="sprat_mux2_tg_1: no delay measured for D1 rise at 10 fF"):
        passthrough.rows(record, measured, None, None, 0.3294, loads=(10,))


# ------------------------------------------------------------------------------
# Summed Liberty delay
# ------------------------------------------------------------------------------

def fixture_delay(number, edge, slew, load):
    base = 0.02 * (number + 1) + (0.01 if edge == "fall" else 0.0)
    return base + 0.2 * slew + 4.0 * load + 0.5 * slew * load


def test_summed_delay_by_hand():
    # the kit's sg13g2_inv_1 at 0.3294 ns (row 4) into the fixture's 1.5 fF on D0, between its
    # 1 fF and 23.4 fF columns; the mux's D0 arc is the fixture's arc 0
    share = 0.0005 / 0.0224
    driver = 0.06145 + (0.213087 - 0.06145) * share
    transition = 0.0585181 + (0.1676 - 0.0585181) * share
    expected = (driver + fixture_delay(0, "rise", transition, 0.1)) * 1000
    case = case_of(MUX, "D0", D1=0, S=0)
    found = passthrough.summed(case, "rise", 100, libread.read(TT_FIXTURE), libread.kit_library("tt"), 0.3294)
    assert found == pytest.approx(expected, abs=1e-6)


def test_summed_delay_of_an_inverting_side_uses_the_falling_driver():
    share = 0.0005 / 0.0224
    driver = 0.0639681 + (0.20284 - 0.0639681) * share
    transition = 0.0529507 + (0.145053 - 0.0529507) * share
    expected = (driver + fixture_delay(0, "rise", transition, 0.01)) * 1000
    case = case_of("sprat_xnor2_hyb_1", "A", B=0)
    found = passthrough.summed(case, "rise", 10, libread.read(TT_FIXTURE), libread.kit_library("tt"), 0.3294)
    assert found == pytest.approx(expected, abs=1e-6)


def faulty(tmp_path, old, new):
    text = TT_FIXTURE.read_text()
    start = text.index(f"cell ({MUX})")
    path = tmp_path / "faulty.lib"
    path.write_text(text[:start] + text[start:].replace(old, new, 1))
    return libread.read(path)


def test_pin_without_capacitance_fails(tmp_path):
    library = faulty(tmp_path, "capacitance : 0.0015;", "")
    with pytest.raises(libread.LibertyError, match="faulty.lib: cell sprat_mux2_tg_1: pin D0 has no capacitance"):
        passthrough.check_liberty(records.load(MUX, CELLS), library)


def test_arc_without_default_group_fails(tmp_path):
    library = faulty(tmp_path, 'related_pin : "D1";\n        timing_sense : positive_unate;\n'
                               '        timing_type : combinational;\n        cell_rise',
                     'related_pin : "D1";\n        timing_sense : positive_unate;\n'
                     '        timing_type : combinational;\n        when : "S";\n        cell_rise')
    with pytest.raises(libread.LibertyError, match="faulty.lib: cell sprat_mux2_tg_1: no timing group from D1 to Y "
                                                   "without a condition"):
        passthrough.check_liberty(records.load(MUX, CELLS), library)


# ------------------------------------------------------------------------------
# Simulation against a second, independent one
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    # the kit's schematic inverter stands in for the extracted one, so the bench is checked
    # whether or not sg13g2_inv_1 has been extracted yet
    folder = tmp_path_factory.mktemp("netlists")
    source = kit.kit_file("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").read_text()
    inverter = re.search(r"^\.subckt sg13g2_inv_1 .*?^\.ends", source, re.S | re.M | re.I)
    assert inverter, "no sg13g2_inv_1 in the kit's netlist"
    (folder / "sg13g2_inv_1.spice").write_text(inverter.group(0) + "\n")
    extracted = ROOT / "build" / "extracted" / f"{MUX}.spice"
    assert extracted.is_file(), f"{extracted} is missing (signoff extract signoff/sprat.toml {MUX})"
    shutil.copy(extracted, folder)
    return folder


@pytest.fixture(scope="module")
def bench(netlists, tmp_path_factory):
    build = tmp_path_factory.mktemp("bench")
    return passthrough.run("tt", TT_FIXTURE, extracted=netlists, build=build, cells=[MUX])


def test_bench_results(bench):
    rows = bench["cells"][MUX]
    assert [(row["pin"], row["edge"], row["load_ff"]) for row in rows] == \
        [(pin, edge, load) for pin in ("D0", "D1") for edge in ("rise", "fall") for load in (10, 100, 300)]
    assert bench["liberty_sha256"] == passthrough.digest(TT_FIXTURE)
    assert bench["slew_ns"] == 0.3294
    library, kit_library = libread.read(TT_FIXTURE), libread.kit_library("tt")
    for row in rows:
        side = dict((word.split("=")[0], int(word.split("=")[1])) for word in row["side"].split())
        case = case_of(MUX, row["pin"], **side)
        assert row["summed_ps"] == pytest.approx(passthrough.summed(case, row["edge"], row["load_ff"], library,
                                                                    kit_library, 0.3294), abs=0.01)
        assert row["ratio"] == pytest.approx(row["real_ps"] / row["summed_ps"], abs=1e-4)

    # a larger load is slower
    for pin in ("D0", "D1"):
        for edge in ("rise", "fall"):
            delays = [row["real_ps"] for row in rows if (row["pin"], row["edge"]) == (pin, edge)]
            assert delays == sorted(delays) and delays[0] < delays[-1] / 2


SECOND = """second simulation of one pass-through figure
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.20
.include cells.spice
VSUPPLY supply 0 1.2
* 0.3294 ns from 20 % to 80 % is 0.549 ns rail to rail
VIN in 0 pwl(0 0 2n 0 2.549n 1.2 20n 1.2 20.549n 0)
XINV_RISE d0_rise in supply 0 sg13g2_inv_1
XMUX_RISE d0_rise {rise_d1} 0 y_rise supply 0 sprat_mux2_tg_1
CRISE y_rise 0 100f
XINV_FALL d0_fall in supply 0 sg13g2_inv_1
XMUX_FALL d0_fall {fall_d1} 0 y_fall supply 0 sprat_mux2_tg_1
CFALL y_fall 0 100f
.control
set wr_singlescale
set wr_vecnames
tran 1p 38n 0 3p
wrdata second.txt v(in) v(y_rise) v(y_fall)
.endc
.end
"""


def crossing(times, values, after, rising):
    for index in range(len(times) - 1):
        if times[index] < after:
            continue
        low, high = values[index], values[index + 1]
        if (low < 0.6 <= high) if rising else (low >= 0.6 > high):
            return times[index] + (0.6 - low) * (times[index + 1] - times[index]) / (high - low)
    raise AssertionError("no crossing")


def test_figure_matches_second_simulation(bench, netlists, tmp_path):
    rows = {(row["pin"], row["edge"], row["load_ff"]): row for row in bench["cells"][MUX]}
    rise, fall = rows[("D0", "rise", 100)], rows[("D0", "fall", 100)]
    levels = {edge: "supply" if "D1=1" in row["side"] else "0" for edge, row in (("rise", rise), ("fall", fall))}

    folder = spice.prepare(tmp_path / "second")
    for name in ("sg13g2_inv_1", MUX):
        shutil.copy(netlists / f"{name}.spice", folder)
    (folder / "cells.spice").write_text(f".include sg13g2_inv_1.spice\n.include {MUX}.spice\n")
    (folder / "second.sp").write_text(SECOND.format(rise_d1=levels["rise"], fall_d1=levels["fall"]))
    spice.run("second.sp", folder, "second")
    rows_text = (folder / "second.txt").read_text().split("\n")
    columns = list(zip(*[[float(word) for word in line.split()] for line in rows_text[1:] if line.strip()]))
    times, ramp, y_rise, y_fall = columns

    # the ramp rises at 2 ns, pulling D0 and Y low, and falls at 20 ns, raising them
    fall_ps = (crossing(times, y_fall, 2e-9, False) - crossing(times, ramp, 2e-9, True)) * 1e12
    rise_ps = (crossing(times, y_rise, 20e-9, True) - crossing(times, ramp, 20e-9, False)) * 1e12
    assert abs(rise_ps - fall_ps) > 0.05 * rise_ps
    assert rise["real_ps"] == pytest.approx(rise_ps, rel=0.01, abs=1.0)
    assert fall["real_ps"] == pytest.approx(fall_ps, rel=0.01, abs=1.0)


def test_unknown_cell_fails(netlists, tmp_path):
    with pytest.raises(passthrough.PassError, match="not pass-through cells: sprat_ha_1"):
        passthrough.run("tt", TT_FIXTURE, extracted=netlists, build=tmp_path, cells=["sprat_ha_1"])


def test_liberty_without_timing_fails_before_simulating(netlists, tmp_path, capsys):
    liberty = tmp_path / "bare.lib"
    liberty.write_text((ROOT / "tests" / "cases" / "liberty" / "small.lib").read_text())
    assert passthrough.main(["--liberty", str(liberty), "--extracted", str(netlists),
                             "--out", str(tmp_path / "out")]) == 1
    assert "bare.lib: no cell sprat_" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_missing_driver_netlist_fails_the_run(tmp_path, capsys):
    shutil.copy(ROOT / "build" / "extracted" / f"{MUX}.spice", tmp_path)
    assert passthrough.main(["--liberty", str(TT_FIXTURE), "--extracted", str(tmp_path), "--cell", MUX,
                             "--out", str(tmp_path / "out")]) == 1
    assert "sg13g2_inv_1.spice is missing" in capsys.readouterr().err
    assert not (tmp_path / "out" / "tt" / passthrough.RESULTS).exists()
