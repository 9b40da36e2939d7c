# ------------------------------------------------------------------------------
# test_mirror_sizes.py: the mirror adder drawn at every searched sizing
# ------------------------------------------------------------------------------
import shutil

import pytest

from sprat import checks, model, sizing

CELL = "sprat_fa_mirror_1"
CANDIDATES = {candidate.name: candidate for candidate in sizing.mirror_batch(0, "bhijk", "abhij", "efg")}


def schematic(folder, name):
    path = folder / f"{CELL}.cdl"
    path.write_text(CANDIDATES[name].cdl(CELL))
    return path


@pytest.fixture
def signoff_on_path():
    assert shutil.which("signoff"), "signoff not found on PATH"


@pytest.mark.parametrize("name", CANDIDATES)
def test_sizing_is_drawn_as_its_schematic(tmp_path, name):
    cdl = schematic(tmp_path, name)
    gds = model.draw(CELL, cdl).write(tmp_path / f"{CELL}.gds")
    assert checks.label_faults(cdl, gds, CELL) == []


@pytest.mark.usefixtures("signoff_on_path")
@pytest.mark.parametrize("name", ["mirror28-bae", "mirror28-kjg"])
def test_model_diffusion_matches_the_extraction(tmp_path, name):
    cdl = schematic(tmp_path, name)
    text = model.extract(CELL, cdl, tmp_path / "extract")
    assert model.compare_devices(model.model_devices(CELL, cdl), model.extracted_devices(text)) == []
