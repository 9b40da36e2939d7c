# ------------------------------------------------------------------------------
# test_spice.py: shared ngspice runner, figures and worker count
# ------------------------------------------------------------------------------
import sys

import pytest

from sprat import kit, spice
from ngspice_stub import fake_ngspice

OUTPUT = """
No. of Data Rows : 3014
d1                  =  1.966502e-10 targ=  1.292858e-09 trig=  1.096208e-09
case9_delay_ps = 1.966502e+02
case9_ratio = 6.636339e+00
Note: Simulation executed from .control section
"""

EXPECTED = ["case9_delay_ps", "case9_ratio"]




@pytest.fixture
def spiceinit(tmp_path):
    path = tmp_path / "spiceinit"
    path.write_text("* kit init\n")
    return path


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_complete_output_parses():
    figures = spice.parse_figures(OUTPUT, EXPECTED)
    assert figures == {"case9_delay_ps": pytest.approx(196.6502), "case9_ratio": pytest.approx(6.636339)}
    assert list(figures) == EXPECTED


def test_missing_value_fails():
    output = OUTPUT.replace("case9_ratio = 6.636339e+00\n", "")
    with pytest.raises(spice.SpiceError, match="missing figures: case9_ratio"):
        spice.parse_figures(output, EXPECTED)


@pytest.mark.parametrize("text", ["1.96x+02", "", "nan", "inf", "-inf"])
def test_garbled_value_fails(text):
    output = OUTPUT.replace("1.966502e+02", text)
    with pytest.raises(spice.SpiceError, match="case9_delay_ps"):
        spice.parse_figures(output, EXPECTED)


def test_repeated_value_fails():
    with pytest.raises(spice.SpiceError, match="printed twice"):
        spice.parse_figures(OUTPUT + "case9_ratio = 1.0\n", EXPECTED)


def test_empty_output_fails():
    with pytest.raises(spice.SpiceError, match="missing figures: case9_delay_ps, case9_ratio"):
        spice.parse_figures("", EXPECTED)


def test_nothing_asked_for_fails():
    with pytest.raises(spice.SpiceError, match="no figures asked for"):
        spice.parse_figures(OUTPUT, [])


def test_label_names_the_run():
    with pytest.raises(spice.SpiceError, match="^case9 ss: missing"):
        spice.parse_figures("", EXPECTED, "case9 ss")


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def test_prepare_empties_the_folder(tmp_path, spiceinit):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "stale.txt").write_text("from the last run\n")
    assert spice.prepare(folder, spiceinit) == folder
    assert sorted(path.name for path in folder.iterdir()) == [".spiceinit"]


def test_prepare_sets_one_thread_and_a_fixed_seed(tmp_path, spiceinit):
    text = (spice.prepare(tmp_path / "a" / "b", spiceinit) / ".spiceinit").read_text()
    assert text.startswith("* kit init\n")
    lines = text.splitlines()
    assert "set num_threads=1" in lines
    assert "set rndseed=1" in lines


def test_prepare_without_spiceinit_keeps_the_last_run(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "stdout.log").write_text("last run\n")
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.prepare(folder, tmp_path / "none")
    assert (folder / "stdout.log").read_text() == "last run\n"


def test_prepare_without_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError, match="not found"):
        spice.prepare(tmp_path / "run")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_missing_binary_fails():
    with pytest.raises(spice.SpiceError, match="ngspice not found: '/nonexistent/ngspice'"):
        spice.find_ngspice("/nonexistent/ngspice")


def test_missing_binary_fails_at_run(tmp_path, spiceinit):
    folder = spice.prepare(tmp_path / "run", spiceinit)
    with pytest.raises(spice.SpiceError, match="ngspice not found"):
        spice.run("deck.sp", folder, "case9 tt", "/nonexistent/ngspice")


def test_run_returns_output_and_keeps_logs(tmp_path, spiceinit, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    body = (f"print({OUTPUT!r})\nprint('warning: one', file=sys.stderr)\n"
            "print('args', sys.argv[1:], 'cwd', os.path.basename(os.getcwd()))\n"
            "print('threads', os.environ['OMP_NUM_THREADS'], os.environ['PDK'], os.environ['PDK_ROOT'])")
    ngspice = fake_ngspice(tmp_path, body)
    folder = spice.prepare(tmp_path / "run", spiceinit)
    output = spice.run("deck.sp", folder, "case9 tt", ngspice)

    assert spice.parse_figures(output, EXPECTED)["case9_ratio"] == pytest.approx(6.636339)
    assert "args ['-b', 'deck.sp'] cwd run" in output
    assert f"threads 1 ihp-sg13g2 {tmp_path}" in output
    assert (folder / "stdout.log").read_text() == output
    assert (folder / "stderr.log").read_text() == "warning: one\n"


def test_nonzero_exit_fails_and_keeps_logs(tmp_path, spiceinit):
    body = f"print({OUTPUT!r})\nprint('Error: no such model', file=sys.stderr)\nsys.exit(1)"
    ngspice = fake_ngspice(tmp_path, body)
    folder = spice.prepare(tmp_path / "run", spiceinit)
    with pytest.raises(spice.SpiceError, match="case9 tt: ngspice exited 1 .*\nError: no such model"):
        spice.run("deck.sp", folder, "case9 tt", ngspice)
    assert "case9_ratio" in (folder / "stdout.log").read_text()


def test_binary_that_cannot_start_fails(tmp_path, spiceinit):
    script = tmp_path / "broken-ngspice"
    script.write_text("#!/nonexistent/interpreter\n")
    script.chmod(0o755)
    folder = spice.prepare(tmp_path / "run", spiceinit)
    with pytest.raises(spice.SpiceError, match="cannot start"):
        spice.run("deck.sp", folder, "case9 tt", str(script))


# ------------------------------------------------------------------------------
# Workers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cores, expected", [({0, 1}, 2), ({3}, 1), (set(range(16)), 16)])
def test_workers_follow_the_affinity(monkeypatch, cores, expected):
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: cores)
    monkeypatch.setattr(spice.os, "cpu_count", lambda: 64)
    assert spice.workers() == expected


def test_workers_never_below_one(monkeypatch):
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: set())
    assert spice.workers() == 1


def test_extraction_without_signoff_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(spice.SpiceError, match="signoff not found on PATH"):
        spice.extract(["sprat_mux2_tg_1"])
