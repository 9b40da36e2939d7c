# ------------------------------------------------------------------------------
# test_build.py: build entry points on bad input
# ------------------------------------------------------------------------------
from sprat import build, views


def test_unknown_cell_fails(capsys):
    assert build.main(["nosuchcell"]) == 1
    assert "no cell 'nosuchcell'" in capsys.readouterr().err


def test_missing_layout_fails(tmp_path, capsys):
    assert views.main(["sprat_mux2_tg_1", "--build", str(tmp_path), "--out", str(tmp_path / "lef")]) == 1
    assert "cannot read" in capsys.readouterr().err
