# ------------------------------------------------------------------------------
# test_strip.py: schematic reader, diffusion strips and cell records
# ------------------------------------------------------------------------------
import pytest

from sprat import cdl, layout, lef, records, strip

CDL = """\
.SUBCKT tcell A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=2.4u l=0.13u ng=1
MN1 Y A X VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN2 X A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
.ENDS
"""


@pytest.fixture
def placer(tmp_path):
    path = tmp_path / "tcell.cdl"
    path.write_text(CDL)
    return strip.Placer(layout.CellLayout("tcell", 8, {}), path)


# ------------------------------------------------------------------------------
# Schematic reader
# ------------------------------------------------------------------------------

def test_devices_are_read(tmp_path):
    path = tmp_path / "t.cdl"
    path.write_text(CDL)
    ports, devices = cdl.read(path, "tcell")
    assert ports == ["A", "Y", "VDD", "VSS"]
    assert devices["MP0"].kind == "pmos" and devices["MP0"].w == pytest.approx(2.4)
    assert devices["MN1"].channel == {"Y", "X"}


@pytest.mark.parametrize("line", [
    "R1 A Y 1k",
    "MN3 Y A VSS VSS sg13_lv_nmos m=2 w=0.15u l=0.13u ng=1",
    "MN3 Y A VSS VSS sg13_lv_nmos m=1 w=0.15x l=0.13u ng=1",
    "MN3 Y A VSS VSS nokit_nmos m=1 w=0.15u l=0.13u ng=1",
    "MN3 Y A VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1",
    "MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1",
])
def test_garbled_device_line_fails(tmp_path, line):
    path = tmp_path / "t.cdl"
    path.write_text(CDL.replace(".ENDS", line + "\n.ENDS"))
    with pytest.raises(cdl.CdlError):
        cdl.read(path, "tcell")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(cdl.CdlError, match="cannot read"):
        cdl.read(tmp_path / "none.cdl", "tcell")


def test_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "t.cdl"
    path.write_text(CDL)
    with pytest.raises(cdl.CdlError, match="no .SUBCKT"):
        cdl.read(path, "other")


# ------------------------------------------------------------------------------
# Strips
# ------------------------------------------------------------------------------

def test_contact_pitch_by_hand(placer):
    # 0.15 um gate beside a 0.30 um contact region: 0.065 + 0.07 + 0.07 + 0.08
    run = placer.strip("n0", 1.0, ["VSS", "MN0", "Y"])
    assert run.gate("MN0").x - run.nodes[0].x == pytest.approx(0.285)
    assert run.nodes[0].x == pytest.approx(1.15)

    # 0.42 um gates fill their contact regions: 0.065 + 0.11 + 0.08
    run = placer.strip("n1", 3.0, ["Y", "MN1", "~X", "MN2", "VSS"])
    assert run.gate("MN1").x - run.nodes[0].x == pytest.approx(0.255)
    assert run.gate("MN2").x - run.gate("MN1").x == pytest.approx(0.31)
    assert not run.nodes[1].contacted and run.nodes[1].contacts == []


def test_wide_node_spreads_its_gates(placer):
    run = placer.strip("n0", 1.0, ["VSS", "MN0", "Y@0.22"])
    assert run.nodes[1].x - run.gate("MN0").x == pytest.approx(0.395)
    assert run.right - run.nodes[1].x == pytest.approx(0.26)


def test_contacts_fill_the_node(placer):
    run = placer.strip("p0", 1.0, ["VDD", "MP0/2", "Y", "MP0/2", "VDD"])
    assert len(run.nodes[1].contacts) == 3
    assert run.gate("MP0").w == pytest.approx(1.2)


def test_device_between_other_nets_fails(placer):
    with pytest.raises(strip.StripError, match="joins"):
        placer.strip("n0", 1.0, ["VSS", "MN0", "X"])


def test_device_in_other_band_fails(placer):
    with pytest.raises(strip.StripError, match="placed in"):
        placer.strip("p1", 1.0, ["VSS", "MN0", "Y"])


def test_device_just_past_the_band_fails(tmp_path):
    path = tmp_path / "t.cdl"
    path.write_text(CDL.replace("w=2.4u", "w=1.25u"))
    placer = strip.Placer(layout.CellLayout("tcell", 8, {}), path)
    with pytest.raises(strip.StripError, match="more than the band"):
        placer.strip("p0", 1.0, ["VDD", "MP0", "Y"])


def test_device_filling_the_band_passes(tmp_path):
    path = tmp_path / "t.cdl"
    path.write_text(CDL.replace("w=2.4u", "w=1.24u"))
    placer = strip.Placer(layout.CellLayout("tcell", 8, {}), path)
    assert placer.strip("p0", 1.0, ["VDD", "MP0", "Y"]).gate("MP0").w == pytest.approx(1.24)


def test_uncontacted_end_fails(placer):
    with pytest.raises(strip.StripError, match="uncontacted"):
        placer.strip("n0", 1.0, ["~VSS", "MN0", "Y"])


def test_unknown_device_fails(placer):
    with pytest.raises(strip.StripError, match="no device"):
        placer.strip("n0", 1.0, ["VSS", "MN9", "Y"])


def test_unplaced_device_fails(placer):
    placer.strip("n0", 1.0, ["VSS", "MN0", "Y"])
    with pytest.raises(strip.StripError, match="not placed"):
        placer.check_all_placed()


def test_missing_finger_fails(placer):
    placer.strip("n0", 1.0, ["VSS", "MN0", "Y", "MN1", "~X", "MN2", "VSS"])
    placer.strip("p0", 1.0, ["VDD", "MP0/2", "Y"])
    with pytest.raises(strip.StripError, match="1 of 2 fingers"):
        placer.check_all_placed()


def test_all_placed_passes(placer):
    placer.strip("n0", 1.0, ["VSS", "MN0", "Y", "MN1", "~X", "MN2", "VSS"])
    placer.strip("p0", 1.0, ["VDD", "MP0/2", "Y", "MP0/2", "VDD"])
    placer.check_all_placed()


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

RECORD = """\
description = "test cell"
ports       = ["A", "B", "Y", "VDD", "VSS"]
sites       = 4

[pass_through]
outputs = ["Y"]
inputs  = ["A"]

[function]
Y = "A & B"
"""


def write_record(tmp_path, text):
    (tmp_path / "tcell").mkdir(exist_ok=True)
    (tmp_path / "tcell" / "cell.toml").write_text(text)


def test_record_is_read(tmp_path):
    write_record(tmp_path, RECORD)
    record = records.load("tcell", tmp_path)
    assert record.inputs == ("A", "B") and record.outputs == ("Y",)
    assert not record.restoring and records.names(tmp_path) == ["tcell"]


@pytest.mark.parametrize("old, new, message", [
    ('outputs = ["Y"]', 'outputs = ["B"]', "is not an output"),
    ('inputs  = ["A"]', 'inputs  = ["Y"]', "is not an input"),
    ('inputs  = ["A"]', 'inputs  = []', "come together"),
    ("sites       = 4", "sites       = 4.5", "whole number"),
    ("sites       = 4", "sites       = 0", "whole number"),
    ('"VDD", ', "", "no VDD"),
    ('description = "test cell"\n', "", "no 'description'"),
    ('Y = "A & B"', 'Z = "A & B"', "not a port"),
    ("sites       = 4", "sites       = 4\nwidth = 2", "unknown key"),
    ("sites       = 4", "sites       = [", "tcell"),
])
def test_bad_record_fails(tmp_path, old, new, message):
    write_record(tmp_path, RECORD.replace(old, new))
    with pytest.raises(records.RecordError, match=message):
        records.load("tcell", tmp_path)


INDEX = """
[[index]]
pin      = "A"
output   = "Y"
slews_ps = [100, 200]
loads_ff = [2.5]
"""


def test_index_of_an_arc_is_read_in_seconds_and_farads(tmp_path):
    write_record(tmp_path, RECORD + INDEX)
    (entry,) = records.load("tcell", tmp_path).index
    assert (entry.pin, entry.output) == ("A", "Y")
    assert entry.slews == pytest.approx((100e-12, 200e-12)) and entry.loads == pytest.approx((2.5e-15,))


@pytest.mark.parametrize("old, new, message", [
    ('pin      = "A"', 'pin      = "Y"', "not an input to an output"),
    ('output   = "Y"', 'output   = "B"', "not an input to an output"),
    ("slews_ps = [100, 200]", "slews_ps = [200, 100]", "does not rise"),
    ("slews_ps = [100, 200]", "slews_ps = [100, 100]", "does not rise"),
    ("loads_ff = [2.5]", "loads_ff = [0]", "positive numbers"),
    ("loads_ff = [2.5]", "loads_ff = []", "positive numbers"),
    ("loads_ff = [2.5]", 'loads_ff = ["2.5"]', "positive numbers"),
    ("loads_ff = [2.5]", "", "no loads_ff"),
    ("loads_ff = [2.5]", "loads_ff = [2.5]\nsteps = 3", "unknown key steps"),
    ("[[index]]", "[index]", "array of tables"),
])
def test_bad_index_fails(tmp_path, old, new, message):
    write_record(tmp_path, RECORD + INDEX.replace(old, new))
    with pytest.raises(records.RecordError, match=message):
        records.load("tcell", tmp_path)


def test_second_index_of_one_arc_fails(tmp_path):
    write_record(tmp_path, RECORD + INDEX + INDEX)
    with pytest.raises(records.RecordError, match="more than one"):
        records.load("tcell", tmp_path)


def test_every_recipe_has_a_record():
    from sprat.build import CELLS
    assert set(CELLS) <= set(records.names())


def test_records_agree_with_schematics_and_sign_off():
    import tomllib
    from pathlib import Path

    config = tomllib.loads(Path("signoff/sprat.toml").read_text())
    assert sorted(config["library"]["cells"]) == records.names()
    ports = {cell["name"]: cell["ports"].split() for cell in config["cell"]}
    for record in records.load_all():
        path = Path("cells") / record.name / f"{record.name}.cdl"
        schematic, _ = cdl.read(path, record.name)
        assert list(record.ports) == schematic == ports[record.name]
        _, directions = lef.pin_directions(path, record.name)
        assert sorted(port for port, kind in directions.items() if kind == "O") == sorted(record.outputs)
        assert sorted(port for port, kind in directions.items() if kind == "I") == sorted(record.inputs)


def test_gate_length_other_than_drawn_fails(tmp_path):
    path = tmp_path / "tcell.cdl"
    path.write_text(CDL.replace("w=0.15u l=0.13u", "w=0.15u l=0.15u", 1))
    placer = strip.Placer(layout.CellLayout("tcell", 8, {}), path)
    with pytest.raises(strip.StripError, match="MN0 has L 0.15 um"):
        placer.strip("n0", 0.0, ["Y", "MN0", "VSS"])
