# ------------------------------------------------------------------------------
# test_template.py: frame template table against the kit
# ------------------------------------------------------------------------------
import pytest

from sprat import kit, template


def test_committed_table_equals_regenerated():
    assert template.TABLE.read_text() == template.generate()


def test_table_names_its_generator():
    assert template.TABLE.read_text().splitlines()[0] == template.HEADER


def test_every_row_has_a_source():
    rows = template.TABLE.read_text().splitlines()[2:]
    assert rows and all(row.count(",") >= 2 and row.split(",", 2)[2] for row in rows)


def test_frame_values():
    table = template.load()
    assert table["rail_width"] == pytest.approx(0.44)
    assert table["vdd_rail_y"] == pytest.approx(table["row_height"])
    assert table["metal2_pitch"] == pytest.approx(table["site_width"])


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        template.generate("nokit")


def test_cli_reports_unknown_kit(capsys):
    assert template.main(["--kit", "nokit", "--check"]) == 1
    assert "nokit" in capsys.readouterr().err


def test_garbled_rail_rect_fails(tmp_path):
    text = kit.stdcell_lef().read_text()
    start = text.index("MACRO sg13g2_inv_1")
    body = text[start:]
    garbled = body.replace("RECT 0 -0.22 1.44 0.22 ;", "RECT 0 -0.22 1.44 ;", 1)
    assert garbled != body
    lef = tmp_path / "sg13g2_stdcell.lef"
    lef.write_text(text[:start] + garbled)
    with pytest.raises(template.TemplateError, match="garbled RECT"):
        template.build_rows(lef, kit.tech_lef(), kit.stdcell_gds())


def test_missing_site_fails(tmp_path):
    lef = tmp_path / "sg13g2_stdcell.lef"
    lef.write_text(kit.stdcell_lef().read_text().replace("SITE  CoreSite", "SITE  OtherSite"))
    with pytest.raises(template.TemplateError, match="SITE CoreSite"):
        template.build_rows(lef, kit.tech_lef(), kit.stdcell_gds())


def test_missing_pitch_fails(tmp_path):
    tech = tmp_path / "sg13g2_tech.lef"
    text = kit.tech_lef().read_text()
    tech.write_text(text.replace("PITCH\t\t0.48 ;", "PITCH\t\tx ;", 1))
    with pytest.raises(template.TemplateError, match="PITCH of Metal2"):
        template.build_rows(kit.stdcell_lef(), tech, kit.stdcell_gds())


def test_unreadable_gds_fails(tmp_path):
    gds = tmp_path / "sg13g2_stdcell.gds"
    gds.write_bytes(b"not a gds")
    with pytest.raises(template.TemplateError, match="cannot read"):
        template.build_rows(kit.stdcell_lef(), kit.tech_lef(), gds)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="cannot read"):
        template.build_rows(tmp_path / "none.lef", kit.tech_lef(), kit.stdcell_gds())


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        template.generate()
