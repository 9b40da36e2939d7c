# ------------------------------------------------------------------------------
# test_review.py: parser and runner of the review decks
# ------------------------------------------------------------------------------
import shutil
import sys

import pytest

from sprat import kit, review

DECK = """review test deck
* corner
.lib cornerMOSlv.lib mos_tt
.param supply = 1.20
.temp 25
.control
print case9_delay_ps
print case9_ratio
.endc
.end
"""

OUTPUT = """
No. of Data Rows : 3014
d1                  =  1.966502e-10 targ=  1.292858e-09 trig=  1.096208e-09
case9_delay_ps = 1.966502e+02
case9_ratio = 6.636339e+00
Note: Simulation executed from .control section
"""

EXPECTED = ["case9_delay_ps", "case9_ratio"]


def fake_ngspice(folder, body):
    script = folder / "fake-ngspice"
    script.write_text(f"#!{sys.executable}\nimport sys\n{body}\n")
    script.chmod(0o755)
    return str(script)


@pytest.fixture
def bench(tmp_path):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "case9.sp").write_text(DECK)
    spiceinit = tmp_path / "spiceinit"
    spiceinit.write_text("* kit init\n")
    return {"decks": decks, "build": tmp_path / "build", "spiceinit": spiceinit}


# parser

def test_complete_output_parses():
    figures = review.parse_figures(OUTPUT, EXPECTED)
    assert figures == {"case9_delay_ps": pytest.approx(196.6502), "case9_ratio": pytest.approx(6.636339)}


def test_figures_come_from_print_lines():
    assert review.expected_figures(DECK) == EXPECTED


def test_missing_value_fails():
    output = OUTPUT.replace("case9_ratio = 6.636339e+00\n", "")
    with pytest.raises(review.ReviewError, match="missing figures: case9_ratio"):
        review.parse_figures(output, EXPECTED)


@pytest.mark.parametrize("text", ["1.96x+02", "", "nan", "inf"])
def test_garbled_value_fails(text):
    output = OUTPUT.replace("1.966502e+02", text)
    with pytest.raises(review.ReviewError, match="case9_delay_ps"):
        review.parse_figures(output, EXPECTED)


def test_repeated_value_fails():
    with pytest.raises(review.ReviewError, match="printed twice"):
        review.parse_figures(OUTPUT + "case9_ratio = 1.0\n", EXPECTED)


def test_corner_lines_rewritten():
    deck = review.set_corner(DECK, "ss")
    assert ".lib cornerMOSlv.lib mos_ss" in deck
    assert ".param supply = 1.08" in deck
    assert ".temp 125" in deck


def test_deck_without_corner_lines_fails():
    with pytest.raises(review.ReviewError, match="exactly one line"):
        review.set_corner(DECK.replace(".temp 25\n", ""), "tt")


# runner

def test_missing_binary_fails(bench):
    with pytest.raises(review.ReviewError, match="ngspice not found"):
        review.run_case("case9", "tt", ngspice="/nonexistent/ngspice", **bench)


def test_missing_binary_fails_from_command_line(capsys):
    assert review.main(["--ngspice", "/nonexistent/ngspice"]) == 1
    assert "ngspice not found" in capsys.readouterr().err


def test_run_collects_figures(bench, tmp_path):
    ngspice = fake_ngspice(tmp_path, f"print({OUTPUT!r})")
    figures = review.run_case("case9", "ss", ngspice=ngspice, **bench)
    assert figures["case9_ratio"] == pytest.approx(6.636339)

    folder = bench["build"] / "case9" / "ss"
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()
    assert ".temp 125" in (folder / "case9.sp").read_text()


def test_nonzero_exit_fails(bench, tmp_path):
    ngspice = fake_ngspice(tmp_path, f"print({OUTPUT!r})\nsys.exit(1)")
    with pytest.raises(review.ReviewError, match="ngspice exited 1"):
        review.run_case("case9", "tt", ngspice=ngspice, **bench)


def test_failed_measurement_fails(bench, tmp_path):
    output = OUTPUT.replace("case9_ratio = 6.636339e+00\n", "")
    body = f"print({output!r})\nprint('Error: measure  d2  trig(TRIG) : out of interval', file=sys.stderr)"
    ngspice = fake_ngspice(tmp_path, body)
    results = review.run_all([("case9", "tt")], ngspice=ngspice, **bench)
    assert "missing figures: case9_ratio" in results[0][2]


# one real run

def kit_present():
    try:
        kit.kit_file("libs.tech/ngspice/.spiceinit")
    except kit.KitError:
        return False
    return True


@pytest.mark.skipif(shutil.which("ngspice") is None or not kit_present(),
                    reason="needs ngspice and the process kit")
def test_case2_runs(tmp_path):
    figures = review.run_case("case2_side_state", "tt", build=tmp_path)
    assert figures["case2_a_to_co_b1_ci0_ps"] > figures["case2_a_to_co_b0_ci1_ps"] > 0
