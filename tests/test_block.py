# ------------------------------------------------------------------------------
# test_block.py: netlist, stripe instance and via stack checks of the block
# ------------------------------------------------------------------------------
from pathlib import Path

import klayout.db as db
import pytest

from sprat import block, records, template

ROOT   = Path(__file__).resolve().parents[1]
CELLS  = ROOT / "cells"
GOOD   = (ROOT / "tests" / "cases" / "block" / "good.v").read_text()
MUX    = "  sprat_mux2_tg_1   u_mux    (.D0(hc), .D1(c2_n), .S(sel), .Y(my));\n"
XNOR   = "  sprat_xnor2_hyb_1 u_xnor   (.A(hs), .B(c2_n), .Y(xn));\n"
MUX_D0 = "u_mux.D0 (pass-through input of sprat_mux2_tg_1)"


def edited(*changes):
    text = GOOD
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def faults_of(tmp_path, text):
    path = tmp_path / "block.v"
    path.write_text(text)
    return block.block_faults(path, folder=CELLS)


def fails_with(tmp_path, text, problem):
    path = tmp_path / "block.v"
    path.write_text(text)
    with pytest.raises(block.BlockError, match=problem):
        block.block_faults(path, folder=CELLS)


# ------------------------------------------------------------------------------
# Passes
# ------------------------------------------------------------------------------

def test_good_block_passes(capsys):
    path = ROOT / "tests" / "cases" / "block" / "good.v"
    assert block.block_faults(path, folder=CELLS) == []
    assert block.main([str(path), "--cells", str(CELLS)]) == 0
    assert capsys.readouterr().out.strip().endswith("good, 10 instances, 19 nets: no faults")


def test_row_cell_feeding_a_pass_input_from_a_restoring_output_passes(tmp_path):
    # sprat_fa_hyb_1's CO is a pass-through output, the mirror's is not
    assert faults_of(tmp_path, edited(("(.A(s0), .B(s1)", "(.A(c1), .B(s1)"))) == []


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

def test_missing_row_cell(tmp_path, capsys):
    text = edited(("sprat_fa_hyb_1    u_hyb", "sprat_fa_mirror_1 u_hyb"))
    assert faults_of(tmp_path, text) == ["row cell sprat_fa_hyb_1 is not instantiated"]
    assert block.main([str(tmp_path / "block.v"), "--cells", str(CELLS)]) == 1
    assert "sprat_fa_hyb_1 is not instantiated" in capsys.readouterr().out


@pytest.mark.parametrize("order", ["driver first", "load first"])
def test_mux_fed_by_the_xnor(tmp_path, order):
    loaded = MUX.replace(".D0(hc)", ".D0(xn)")
    text = edited((MUX, loaded))
    if order == "load first":
        text = text.replace(XNOR, "").replace(loaded, loaded + XNOR)
        assert text.index("u_mux") < text.index("u_xnor")
    assert faults_of(tmp_path, text) == [f"{MUX_D0} is driven by pass-through output u_xnor.Y on net xn"]


def test_mux_fed_by_itself(tmp_path):
    faults = faults_of(tmp_path, edited((".D0(hc)", ".D0(my)")))
    assert faults == [f"{MUX_D0} is driven by pass-through output u_mux.Y on net my"]


def test_pass_output_through_an_assign(tmp_path):
    text = edited((".D0(hc)", ".D0(late)"), ("wire s0,", "wire late, s0,"),
                  ("  assign co", "  assign late = c2;\n  assign co"))
    assert faults_of(tmp_path, text) == [f"{MUX_D0} is driven by pass-through output u_hyb.CO on net late"]


@pytest.mark.parametrize("connection, drive", [
    (".CI(c_open)", "net c_open has no driver"),
    (".CI()", "the pin is unconnected"),
    ("", "the pin is unconnected"),
])
def test_hybrid_carry_in_driven_by_nothing(tmp_path, connection, drive):
    text = edited((".CI(c1),", connection + ("," if connection else "")), ("wire s0,", "wire c_open, s0,"))
    load = "u_hyb.CI (pass-through input of sprat_fa_hyb_1)"
    assert faults_of(tmp_path, text) == [f"{load} is driven by nothing: {drive}"]


def test_xnor_tied_low(tmp_path):
    assert faults_of(tmp_path, edited((".A(hs)", ".A(1'b0)"))) == [
        "u_xnor.A (pass-through input of sprat_xnor2_hyb_1) is tied to constant 1'b0"]


def test_xnor_tied_low_through_an_assign(tmp_path):
    text = edited((".A(hs)", ".A(low)"), ("wire s0,", "wire low, s0,"),
                  ("  assign co", "  assign low = 1'b0;\n  assign co"))
    assert faults_of(tmp_path, text) == [
        "u_xnor.A (pass-through input of sprat_xnor2_hyb_1) is tied to constant 1'b0 on net low"]


@pytest.mark.parametrize("line, fault", [
    ("  sg13g2_buf_1      u_extra  (.A(ci), .X(c1));\n", "net c1 has 2 drivers: u_mirror.CO, u_extra.X"),
    ("  assign c1 = ci;\n", "net ci has 2 drivers: input port ci, u_mirror.CO"),
])
def test_two_drivers_on_one_net(tmp_path, line, fault):
    assert faults_of(tmp_path, edited(("  // output registers\n", line + "  // output registers\n"))) == [fault]


# ------------------------------------------------------------------------------
# Unreadable netlists
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change, problem", [
    (("u_inv    (.A(c2)", "u_inv    .A(c2)"), r"block\.v:15: cannot read"),
    (("  assign co = c2_n;", "  always @(posedge clk) co <= c2_n;"), r"block\.v:25: cannot read"),
    (("sg13g2_inv_1 ", "sg13g2_inv_3 "), "sg13g2_inv_3 is neither a row cell nor a kit cell"),
    ((".Y(c2_n)", ".Z(c2_n)"), "sg13g2_inv_1 has no pin Z"),
    (("(.A(c2), .Y(c2_n))", "(c2, c2_n)"), "positional connection on u_inv"),
    ((".A(c2)", ".A(c3)"), "net 'c3' is not declared"),
    (("endmodule", ""), "no endmodule"),
])
def test_garbled_netlist_fails(tmp_path, change, problem):
    fails_with(tmp_path, edited(change), problem)


def test_missing_netlist_fails(tmp_path, capsys):
    with pytest.raises(block.BlockError, match="cannot read"):
        block.block_faults(tmp_path / "none.v", folder=CELLS)
    assert block.main([str(tmp_path / "none.v"), "--cells", str(CELLS)]) == 1
    assert "cannot read" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Stripe instances (design review DR-16)
# ------------------------------------------------------------------------------

HYBRID   = "sprat_fa_hyb_1"
GOOD_V   = ROOT / "tests" / "cases" / "block" / "good.v"
STACKS   = (ROOT / "tests" / "cases" / "block" / "stacks.def").read_text()
CUTS     = "(Via1, Via2, Via3, Via4, TopVia1)"
VSS_CELL = "stripe_vss_sprat_fa_hyb_1"
VDD_CELL = "stripe_vdd_sprat_fa_hyb_1"


def layouts(folder, carrying):
    """folder holding a layout of every row cell, with one Metal2 wire in those of carrying."""
    for name in records.names(CELLS):
        layout = db.Layout()
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(8, 0)).insert(db.Box(0, -220, 480, 220))
        if name in carrying:
            cell.shapes(layout.layer(10, 0)).insert(db.Box(100, 1000, 300, 2000))
        layout.write(str(folder / f"{name}.gds"))
    return folder


def test_cells_with_metal2_are_found_from_their_layouts(tmp_path):
    names = records.names(CELLS)
    assert block.metal2_cells(names, layouts(tmp_path, {"sprat_ha_1", HYBRID})) == [HYBRID, "sprat_ha_1"]
    assert block.metal2_cells(names, layouts(tmp_path, set())) == []


def test_missing_layout_fails(tmp_path):
    with pytest.raises(block.BlockError, match="cannot read"):
        block.metal2_cells(["sprat_ha_1"], tmp_path)


def test_stripe_netlist_passes_the_block_check(tmp_path):
    out = tmp_path / "in.v"
    block.write_stripe_netlist(GOOD_V, out, [HYBRID], folder=CELLS)
    text = out.read_text()
    assert f"  {HYBRID} {VSS_CELL} (.A(x), .B(y), .CI(x), .S(), .CO());\n" in text
    assert f"  {HYBRID} {VDD_CELL} (.A(y), .B(x), .CI(y), .S(), .CO());\n" in text
    _, instances, _, faults = block.check(out, folder=CELLS)
    assert (instances, faults) == (12, [])


def test_no_metal2_cell_adds_no_instance(tmp_path):
    out = tmp_path / "in.v"
    block.write_stripe_netlist(GOOD_V, out, [], folder=CELLS)
    assert out.read_text().split("\n", 1)[1] == GOOD


def test_stripe_instances_without_a_flip_flop_fail(tmp_path):
    path = tmp_path / "block.v"
    path.write_text("".join(line for line in GOOD.splitlines(keepends=True) if "sg13g2_dfrbpq_1" not in line))
    with pytest.raises(block.BlockError, match="no flip-flop output"):
        block.write_stripe_netlist(path, tmp_path / "in.v", [HYBRID], folder=CELLS)


def test_command_line_adds_the_stripe_instances(tmp_path, capsys):
    out = tmp_path / "in.v"
    gds = layouts(tmp_path, {HYBRID})
    assert block.main([str(GOOD_V), "--cells", str(CELLS), "--gds", str(gds), "--stripes", str(out)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"block: Metal2 in {HYBRID}, stripe instances {VSS_CELL}, {VDD_CELL} added"
    assert lines[1].endswith("good, 12 instances, 19 nets: no faults")


def test_command_line_without_metal2_says_so(tmp_path, capsys):
    gds = layouts(tmp_path, set())
    assert block.main([str(GOOD_V), "--cells", str(CELLS), "--gds", str(gds), "--stripes", str(tmp_path / "in.v")]) == 0
    assert capsys.readouterr().out.splitlines()[0] == "block: no cell carries Metal2, so no stripe instance is added"


# ------------------------------------------------------------------------------
# Via stacks over the stripe instances
# ------------------------------------------------------------------------------

def stacks_of(tmp_path, *changes):
    text = STACKS
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / "block.def"
    path.write_text(text)
    return block.stack_faults(path, [HYBRID], template.stack(), template.load(), CELLS)


def test_stacks_over_the_stripe_instances_pass(tmp_path):
    found, faults = stacks_of(tmp_path)
    assert faults == []
    assert found == [
        f"{VSS_CELL}: VSS stack on its bottom rail at y = 18.9 between x = 27.84 and 34.56, at x = 30.88",
        f"{VSS_CELL}: VSS stack on its top rail at y = 26.46 between x = 27.84 and 34.56, at x = 30.88",
        f"{VDD_CELL}: VDD stack on its middle rail at y = 22.68 between x = 65.76 and 72.48, at x = 68.68"]


def test_stacks_of_the_wrong_net_fail(tmp_path):
    found, faults = stacks_of(tmp_path, ("- VDD (", "- GND ("), ("- VSS (", "- VDD ("), ("- GND (", "- VSS ("))
    assert found == []
    assert faults == [
        f"{VSS_CELL}: no VSS via stack {CUTS} on its bottom rail at y = 18.9 between x = 27.84 and 34.56, "
        "where a VDD stack lies",
        f"{VSS_CELL}: no VSS via stack {CUTS} on its top rail at y = 26.46 between x = 27.84 and 34.56, "
        "where a VDD stack lies",
        f"{VDD_CELL}: no VDD via stack {CUTS} on its middle rail at y = 22.68 between x = 65.76 and 72.48, "
        "where a VSS stack lies"]


def test_stack_missing_a_cut_fails(tmp_path):
    _, faults = stacks_of(tmp_path, ("NEW Metal3 0 + SHAPE STRIPE ( 68680 22680 ) via3_4_2200_440_1_5_410_410", ""))
    assert faults == [f"{VDD_CELL}: no VDD via stack {CUTS} on its middle rail at y = 22.68 between x = 65.76 and 72.48"]


@pytest.mark.parametrize("shift, passes", [(0, False), (5, True), (None, True), (None, False)])
def test_stack_at_the_instance_edge(tmp_path, shift, passes):
    # the VSS stacks sit at x = 30.88 um; the instance's right edge on them
    # fails and 5 nm past passes, as do its left edge 5 nm short and on them
    width = round(records.load(HYBRID, CELLS).sites * 480)
    left = 30880 - width + shift if shift is not None else (30875 if passes else 30880)
    found, faults = stacks_of(tmp_path, ("FIXED ( 27840 18900 )", f"FIXED ( {left} 18900 )"))
    assert len(found) == (3 if passes else 1)
    assert len(faults) == (0 if passes else 2)


def test_instance_off_its_rails_fails(tmp_path):
    _, faults = stacks_of(tmp_path, ("FIXED ( 27840 18900 )", "FIXED ( 27840 26460 )"))
    assert faults == [f"{VSS_CELL}: no VSS via stack {CUTS} on its top rail at y = 34.02 between x = 27.84 and 34.56"]


@pytest.mark.parametrize("old, new, fault", [
    (f"    - {VDD_CELL} sprat_fa_hyb_1 + FIXED ( 65760 18900 ) N ;\n", "", f"{VDD_CELL}: not in "),
    (f"{VDD_CELL} sprat_fa_hyb_1 + FIXED ( 65760 18900 ) N", f"{VDD_CELL} sprat_fa_hyb_1", f"{VDD_CELL}: not placed"),
    (f"{VDD_CELL} sprat_fa_hyb_1", f"{VDD_CELL} sprat_fa_mirror_1",
     f"{VDD_CELL}: an instance of sprat_fa_mirror_1, not of {HYBRID}"),
    ("( 65760 18900 ) N", "( 65760 18900 ) E", f"{VDD_CELL}: placed rotated (E)"),
])
def test_stripe_instance_missing_or_misplaced_fails(tmp_path, old, new, fault):
    _, faults = stacks_of(tmp_path, (old, new))
    assert len(faults) == 1 and faults[0].startswith(fault)


@pytest.mark.parametrize("old, new, problem", [
    ("UNITS DISTANCE MICRONS 1000 ;", "", "no UNITS DISTANCE MICRONS"),
    ("COMPONENTS 4 ;", "COMPONENT 4 ;", "no COMPONENTS section"),
    ("END SPECIALNETS", "", "no SPECIALNETS section"),
    ("    - FILLER_0_0 sg13g2_fill_8", "    FILLER_0_0 sg13g2_fill_8", "cannot read 'FILLER_0_0"),
    ("( 68680 22680 ) via5_6_2200_440_1_2_840_840", "( 68680 22680 via5_6_2200_440_1_2_840_840",
     "unclosed point in net VDD"),
])
def test_garbled_def_fails(tmp_path, old, new, problem):
    with pytest.raises(block.BlockError, match=problem):
        stacks_of(tmp_path, (old, new))


def test_missing_def_fails(tmp_path, capsys):
    with pytest.raises(block.BlockError, match="cannot read"):
        block.stack_faults(tmp_path / "none.def", [HYBRID], template.stack(), template.load(), CELLS)
    gds = layouts(tmp_path, {HYBRID})
    assert block.main([str(GOOD_V), "--cells", str(CELLS), "--gds", str(gds), "--def", str(tmp_path / "none.def")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_command_line_confirms_the_stacks(tmp_path, capsys):
    gds = layouts(tmp_path, {HYBRID})
    path = ROOT / "tests" / "cases" / "block" / "stacks.def"
    assert block.main([str(GOOD_V), "--cells", str(CELLS), "--gds", str(gds), "--def", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 4 and lines[2].startswith(f"block: {VDD_CELL}: VDD stack on its middle rail")
