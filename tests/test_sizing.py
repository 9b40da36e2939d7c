# ------------------------------------------------------------------------------
# test_sizing.py: candidate list, choice, pool and committed schematics
# ------------------------------------------------------------------------------
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from sprat import corners, sizing, spice, study


def test_candidate_names_are_unique():
    names = [candidate.name for candidate in sizing.candidates()]
    assert len(names) == len(set(names))


@pytest.mark.parametrize("circuit, count", [
    ("hyb22", 22), ("hyb24", 24), ("hyb24b", 24), ("hyb26", 26), ("hyb26h", 26), ("mirror28", 28),
    ("ha14h", 14), ("ha16h", 16), ("ha14s", 14), ("ha16s", 16),
])
def test_transistor_counts(circuit, count):
    found = [candidate for candidate in sizing.candidates() if candidate.circuit == circuit]
    assert found
    assert all(candidate.netlist().transistors() == count for candidate in found)


def test_widths_are_on_the_grid_and_legal():
    for candidate in sizing.candidates():
        for line in candidate.netlist().lines:
            match = re.search(r" w=([\d.]+)u ", line)
            if match:
                width = float(match.group(1))
                assert width >= 0.15
                assert abs(width * 200 - round(width * 200)) < 1e-9


def test_unknown_candidate_fails():
    with pytest.raises(KeyError, match="no candidate 'nosuch'"):
        sizing.by_name("nosuch")


def test_candidate_for_another_cell_fails():
    with pytest.raises(KeyError, match="not a candidate for sprat_ha_1"):
        sizing.cdl_file(sizing.mirror_candidates()[0].name, "sprat_ha_1")


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

def figures(total, s, co):
    return {"energy_fj": {"total": total}, "worst_ps": {"S": [s, "000", "001"], "CO": [co, "000", "011"]}}


PAIR = [sizing.Candidate("hyb24-x", "hyb24", ()), sizing.Candidate("hyb24-y", "hyb24", ())]
BARS = {"kit": figures(3000, 280.0, 280.0), "kitha": figures(1800, 136.0, 125.0)}


def test_least_energy_in_both_orders():
    results = dict(BARS, **{"hyb24-x": figures(1500, 270, 270), "hyb24-y": figures(1400, 275, 275)})
    assert sizing.choose(results, PAIR)["sprat_fa_hyb_1"] == "hyb24-y"
    assert sizing.choose(results, PAIR[::-1])["sprat_fa_hyb_1"] == "hyb24-y"
    results = dict(BARS, **{"hyb24-x": figures(1400, 270, 270), "hyb24-y": figures(1500, 275, 275)})
    assert sizing.choose(results, PAIR)["sprat_fa_hyb_1"] == "hyb24-x"
    assert sizing.choose(results, PAIR[::-1])["sprat_fa_hyb_1"] == "hyb24-x"


@pytest.mark.parametrize("s, co", [(280.01, 270), (270, 280.01)])
def test_just_past_the_kit_delay_is_refused(s, co):
    results = dict(BARS, **{"hyb24-x": figures(1500, 270, 270), "hyb24-y": figures(1400, s, co)})
    assert sizing.choose(results, PAIR)["sprat_fa_hyb_1"] == "hyb24-x"


def test_equal_to_the_kit_delay_is_taken():
    results = dict(BARS, **{"hyb24-x": figures(1500, 270, 270), "hyb24-y": figures(1400, 280.0, 280.0)})
    assert sizing.choose(results, PAIR)["sprat_fa_hyb_1"] == "hyb24-y"


def test_failed_run_is_never_chosen():
    results = dict(BARS, **{"hyb24-x": figures(1500, 270, 270), "hyb24-y": {"error": "ngspice exited 1"}})
    assert sizing.choose(results, PAIR)["sprat_fa_hyb_1"] == "hyb24-x"


def test_none_fitting_takes_the_fastest_below_the_kit_energy():
    results = dict(BARS, **{"hyb24-x": figures(1500, 290, 270), "hyb24-y": figures(1400, 300, 270)})
    assert sizing.choose(results, PAIR)["sprat_fa_hyb_1"] == "hyb24-x"
    assert sizing.choose(results, PAIR[::-1])["sprat_fa_hyb_1"] == "hyb24-x"
    results = dict(BARS, **{"hyb24-x": figures(1500, 300, 270), "hyb24-y": figures(1400, 290, 270)})
    assert sizing.choose(results, PAIR)["sprat_fa_hyb_1"] == "hyb24-y"
    assert sizing.choose(results, PAIR[::-1])["sprat_fa_hyb_1"] == "hyb24-y"


def test_fastest_above_the_kit_energy_is_never_taken():
    results = dict(BARS, **{"hyb24-x": figures(3100, 285, 270), "hyb24-y": figures(2900, 300, 270)})
    assert sizing.choose(results, PAIR)["sprat_fa_hyb_1"] == "hyb24-y"
    results = dict(BARS, **{"hyb24-x": figures(3100, 285, 270), "hyb24-y": figures(3000, 300, 270)})
    assert sizing.choose(results, PAIR)["sprat_fa_hyb_1"] is None


def test_choice_uses_the_delay_figure_of_the_rows():
    # S within the kit's, CO just past it: refused although worst over worst passes
    results = dict(BARS, **{"hyb24-x": figures(1500, 270, 270), "hyb24-y": figures(1400, 260, 281.0)})
    assert sizing.choose(results, PAIR)["sprat_fa_hyb_1"] == "hyb24-x"


def test_missing_kit_bar_fails():
    results = {"kitha": BARS["kitha"], "hyb24-x": figures(1500, 270, 270)}
    with pytest.raises(study.StudyError, match="kit bar kit"):
        sizing.choose(results, PAIR)


# ------------------------------------------------------------------------------
# Pool and command line
# ------------------------------------------------------------------------------

class Pool(ThreadPoolExecutor):
    sizes = []

    def __init__(self, max_workers):
        self.sizes.append(max_workers)
        super().__init__(max_workers=max_workers)


@pytest.fixture
def stub_runs(monkeypatch):
    """Candidates that run nothing, on a machine that reports 64 cores."""
    monkeypatch.setattr(sizing.os, "cpu_count", lambda: 64)
    monkeypatch.setattr(sizing, "ThreadPoolExecutor", Pool)
    monkeypatch.setattr(study, "extracted", lambda cell, folder: "")
    monkeypatch.setattr(study, "schematic", lambda cell: "")
    monkeypatch.setattr(sizing, "run_one", lambda dut, corner, build, netlists, ngspice: {"ran": dut.label})
    Pool.sizes = []


@pytest.mark.parametrize("cores, asked, expected", [
    (2, None, 2), (2, 3, 2), (2, 2, 2), (2, 1, 1), (8, 3, 3), (1, 8, 1),
])
def test_pool_follows_the_affinity(monkeypatch, stub_runs, cores, asked, expected):
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: set(range(cores)))
    chosen = [sizing.by_name(name) for name in sizing.CHOSEN.values()]
    results = sizing.run_candidates(chosen, workers=asked)
    assert Pool.sizes == [expected]
    assert set(results) == {"kit", "kitha", *sizing.CHOSEN.values()}


def test_default_workers_are_the_cores(monkeypatch, tmp_path):
    asked = []

    def run_candidates(candidate_list, corner, build, workers, ngspice, mode):
        asked.append((corner, workers, mode))
        return {}

    monkeypatch.setattr(spice, "workers", lambda: 3)
    monkeypatch.setattr(sizing, "BUILD", tmp_path)
    monkeypatch.setattr(study, "find_ngspice", lambda ngspice: ngspice)
    monkeypatch.setattr(study, "extract", lambda cells: None)
    monkeypatch.setattr(sizing, "run_candidates", run_candidates)
    assert sizing.main(["--mode", "schematic", "--only", "hyb24-ae", "--corner", "ss"]) == 1
    assert sizing.main(["--only", "hyb22-aaaaae"]) == 1
    assert asked == [("ss", 3, "schematic"), ("tt", 3, "layout")]


def test_layout_batches_hold_only_drawable_full_adders():
    for candidate in sizing.layout_candidates():
        assert candidate.batch >= 1
        assert candidate.target in ("sprat_fa_hyb_1", "sprat_fa_mirror_1")
    hybrids = [candidate for candidate in sizing.layout_candidates() if candidate.circuit == "hyb22"]
    for candidate in hybrids:
        sizes = dict(candidate.sizes)
        assert all(max(sizes[group]) <= 0.30 for group in ("xnor", "sum", "carry"))
        assert all(sizes[group][1] <= 0.42 for group in ("inv", "h"))


def test_batch_flag_names_a_layout_batch(capsys):
    with pytest.raises(SystemExit, match="2"):
        sizing.main(["--mode", "schematic", "--batch", "1"])
    assert "--batch names a layout batch" in capsys.readouterr().err
    assert sizing.main(["--batch", "99", "--report"]) == 1
    assert "no candidate in batch 99" in capsys.readouterr().err


def test_zero_workers_fail(capsys):
    with pytest.raises(SystemExit, match="2"):
        sizing.main(["--workers", "0"])
    assert "--workers must be at least 1" in capsys.readouterr().err


def test_corner_choices_come_from_the_limits_file(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit, match="2"):
        sizing.main(["--report", "--corner", "ff"])
    error = capsys.readouterr().err
    assert "{tt,ss}" in error and "invalid choice: 'ff'" in error

    monkeypatch.setattr(corners, "LIMITS", tmp_path / "none.toml")
    assert sizing.main(["--report"]) == 1
    assert "sizing: cannot read" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Committed schematics
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", sorted(sizing.TITLES))
def test_committed_schematic_is_the_chosen_candidate(cell):
    path = study.ROOT / "cells" / cell / f"{cell}.cdl"
    assert path.read_text() == sizing.cdl_file(sizing.CHOSEN[cell], cell)


# ------------------------------------------------------------------------------
# Added capacitance and wiring tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("item", ["H", "H=much", "=1.0", "H=-1", "H=0", "H=nan", "H=1000"])
def test_garbled_added_capacitance_fails(item, capsys):
    with pytest.raises(SystemExit, match="2"):
        sizing.main(["--add", item])
    assert "--add takes NET=FF" in capsys.readouterr().err


def test_added_capacitance_needs_layout_mode(capsys):
    with pytest.raises(SystemExit, match="2"):
        sizing.main(["--mode", "schematic", "--add", "H=1"])
    assert "in layout mode" in capsys.readouterr().err


def test_added_capacitance_reaches_the_model_netlist(tmp_path):
    candidate = sizing.by_name("hyb22-aaaaae", "layout")
    text = candidate.layout_netlist(tmp_path, added=[("H", 1e-15)])
    plain = candidate.layout_netlist(tmp_path)
    extra = [line for line in text.splitlines() if line not in plain.splitlines()]
    assert len(extra) == 1 and extra[0].split()[1:] == ["H", "VSS", "1e-15"]


def test_wiring_of_an_unknown_candidate_fails(capsys):
    assert sizing.main(["--wiring", "hyb22-nokit"]) == 1
    assert "no candidate 'hyb22-nokit'" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Frontier
# ------------------------------------------------------------------------------

TRIO = [sizing.Candidate(f"hyb24-{name}", "hyb24", ()) for name in "xyz"]


@pytest.mark.parametrize("order", [TRIO, TRIO[::-1]])
def test_frontier_drops_a_beaten_candidate_in_both_orders(order):
    results = dict(BARS, **{"hyb24-x": figures(1500, 270, 270), "hyb24-y": figures(1400, 300, 270),
                            "hyb24-z": figures(1600, 290, 270)})
    assert [candidate.name for candidate in sizing.frontier(results, order)] == ["hyb24-y", "hyb24-x"]


def test_frontier_keeps_equal_points_and_skips_failed_runs():
    results = dict(BARS, **{"hyb24-x": figures(1500, 270, 270), "hyb24-y": figures(1500, 270, 270),
                            "hyb24-z": {"error": "ngspice exited 1"}})
    assert [candidate.name for candidate in sizing.frontier(results, TRIO)] == ["hyb24-x", "hyb24-y"]
