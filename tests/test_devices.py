# ------------------------------------------------------------------------------
# test_devices.py: Magic device generation
# ------------------------------------------------------------------------------
import klayout.db as db
import pytest

from sprat import kit
from sprat.devices import Device, DeviceError, build, tcl


def test_names_follow_parameters():
    assert Device("nmos", 0.74).name == "sprat_nmos_w0p74_l0p13_nf1"
    assert Device("pmos", 1.0, 0.15, 2).name == "sprat_pmos_w1_l0p15_nf2"


def test_unknown_kind_fails():
    with pytest.raises(DeviceError, match="unknown device kind"):
        Device("npn", 1.0)


def test_script_draws_each_device_once(tmp_path):
    script = tcl([Device("nmos", 0.74), Device("nmos", 0.74), Device("pmos", 1.0)], tmp_path)
    assert script.count("sg13g2::sg13_lv_nmos_draw") == 1
    assert script.count("sg13g2::sg13_lv_pmos_draw") == 1
    assert "guard 0 viasrc 0 viadrn 0 viagate 0" in script
    assert script.rstrip().endswith("quit -noprompt")


def test_magic_draws_a_device(tmp_path):
    device = Device("nmos", 0.74)
    path = build([device], tmp_path)[device]
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(device.name)
    activ = layout.find_layer(1, 0)
    assert cell.bbox_per_layer(activ).height() == 740


def test_missing_magic_fails(tmp_path):
    with pytest.raises(DeviceError, match="Magic not found"):
        build([Device("nmos", 0.74)], tmp_path, magic=str(tmp_path / "nomagic"))


def fake_magic(tmp_path, body):
    stub = tmp_path / "magic"
    stub.write_text("#!/bin/sh\n" + body)
    stub.chmod(0o755)
    return str(stub)


def test_failed_magic_run_fails_with_its_message(tmp_path):
    magic = fake_magic(tmp_path, "echo 'Error: no license for sg13g2' >&2\nexit 3\n")
    with pytest.raises(DeviceError, match="no license for sg13g2"):
        build([Device("nmos", 0.74)], tmp_path / "out", magic=magic)


def test_magic_run_without_output_fails(tmp_path):
    magic = fake_magic(tmp_path, "echo 'Loading script'\nexit 0\n")
    with pytest.raises(DeviceError, match="missing"):
        build([Device("nmos", 0.74)], tmp_path / "out", magic=magic)


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        build([Device("nmos", 0.74)], tmp_path, kit_name="nokit")

