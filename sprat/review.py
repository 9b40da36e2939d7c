# ------------------------------------------------------------------------------
# review.py: runs the review decks and collects their figures
# ------------------------------------------------------------------------------
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sprat import kit

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "review"
BUILD = ROOT / "build" / "review"
INCLUDES = ("sprat_cells.sp",)
WORKERS = 4

CORNERS = {
    "tt": {"models": "mos_tt", "supply": "1.20", "temperature": "25"},
    "ss": {"models": "mos_ss", "supply": "1.08", "temperature": "125"},
}

CASES = {
    "case1_sum_load":   ("tt",),
    "case2_side_state": ("tt",),
    "case3_weak_carry": ("tt", "ss"),
    "case4_mux_chain":  ("tt",),
}

SPICEINIT_EXTRA = "\n* review runs\nset num_threads=1\nset rndseed=1\n"

FIGURE_LINE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*(.*?)\s*$")
PRINT_LINE = re.compile(r"^\s*print\s+([A-Za-z]\w*)\s*$", re.IGNORECASE | re.MULTILINE)


class ReviewError(RuntimeError):
    pass


def expected_figures(deck_text):
    names = PRINT_LINE.findall(deck_text)
    if not names:
        raise ReviewError("deck prints no figures")
    return names


def parse_figures(output, expected, label="ngspice"):
    wanted = set(expected)
    found = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, text = match.groups()
        if name in found:
            raise ReviewError(f"{label}: figure '{name}' printed twice")
        try:
            value = float(text)
        except ValueError:
            raise ReviewError(f"{label}: figure '{name}' is not a number: '{text}'") from None
        if not math.isfinite(value):
            raise ReviewError(f"{label}: figure '{name}' is {text}")
        found[name] = value

    missing = [name for name in expected if name not in found]
    if missing:
        raise ReviewError(f"{label}: missing figures: {', '.join(missing)}")
    return {name: found[name] for name in expected}


def set_corner(deck_text, corner):
    if corner not in CORNERS:
        raise ReviewError(f"unknown corner '{corner}'")
    values = CORNERS[corner]
    rules = (
        (r"^\.lib cornerMOSlv\.lib mos_\w+$", f".lib cornerMOSlv.lib {values['models']}"),
        (r"^\.param supply = \S+$", f".param supply = {values['supply']}"),
        (r"^\.temp \S+$", f".temp {values['temperature']}"),
    )
    for pattern, line in rules:
        deck_text, count = re.subn(pattern, line, deck_text, flags=re.MULTILINE)
        if count != 1:
            raise ReviewError(f"deck needs exactly one line matching '{pattern}', found {count}")
    return deck_text


def find_ngspice(ngspice):
    binary = shutil.which(ngspice)
    if binary is None:
        raise ReviewError(f"ngspice not found: '{ngspice}' is not an executable on PATH")
    return binary


def run_ngspice(binary, deck_name, folder, label):
    """Runs one deck in batch in its folder, keeps both logs, and returns standard output."""
    env = dict(os.environ, PDK_ROOT=str(kit.pdk_root()), PDK=kit.KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(
        [binary, "-b", deck_name], cwd=folder, env=env, capture_output=True, text=True
    )
    (folder / "stdout.log").write_text(result.stdout)
    (folder / "stderr.log").write_text(result.stderr)
    if result.returncode != 0:
        tail = "\n".join(result.stderr.strip().splitlines()[-5:])
        raise ReviewError(f"{label}: ngspice exited {result.returncode} in {folder}\n{tail}")
    return result.stdout


def run_case(case, corner, build=BUILD, decks=DECKS, ngspice="ngspice", spiceinit=None):
    label = f"{case} {corner}"
    binary = find_ngspice(ngspice)
    deck = decks / f"{case}.sp"
    if not deck.is_file():
        raise ReviewError(f"{label}: deck missing: {deck}")
    if spiceinit is None:
        spiceinit = kit.kit_file("libs.tech/ngspice/.spiceinit")

    # run folder
    folder = build / case / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(Path(spiceinit).read_text() + SPICEINIT_EXTRA)
    deck_text = deck.read_text()
    (folder / deck.name).write_text(set_corner(deck_text, corner))
    for name in INCLUDES:
        if (decks / name).is_file():
            shutil.copy(decks / name, folder / name)

    output = run_ngspice(binary, deck.name, folder, label)
    try:
        return parse_figures(output, expected_figures(deck_text), label)
    except ReviewError as error:
        raise ReviewError(f"{error}\n  see {folder / 'stderr.log'}") from None


def jobs_for(cases, corner=None):
    jobs = []
    for case in cases:
        if case not in CASES:
            raise ReviewError(f"unknown case '{case}'")
        for each in (corner,) if corner else CASES[case]:
            jobs.append((case, each))
    return jobs


def run_all(jobs, workers=WORKERS, **options):
    def attempt(job):
        try:
            return job, run_case(*job, **options), None
        except (ReviewError, kit.KitError, OSError) as error:
            return job, None, str(error)

    with ThreadPoolExecutor(max_workers=min(workers, WORKERS)) as pool:
        return list(pool.map(attempt, jobs))


def format_table(results):
    rows = [(corner, name, value) for (case, corner), figures, _ in results if figures
            for name, value in figures.items()]
    if not rows:
        return ""
    width = max(len(name) for _, name, _ in rows)
    lines = [f"{'corner':<8}{'figure':<{width + 2}}{'value':>12}"]
    for corner, name, value in rows:
        lines.append(f"{corner:<8}{name:<{width + 2}}{value:>12.4g}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sprat.review")
    parser.add_argument("--corner", choices=sorted(CORNERS),
                        help="run every case at this corner instead of its own")
    parser.add_argument("--case", action="append", choices=sorted(CASES),
                        help="run only this case; may be repeated")
    parser.add_argument("--ngspice", default=os.environ.get("SPRAT_NGSPICE", "ngspice"))
    args = parser.parse_args(argv)

    try:
        find_ngspice(args.ngspice)
        jobs = jobs_for(args.case or list(CASES), args.corner)
    except ReviewError as error:
        print(f"review: {error}", file=sys.stderr)
        return 1

    results = run_all(jobs, ngspice=args.ngspice)
    table = format_table(results)
    if table:
        print(table)
    errors = [error for _, _, error in results if error]
    for error in errors:
        print(f"review: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
