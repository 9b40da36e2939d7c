# ------------------------------------------------------------------------------
# test_review.py: review decks, corners and runner wiring
# ------------------------------------------------------------------------------
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from sprat import corners, kit, review, sizing, spice, study
from ngspice_stub import fake_ngspice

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





@pytest.fixture
def bench(tmp_path):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "case9.sp").write_text(DECK)
    (decks / "sprat_cells.sp").write_text("* cells\n")
    spiceinit = tmp_path / "spiceinit"
    spiceinit.write_text("* kit init\n")
    return {"decks": decks, "build": tmp_path / "build", "spiceinit": spiceinit}




# ------------------------------------------------------------------------------
# Decks and corners
# ------------------------------------------------------------------------------

def test_figures_come_from_print_lines():
    assert review.expected_figures(DECK) == EXPECTED


def test_deck_without_print_fails():
    with pytest.raises(review.ReviewError, match="prints no figures"):
        review.expected_figures(DECK.replace("print ", "* "))


def test_corner_lines_rewritten():
    deck = review.set_corner(DECK, "ss")
    assert ".lib cornerMOSlv.lib mos_ss\n.param supply = 1.08\n.temp 125\n" in deck
    assert review.set_corner(deck, "tt") == DECK


def test_corner_lines_follow_the_limits_file(fast_corner):
    deck = review.set_corner(DECK, "ff")
    assert ".lib cornerMOSlv.lib mos_ff\n.param supply = 1.32\n.temp -40\n" in deck


def test_unknown_corner_fails():
    with pytest.raises(review.ReviewError, match="unknown corner 'nokit' \\(the limits file has tt, ss\\)"):
        review.set_corner(DECK, "nokit")


def test_broken_limits_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(corners, "LIMITS", tmp_path / "none.toml")
    with pytest.raises(review.ReviewError, match="cannot read"):
        review.set_corner(DECK, "tt")


@pytest.mark.parametrize("line", [".temp 25\n", ".param supply = 1.20\n", ".lib cornerMOSlv.lib mos_tt\n"])
def test_deck_without_corner_line_fails(line):
    with pytest.raises(review.ReviewError, match="exactly one line .* found 0"):
        review.set_corner(DECK.replace(line, ""), "tt")


def test_deck_with_two_corner_lines_fails():
    with pytest.raises(review.ReviewError, match="exactly one line .* found 2"):
        review.set_corner(DECK.replace(".temp 25\n", ".temp 25\n.temp 27\n"), "tt")


def test_jobs_at_their_own_corners():
    assert review.jobs_for(["case3_weak_carry", "case1_sum_load"]) == [
        ("case3_weak_carry", "tt"), ("case3_weak_carry", "ss"), ("case1_sum_load", "tt")]
    assert review.jobs_for(["case3_weak_carry"], "ss") == [("case3_weak_carry", "ss")]


def test_unknown_case_fails():
    with pytest.raises(review.ReviewError, match="unknown case 'case9'"):
        review.jobs_for(["case9"])


def test_case_corner_missing_from_the_limits_file_fails(fast_corner):
    with pytest.raises(review.ReviewError, match="case1_sum_load: unknown corner 'tt'"):
        review.jobs_for(["case1_sum_load"])
    assert review.jobs_for(["case1_sum_load"], "ff") == [("case1_sum_load", "ff")]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_corner_choices_come_from_the_limits_file(fast_corner, capsys):
    with pytest.raises(SystemExit, match="2"):
        review.main(["--corner", "tt", "--ngspice", "/nonexistent/ngspice"])
    error = capsys.readouterr().err
    assert "[--corner {ff}]" in error and "invalid choice: 'tt'" in error
    assert review.main(["--corner", "ff", "--ngspice", "/nonexistent/ngspice"]) == 1
    assert "ngspice not found" in capsys.readouterr().err


def test_unknown_corner_fails_from_command_line(capsys):
    with pytest.raises(SystemExit, match="2"):
        review.main(["--corner", "ff"])
    error = capsys.readouterr().err
    assert "[--corner {tt,ss}]" in error and "invalid choice: 'ff'" in error


def test_missing_limits_file_fails_from_command_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(corners, "LIMITS", tmp_path / "none.toml")
    assert review.main([]) == 1
    assert "review: cannot read" in capsys.readouterr().err


def test_missing_binary_fails_from_command_line(capsys):
    assert review.main(["--ngspice", "/nonexistent/ngspice"]) == 1
    assert "ngspice not found" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Runner wiring
# ------------------------------------------------------------------------------

def test_one_runner_and_one_corner_table():
    for name in ("CORNERS", "SPICEINIT_EXTRA", "find_ngspice", "run_ngspice", "parse_figures"):
        assert not hasattr(review, name), name
    assert not hasattr(study, "CORNERS")
    for module in (study, sizing):
        assert "review" not in vars(module)


def test_missing_binary_fails(bench):
    with pytest.raises(review.ReviewError, match="ngspice not found"):
        review.run_case("case9", "tt", ngspice="/nonexistent/ngspice", **bench)


def test_missing_deck_fails(bench, tmp_path):
    ngspice = fake_ngspice(tmp_path, f"print({OUTPUT!r})")
    with pytest.raises(review.ReviewError, match="case8 tt: deck missing"):
        review.run_case("case8", "tt", ngspice=ngspice, **bench)


def test_run_collects_figures(bench, tmp_path):
    ngspice = fake_ngspice(tmp_path, f"print({OUTPUT!r})")
    figures = review.run_case("case9", "ss", ngspice=ngspice, **bench)
    assert figures == {"case9_delay_ps": pytest.approx(196.6502), "case9_ratio": pytest.approx(6.636339)}

    folder = bench["build"] / "case9" / "ss"
    spiceinit = (folder / ".spiceinit").read_text().splitlines()
    assert spiceinit[0] == "* kit init"
    assert "set num_threads=1" in spiceinit and "set rndseed=1" in spiceinit
    assert ".temp 125" in (folder / "case9.sp").read_text()
    assert (folder / "sprat_cells.sp").is_file()
    assert "case9_ratio" in (folder / "stdout.log").read_text()


def test_nonzero_exit_fails(bench, tmp_path):
    ngspice = fake_ngspice(tmp_path, f"print({OUTPUT!r})\nsys.exit(1)")
    with pytest.raises(review.ReviewError, match="ngspice exited 1"):
        review.run_case("case9", "tt", ngspice=ngspice, **bench)


def test_garbled_figure_fails(bench, tmp_path):
    ngspice = fake_ngspice(tmp_path, f"print({OUTPUT.replace('6.636339e+00', 'nan')!r})")
    with pytest.raises(review.ReviewError, match="case9_ratio' is nan\n  see .*stderr.log"):
        review.run_case("case9", "tt", ngspice=ngspice, **bench)


def test_failed_measurement_fails(bench, tmp_path):
    output = OUTPUT.replace("case9_ratio = 6.636339e+00\n", "")
    body = f"print({output!r})\nprint('Error: measure  d2  trig(TRIG) : out of interval', file=sys.stderr)"
    ngspice = fake_ngspice(tmp_path, body)
    results = review.run_all([("case9", "tt")], ngspice=ngspice, **bench)
    assert "missing figures: case9_ratio" in results[0][2]


class Pool(ThreadPoolExecutor):
    sizes = []

    def __init__(self, max_workers):
        self.sizes.append(max_workers)
        super().__init__(max_workers=max_workers)


@pytest.mark.parametrize("cores, asked, expected", [(2, 4, 2), (1, 4, 1), (16, 4, 4), (16, 9, 4), (3, 2, 2)])
def test_pool_capped_by_cores(monkeypatch, bench, cores, asked, expected):
    monkeypatch.setattr(spice, "workers", lambda: cores)
    monkeypatch.setattr(review, "ThreadPoolExecutor", Pool)
    Pool.sizes = []
    results = review.run_all([("case9", "tt")], workers=asked, ngspice="/nonexistent/ngspice", **bench)
    assert Pool.sizes == [expected]
    assert "ngspice not found" in results[0][2]


# ------------------------------------------------------------------------------
# One real run
# ------------------------------------------------------------------------------

def kit_present():
    try:
        kit.kit_file("libs.tech/ngspice/.spiceinit")
    except kit.KitError:
        return False
    return True


@pytest.fixture
def needs_ngspice_fixture():
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    assert kit_present(), "the process kit's ngspice set-up is missing"


needs_ngspice = pytest.mark.usefixtures("needs_ngspice_fixture")


@needs_ngspice
def test_case2_runs(tmp_path):
    figures = review.run_case("case2_side_state", "tt", build=tmp_path)
    assert figures["case2_a_to_co_b1_ci0_ps"] > figures["case2_a_to_co_b0_ci1_ps"] > 0


# ------------------------------------------------------------------------------
# Second simulations against deck figures
# ------------------------------------------------------------------------------

# the slow tests can be deselected with -k "not slow"

SLOW_BUILD = review.BUILD.parent / "review_tests"

WAVES_CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 3n
wrdata waves.txt v(a2) v(co2)
let supply_v = vecmax(v(vdd))
print supply_v
.endc"""

FOLLOWER = """sprat review test: NMOS source follower passing a one
.lib cornerMOSlv.lib mos_tt
.param supply = 1.20
.temp 25

VDD   vdd 0 {supply}
XMN   vdd vdd s 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
ILOAD s   0   1n

.control
set num_threads=1
op
let follower_vth_v = v(vdd) - v(s)
print follower_vth_v
.endc

.end
"""


def run_text(name, text, tmp_path):
    decks = tmp_path / "decks"
    decks.mkdir(exist_ok=True)
    (decks / f"{name}.sp").write_text(text)
    shutil.copy(review.DECKS / "sprat_cells.sp", decks)
    return review.run_case(name, "tt", build=SLOW_BUILD, decks=decks)


def crossings(time, values, level, rising):
    found = []
    for i in range(len(time) - 1):
        before, after = values[i], values[i + 1]
        if (before < level <= after) if rising else (before > level >= after):
            found.append(time[i] + (level - before) * (time[i + 1] - time[i]) / (after - before))
    return found


@needs_ngspice
def test_slow_case2_delay_matches_waveforms(tmp_path):
    deck_ps = review.run_case("case2_side_state", "tt", build=SLOW_BUILD)["case2_a_to_co_b0_ci1_ps"]

    # same circuit, waveforms instead of meas
    text = (review.DECKS / "case2_side_state.sp").read_text()
    text, count = re.subn(r"^\.control$.*^\.endc$", WAVES_CONTROL, text, flags=re.MULTILINE | re.DOTALL)
    assert count == 1
    half = 0.5 * run_text("case2_waves", text, tmp_path)["supply_v"]
    rows = (SLOW_BUILD / "case2_waves" / "tt" / "waves.txt").read_text().splitlines()
    assert rows[0].split() == ["time", "v(a2)", "v(co2)"]
    time, a, co = zip(*(map(float, row.split()) for row in rows[1:]))

    # A rise to CO rise
    a_rises = crossings(time, a, half, rising=True)
    assert len(a_rises) == 1 and not crossings(time, a, half, rising=False)
    co_rises = [t for t in crossings(time, co, half, rising=True) if t > a_rises[0]]
    assert co_rises
    waves_ps = (co_rises[0] - a_rises[0]) * 1e12
    assert abs(waves_ps - deck_ps) <= max(0.02 * deck_ps, 1.0)

    # CO never falls here, so a swapped target edge leaves the meas empty
    assert not crossings(time, co, half, rising=False)


@needs_ngspice
def test_slow_case3_level_matches_threshold(tmp_path):
    figures = review.run_case("case3_weak_carry", "tt", build=SLOW_BUILD)
    vth = run_text("nmos_follower", FOLLOWER, tmp_path)["follower_vth_v"]
    expected = figures["case3_supply_v"] - vth

    # 25 %: CO still charges at 5 ns, but half the level or either rail falls outside
    assert abs(figures["case3_pair_co_110_v"] - expected) <= 0.25 * expected


# ------------------------------------------------------------------------------
# Case 3 judgement on planted levels
# ------------------------------------------------------------------------------

def judgement_lines():
    text = (review.DECKS / "case3_weak_carry.sp").read_text()
    start = text.index("let short100")
    end = text.index("\n", text.index("let case3_pair_pass"))
    return text[start:end]


def judge(levels, pair, tmp_path):
    """Runs the deck's own shortfall lines on planted CO levels (V at 1.2 V)."""
    plants = "\n".join(f"let g{vector} = {value}" for vector, value in levels.items())
    folder = spice.prepare(tmp_path / "judge")
    (folder / "judge.sp").write_text("case 3 judgement on planted levels\nV1 vdd 0 1.2\nR1 vdd 0 1k\n"
                                     ".control\nop\nlet supply_v = v(vdd)\n"
                                     f"{plants}\nlet p110 = {pair}\n{judgement_lines()}\n"
                                     "print case3_gray_short_pct case3_gray_pass case3_pair_pass\n"
                                     ".endc\n.end\n")
    output = spice.run("judge.sp", folder, "case 3 judgement")
    names = ["case3_gray_short_pct", "case3_gray_pass", "case3_pair_pass"]
    return spice.parse_figures(output, names, "case 3 judgement")


RAILS = {"100": 0, "101": 1.2, "111": 1.2, "110": 1.2, "010": 0, "011": 1.2, "001": 0, "000": 0}


@needs_ngspice
def test_case3_limit_just_met_and_just_missed(tmp_path):
    met = judge(dict(RAILS, **{"111": 1.2 * 0.951}), 1.2 * 0.951, tmp_path)
    assert met["case3_gray_pass"] == 1 and met["case3_pair_pass"] == 1
    missed = judge(dict(RAILS, **{"111": 1.2 * 0.949}), 1.2 * 0.949, tmp_path)
    assert missed["case3_gray_pass"] == 0 and missed["case3_pair_pass"] == 0


@needs_ngspice
def test_case3_worst_vector_in_both_orders(tmp_path):
    low_first = judge(dict(RAILS, **{"101": 1.2 * 0.97, "011": 1.2 * 0.96}), 1.2, tmp_path)
    high_first = judge(dict(RAILS, **{"101": 1.2 * 0.96, "011": 1.2 * 0.97}), 1.2, tmp_path)
    assert low_first["case3_gray_short_pct"] == pytest.approx(4.0)
    assert high_first["case3_gray_short_pct"] == pytest.approx(4.0)
    low_side = judge(dict(RAILS, **{"010": 1.2 * 0.03, "001": 1.2 * 0.02}), 1.2, tmp_path)
    assert low_side["case3_gray_short_pct"] == pytest.approx(3.0)
