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
        template.build_rows(lef, kit.tech_lef(), kit.stdcell_gds(), kit.pdn_tcl())


def test_missing_site_fails(tmp_path):
    lef = tmp_path / "sg13g2_stdcell.lef"
    lef.write_text(kit.stdcell_lef().read_text().replace("SITE  CoreSite", "SITE  OtherSite"))
    with pytest.raises(template.TemplateError, match="SITE CoreSite"):
        template.build_rows(lef, kit.tech_lef(), kit.stdcell_gds(), kit.pdn_tcl())


def test_missing_pitch_fails(tmp_path):
    tech = tmp_path / "sg13g2_tech.lef"
    text = kit.tech_lef().read_text()
    tech.write_text(text.replace("PITCH\t\t0.48 ;", "PITCH\t\tx ;", 1))
    with pytest.raises(template.TemplateError, match="PITCH of Metal2"):
        template.build_rows(kit.stdcell_lef(), tech, kit.stdcell_gds(), kit.pdn_tcl())


def test_unreadable_gds_fails(tmp_path):
    gds = tmp_path / "sg13g2_stdcell.gds"
    gds.write_bytes(b"not a gds")
    with pytest.raises(template.TemplateError, match="cannot read"):
        template.build_rows(kit.stdcell_lef(), kit.tech_lef(), gds, kit.pdn_tcl())


def test_missing_lef_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="cannot read"):
        template.build_rows(tmp_path / "none.lef", kit.tech_lef(), kit.stdcell_gds(), kit.pdn_tcl())


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        template.generate()


# ------------------------------------------------------------------------------
# Metal2 band around the rails (design review DR-16)
# ------------------------------------------------------------------------------

FOLLOWPIN = "add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44}"


def band_with(tmp_path, old=None, new=None, tech_old=None, tech_new=None):
    """The band from the platform's pdn.tcl and the tech LEF, each with one edit."""
    pdn, tech = kit.pdn_tcl().read_text(), kit.tech_lef().read_text()
    for text, before, after, name in ((pdn, old, new, "pdn.tcl"), (tech, tech_old, tech_new, "sg13g2_tech.lef")):
        if before is not None:
            assert before in text, before
            text = text.replace(before, after)
        (tmp_path / name).write_text(text)
    rows = template.build_rows(kit.stdcell_lef(), tmp_path / "sg13g2_tech.lef", kit.stdcell_gds(),
                               tmp_path / "pdn.tcl")
    return rows["metal2_rail_band"][0]


def test_band_is_the_stack_landing_and_the_metal2_spacing():
    # a routed block's stack lands 1.84 x 0.29 um of Metal2 on the 0.44 um rail
    table = template.load()
    assert table["metal2_rail_band"] == pytest.approx(0.29 / 2 + 0.21)
    source = next(row for row in template.TABLE.read_text().splitlines() if row.startswith("metal2_rail_band,"))
    assert "pdn.tcl" in source and "via1Array" in source


def test_stack_runs_from_the_followpins_to_the_stripes():
    grid = template.stack()
    assert (grid.followpin_layer, grid.stripe_layer) == ("Metal1", "TopMetal1")
    assert grid.cut_layers == ("Via1", "Via2", "Via3", "Via4", "TopVia1")


@pytest.mark.parametrize("width, band", [("0.615", 0.355), ("0.62", 0.56)])
def test_second_cut_row_widens_the_band(tmp_path, width, band):
    # one 0.19 um cut row fits up to 0.615 um, two from 0.62 um (0.22 um cut spacing)
    assert band_with(tmp_path, FOLLOWPIN, FOLLOWPIN.replace("0.44", width)) == pytest.approx(band)


def test_wider_metal2_enclosure_widens_the_band(tmp_path):
    old = "LAYER Metal2 ;\n        ENCLOSURE 0.050 0.005 ;\n\n    LAYER Via1"
    assert band_with(tmp_path, tech_old=old, tech_new=old.replace("0.050 0.005", "0.005 0.060")) == \
        pytest.approx(0.095 + 0.060 + 0.21)


@pytest.mark.parametrize("old, new, problem", [
    (" -followpins", "", "expected one follow-pin add_pdn_stripe, found 0"),
    (FOLLOWPIN, FOLLOWPIN.replace("{0.44}", "{wide}"), "-width of the follow-pin add_pdn_stripe is not a number"),
    (FOLLOWPIN, FOLLOWPIN.replace(" -width {0.44}", ""), "has no -width"),
    ("-layers {Metal1 TopMetal1}", "-layers {Metal5 TopMetal1}", "expected one add_pdn_connect from the Metal1"),
    ("-layers {Metal1 TopMetal1}", "-layers {Metal1 TopMetal9}", "no routing layer TopMetal9"),
    (FOLLOWPIN, FOLLOWPIN.replace("0.44", "0.20"), "no Via1 cut fits on the 0.2 um follow-pin"),
])
def test_garbled_power_grid_fails(tmp_path, old, new, problem):
    with pytest.raises(template.TemplateError, match=problem):
        band_with(tmp_path, old, new)


def test_missing_via_rule_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="no GENERATE via rule over Metal1, Via1, Metal2"):
        band_with(tmp_path, tech_old="ViaRULE via1Array GENERATE", tech_new="ViaRULE via1Array")


def test_missing_pdn_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="cannot read"):
        template.build_rows(kit.stdcell_lef(), kit.tech_lef(), kit.stdcell_gds(), tmp_path / "pdn.tcl")


def test_unset_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(kit.KitError, match="FLOW_HOME is not set"):
        template.generate()


def test_platform_of_an_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="platform 'nokit' not found"):
        kit.pdn_tcl("nokit")
