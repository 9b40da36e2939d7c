# ------------------------------------------------------------------------------
# test_block.py: driver and pass-through checks of the block netlist
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from sprat import block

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
