# ------------------------------------------------------------------------------
# test_corners.py: corners read from the limits file
# ------------------------------------------------------------------------------
import pytest

from sprat import corners

TT = """[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 25
lib     = ["lib/sprat_tt_1p20V_25C.lib"]
"""

SS = """[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.08
temp    = 125
lib     = ["lib/sprat_ss_1p08V_125C.lib"]
"""


def limits(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\n\n' + text)
    return path


def replaced(text, key, value):
    """The corner text with one key's line set to value, or dropped for None."""
    lines = []
    for line in text.splitlines():
        if line.split("=")[0].strip() == key:
            if value is None:
                continue
            line = f"{key} = {value}"
        lines.append(line)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Locked limits file
# ------------------------------------------------------------------------------

def test_corners_of_the_limits_file():
    found = corners.load()
    assert list(found) == ["tt", "ss"] == corners.names()

    tt, ss = found["tt"], found["ss"]
    assert (tt.process, tt.vdd, tt.temp, tt.models) == ("tt", 1.20, 25, "mos_tt")
    assert (ss.process, ss.vdd, ss.temp, ss.models) == ("ss", 1.08, 125, "mos_ss")
    assert tt.library == "sprat_tt_1p20V_25C"
    assert ss.library == "sprat_ss_1p08V_125C"


def test_liberty_files_exist():
    for corner in corners.load().values():
        assert (corners.ROOT / corner.lib).is_file(), corner.lib


def test_header():
    assert corners.get("ss").header() == ".lib cornerMOSlv.lib mos_ss\n.temp 125\n.param vdd=1.08\n"
    assert corners.get("tt").header() == ".lib cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd=1.20\n"


def test_header_of_a_cold_corner(tmp_path):
    path = limits(tmp_path, replaced(replaced(TT, "temp", "-40"), "process", '"ff"'))
    assert corners.get("tt", path).header() == ".lib cornerMOSlv.lib mos_ff\n.temp -40\n.param vdd=1.20\n"


# ------------------------------------------------------------------------------
# Bad limits files
# ------------------------------------------------------------------------------

def test_own_file_reads(tmp_path):
    path = limits(tmp_path, TT + "\n" + SS)
    assert corners.names(path) == ["tt", "ss"]
    assert corners.get("ss", path).vdd == 1.08


@pytest.mark.parametrize("key", corners.KEYS)
def test_missing_key_fails(tmp_path, key):
    path = limits(tmp_path, TT + "\n" + replaced(SS, key, None))
    with pytest.raises(corners.CornerError, match=f"corner 2 has no {key}$"):
        corners.load(path)


@pytest.mark.parametrize("process", ['"xx"', '"TT"', '"mos_tt"', '""', "1"])
def test_unknown_process_fails(tmp_path, process):
    path = limits(tmp_path, replaced(TT, "process", process))
    with pytest.raises(corners.CornerError, match="corner tt: unknown process"):
        corners.load(path)


@pytest.mark.parametrize("lib", [
    '["lib/a.lib", "lib/b.lib"]', "[]", '"lib/sprat_tt_1p20V_25C.lib"', "[1]", '[""]',
])
def test_not_exactly_one_lib_fails(tmp_path, lib):
    path = limits(tmp_path, replaced(TT, "lib", lib))
    with pytest.raises(corners.CornerError, match="lib must name exactly one file"):
        corners.load(path)


@pytest.mark.parametrize("vdd", ["0", "-1.2", '"1.20"', "true"])
def test_bad_supply_fails(tmp_path, vdd):
    path = limits(tmp_path, replaced(TT, "vdd", vdd))
    with pytest.raises(corners.CornerError, match="vdd .* is not a positive number"):
        corners.load(path)


def test_smallest_supply_reads(tmp_path):
    path = limits(tmp_path, replaced(TT, "vdd", "0.01"))
    assert corners.get("tt", path).vdd == 0.01


@pytest.mark.parametrize("temp", ['"25"', "false"])
def test_bad_temperature_fails(tmp_path, temp):
    path = limits(tmp_path, replaced(TT, "temp", temp))
    with pytest.raises(corners.CornerError, match="temp .* is not a number"):
        corners.load(path)


@pytest.mark.parametrize("name", ['"TT"', '"t t"', '""', "1"])
def test_bad_name_fails(tmp_path, name):
    path = limits(tmp_path, replaced(TT, "name", name))
    with pytest.raises(corners.CornerError, match="is not lower-case letters"):
        corners.load(path)


def test_repeated_corner_fails(tmp_path):
    path = limits(tmp_path, TT + "\n" + TT)
    with pytest.raises(corners.CornerError, match="corner tt given twice"):
        corners.load(path)


def test_garbled_toml_fails(tmp_path):
    path = limits(tmp_path, TT.replace('name    = "tt"', 'name    = "tt'))
    with pytest.raises(corners.CornerError, match=r"limits.toml: Illegal character .* \(at line 4"):
        corners.load(path)


@pytest.mark.parametrize("text", ["", 'corner = "tt"\n', "corner = []\n", "corner = [1]\n"])
def test_no_corner_tables_fail(tmp_path, text):
    path = limits(tmp_path, text)
    with pytest.raises(corners.CornerError, match=r"no \[\[corner\]\]|array of tables|not a table"):
        corners.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="cannot read .*none.toml"):
        corners.load(tmp_path / "none.toml")


def test_unknown_corner_names_the_known_ones(tmp_path):
    with pytest.raises(corners.CornerError, match=r"^unknown corner 'ff' \(the limits file has tt, ss\)$"):
        corners.get("ff")
    path = limits(tmp_path, TT)
    with pytest.raises(corners.CornerError, match=r"unknown corner 'ss' \(the limits file has tt\)"):
        corners.get("ss", path)


def test_limits_file_is_read_at_call_time(tmp_path, monkeypatch):
    monkeypatch.setattr(corners, "LIMITS", limits(tmp_path, SS))
    assert corners.names() == ["ss"]
