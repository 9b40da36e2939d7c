# ------------------------------------------------------------------------------
# test_model.py: layout model against signoff extract
# ------------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from sprat import model, sizing

ROOT = Path(__file__).resolve().parents[1]
ADDERS = ["sprat_fa_hyb_1", "sprat_fa_mirror_1"]

# a sizing other than the drawn one, wider in most groups, for each adder
WIDER = {
    "sprat_fa_hyb_1": "hyb22-dcdcce",
    "sprat_fa_mirror_1": "mirror28-kig",
}

# wiring of a net may move this much from the floorplan's table when the
# devices widen, in fF and as a fraction
WIRING_FF = 0.15
WIRING_SHARE = 0.10


def schematic(cell):
    return ROOT / "cells" / cell / f"{cell}.cdl"


def net_misses(model_pairs, extracted_pairs, absolute, share):
    model_nets, extracted_nets = model.net_totals(model_pairs), model.net_totals(extracted_pairs)
    misses = []
    for net in sorted(set(model_nets) | set(extracted_nets)):
        ours, theirs = model_nets.get(net, 0.0) * 1e15, extracted_nets.get(net, 0.0) * 1e15
        if abs(ours - theirs) > absolute + share * theirs:
            misses.append(f"{net}: model {ours:.3f} fF, extracted {theirs:.3f} fF")
    return misses


# ------------------------------------------------------------------------------
# Against signoff extract
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def extractor():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, so the model cannot be compared with its extraction")
    return model.extract


@pytest.mark.parametrize("cell", ADDERS)
def test_drawn_sizes_match_the_extraction(cell, extractor, tmp_path):
    text = extractor(cell, schematic(cell), tmp_path / cell)
    devices = model.model_devices(cell, schematic(cell))
    assert model.compare_devices(devices, model.extracted_devices(text)) == []
    assert net_misses(model.load_wiring(cell), model.extracted_wiring(text), WIRING_FF, WIRING_SHARE) == []


@pytest.mark.parametrize("cell", ADDERS)
def test_committed_wiring_table_is_generated(cell, extractor, tmp_path, monkeypatch):
    reference = model.wiring_path(cell).read_text().splitlines()[0].split("--wiring ")[1].split()[0]
    committed = model.wiring_path(cell).read_text()
    monkeypatch.setattr(model, "ROOT", tmp_path)
    (tmp_path / "cells" / cell).mkdir(parents=True)
    path = sizing.write_wiring(sizing.by_name(reference, "layout"), tmp_path / "wiring")
    assert path.read_text() == committed


def wider(cell, extractor, folder):
    candidate = sizing.by_name(WIDER[cell], "layout")
    path = folder / f"{cell}.cdl"
    path.write_text(candidate.cdl(cell))
    return path, extractor(cell, path, folder / "extracted")


@pytest.mark.parametrize("cell", ADDERS)
def test_wider_sizing_devices_match_the_extraction(cell, extractor, tmp_path):
    path, text = wider(cell, extractor, tmp_path)
    devices = model.model_devices(cell, path)
    assert len(devices) == len(model.extracted_devices(text))
    assert model.compare_devices(devices, model.extracted_devices(text)) == []


# Listed miss: the mirror recipe moves its CI track with the device widths, so
# at mirror28-kig CI carries 1.45 fF against the table's 1.82 fF.
@pytest.mark.parametrize("cell", [
    "sprat_fa_hyb_1",
    pytest.param("sprat_fa_mirror_1", marks=pytest.mark.xfail(strict=True, reason="CI wiring moves with widths")),
])
def test_wider_sizing_wiring_matches_the_extraction(cell, extractor, tmp_path):
    path, text = wider(cell, extractor, tmp_path)
    assert net_misses(model.load_wiring(cell), model.extracted_wiring(text), WIRING_FF, WIRING_SHARE) == []


def test_planted_wiring_error_is_seen(extractor, tmp_path):
    cell = "sprat_fa_mirror_1"
    text = extractor(cell, schematic(cell), tmp_path / cell)
    doubled = [(first, second, value * 2 if "S_N" in (first, second) else value)
               for first, second, value in model.load_wiring(cell)]
    misses = net_misses(doubled, model.extracted_wiring(text), WIRING_FF, WIRING_SHARE)
    assert any(miss.startswith("S_N:") for miss in misses)


# ------------------------------------------------------------------------------
# Device comparison
# ------------------------------------------------------------------------------

def device(area=0.1, perimeter=1.3, width=0.15, gate="A"):
    return ("sg13_lv_nmos", gate, {"Y": (area, perimeter), "VSS": (0.05, 0.7)}, width)


def test_equal_devices_match():
    assert model.compare_devices([device()], [device()]) == []


@pytest.mark.parametrize("other", [device(area=0.102), device(perimeter=1.33), device(width=0.16),
                                   device(gate="B")])
def test_device_just_past_a_tolerance_is_a_miss(other):
    assert model.compare_devices([device()], [other]) != []
    assert model.compare_devices([other], [device()]) != []


def test_device_within_one_percent_matches():
    assert model.compare_devices([device()], [device(area=0.1009)]) == []


def test_unmatched_extracted_device_is_a_miss():
    misses = model.compare_devices([device()], [device(), device(gate="B")])
    assert [side for side, _, _ in misses] == ["extracted"]


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

EXTRACTED = """* t, extracted by Magic
.subckt t A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=88.49999f pd=0.96u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
Cw0 A Y 7.125e-17
Cw1 A VSS 1.2f
.ends
"""


def test_extracted_netlist_is_read():
    devices = model.extracted_devices(EXTRACTED)
    assert devices[0][2]["Y"] == (pytest.approx(0.0885), pytest.approx(0.96))
    assert devices[0][2]["VSS"] == (pytest.approx(0.1005), pytest.approx(1.34))
    totals = model.net_totals(model.extracted_wiring(EXTRACTED))
    assert totals["A"] == pytest.approx(1.27125e-15)
    assert totals["Y"] == pytest.approx(7.125e-17)


@pytest.mark.parametrize("line, message", [
    ("Cw2 A Y", "unparsed capacitor line"),
    ("Cw2 A Y 1.2x", "unknown unit"),
    ("Cw2 A Y many", "not a number"),
])
def test_garbled_capacitor_fails(line, message):
    with pytest.raises(model.ModelError, match=message):
        model.extracted_wiring(EXTRACTED.replace(".ends", line + "\n.ends"))


def test_device_line_without_area_fails():
    with pytest.raises(model.ModelError, match="without ad"):
        model.extracted_devices(EXTRACTED.replace("ad=88.49999f ", ""))


def test_netlist_without_devices_or_wiring_fails():
    with pytest.raises(model.ModelError, match="no devices"):
        model.extracted_devices(".subckt t A\n.ends\n")
    with pytest.raises(model.ModelError, match="no wiring"):
        model.extracted_wiring(".subckt t A\n.ends\n")


def write_table(folder, rows):
    (folder / "t").mkdir()
    (folder / "t" / "wiring.csv").write_text("# generated\nnet,other,fF\n" + rows)


def test_wiring_table_round_trip(tmp_path):
    pairs = [("A", "Y", 0.125e-15), ("A", "VSS", 1.2e-15)]
    (tmp_path / "t").mkdir()
    (tmp_path / "t" / "wiring.csv").write_text(model.wiring_text("t", pairs))
    assert sorted(model.load_wiring("t", tmp_path)) == sorted((a, b, pytest.approx(v)) for a, b, v in pairs)


@pytest.mark.parametrize("rows, message", [
    ("A,Y\n", "2 fields"),
    ("A,Y,big\n", "not a number"),
    ("A,Y,-0.1\n", "negative"),
    ("", "no rows"),
])
def test_garbled_wiring_table_fails(tmp_path, rows, message):
    write_table(tmp_path, rows)
    with pytest.raises(model.ModelError, match=message):
        model.load_wiring("t", tmp_path)


def test_missing_wiring_table_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.load_wiring("t", tmp_path)


def test_wiring_of_a_stranger_net_fails(tmp_path):
    with pytest.raises(model.ModelError, match="lacks"):
        model.annotated("sprat_fa_mirror_1", schematic("sprat_fa_mirror_1"), [("A", "NOSUCH", 1e-15)])


def test_annotated_netlist_carries_every_finger():
    text = model.annotated("sprat_fa_mirror_1", schematic("sprat_fa_mirror_1"),
                           model.load_wiring("sprat_fa_mirror_1"), name="m")
    assert text.count("pre_layout=0") == 28
    assert ".subckt m A B CI S CO VDD VSS" in text


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no cell 'nokit_cell'"):
        model.draw("nokit_cell", tmp_path / "none.cdl")
