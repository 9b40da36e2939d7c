# ------------------------------------------------------------------------------
# spice.py: one ngspice runner for benches, study, search and characteriser
# ------------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from sprat import kit

ROOT = Path(__file__).resolve().parents[1]

FIGURE_LINE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*(.*?)\s*$")
SPICEINIT_EXTRA = "\n* sprat runs\nset num_threads=1\nset rndseed=1\n"


class SpiceError(RuntimeError):
    pass


def workers():
    """Cores this process may use, as taskset leaves them."""
    return max(1, len(os.sched_getaffinity(0)))


def find_ngspice(ngspice="ngspice"):
    binary = shutil.which(ngspice)
    if binary is None:
        raise SpiceError(f"ngspice not found: '{ngspice}' is not an executable on PATH")
    return binary


def prepare(folder, spiceinit=None):
    """Empties a run folder and writes the kit's .spiceinit with one thread and a fixed seed."""
    if spiceinit is None:
        spiceinit = kit.kit_file("libs.tech/ngspice/.spiceinit")

    # read before the folder is emptied, so a bad set-up leaves the last run in place
    try:
        text = Path(spiceinit).read_text()
    except OSError as error:
        raise SpiceError(f"cannot read {spiceinit}: {error.strerror}") from None

    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(text + SPICEINIT_EXTRA)
    return folder


def run(deck_name, folder, label, ngspice="ngspice"):
    """Runs one deck in batch in its folder, keeps both logs, and returns standard output."""
    binary = find_ngspice(ngspice)
    folder = Path(folder)
    env = dict(os.environ, PDK_ROOT=str(kit.pdk_root()), PDK=kit.KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([binary, "-b", deck_name], cwd=folder, env=env,
                                capture_output=True, text=True)
    except OSError as error:
        raise SpiceError(f"{label}: cannot start {binary} in {folder}: {error.strerror}") from None
    (folder / "stdout.log").write_text(result.stdout)
    (folder / "stderr.log").write_text(result.stderr)
    if result.returncode != 0:
        tail = "\n".join(result.stderr.strip().splitlines()[-5:])
        raise SpiceError(f"{label}: ngspice exited {result.returncode} in {folder}\n{tail}")
    return result.stdout


def extract(cells, config="signoff/sprat.toml"):
    """Netlists of the cells, layout and kit cells alike, by signoff extract into build/extracted."""
    if shutil.which("signoff") is None:
        raise SpiceError("signoff not found on PATH, so no netlist can be extracted")
    result = subprocess.run(["signoff", "extract", config, *cells], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SpiceError(f"signoff extract failed:\n{result.stdout[-800:]}{result.stderr[-800:]}")


def parse_figures(output, expected, label="ngspice"):
    """Printed name = number figures; a missing, repeated or garbled one fails."""
    if not expected:
        raise SpiceError(f"{label}: no figures asked for")
    wanted = set(expected)
    found = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, text = match.groups()
        if name in found:
            raise SpiceError(f"{label}: figure '{name}' printed twice")
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"{label}: figure '{name}' is not a number: '{text}'") from None
        if not math.isfinite(value):
            raise SpiceError(f"{label}: figure '{name}' is {text}")
        found[name] = value

    missing = [name for name in expected if name not in found]
    if missing:
        raise SpiceError(f"{label}: missing figures: {', '.join(missing)}")
    return {name: found[name] for name in expected}
