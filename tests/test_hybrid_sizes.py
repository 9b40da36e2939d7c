# ------------------------------------------------------------------------------
# test_hybrid_sizes.py: the hybrid adder drawn at every searched sizing
# ------------------------------------------------------------------------------
import pytest

from sprat import checks, model, sizing

CELL = "sprat_fa_hyb_1"
CANDIDATES = {candidate.name: candidate for candidate in sizing.layout_candidates() if candidate.target == CELL}


@pytest.mark.parametrize("name", CANDIDATES)
def test_sizing_is_drawn_as_its_schematic(tmp_path, name):
    cdl = tmp_path / f"{CELL}.cdl"
    cdl.write_text(CANDIDATES[name].cdl(CELL))
    gds = model.draw(CELL, cdl).write(tmp_path / f"{CELL}.gds")
    assert checks.label_faults(cdl, gds, CELL) == []


@pytest.mark.parametrize("group, width", [("carry", (0.42, 0.42)), ("inv", (0.42, 0.64))])
def test_width_past_the_floorplan_fails(tmp_path, group, width):
    sizes = dict(sizing.by_name("hyb22-aaaaae", "layout").sizes, **{group: width})
    candidate = sizing.Candidate("hyb22-wide", "hyb22", tuple(sizes.items()))
    cdl = tmp_path / f"{CELL}.cdl"
    cdl.write_text(candidate.cdl(CELL))
    with pytest.raises(model.ModelError):
        model.draw(CELL, cdl)
