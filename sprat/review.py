# ------------------------------------------------------------------------------
# review.py: runs the review decks and collects their figures
# ------------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sprat import corners, kit, spice

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "review"
BUILD = ROOT / "build" / "review"
INCLUDES = ("sprat_cells.sp",)
WORKERS = 4

CASES = {
    "case1_sum_load":   ("tt",),
    "case2_side_state": ("tt",),
    "case3_weak_carry": ("tt", "ss"),
    "case4_mux_chain":  ("tt",),
}

PRINT_LINE = re.compile(r"^\s*print\s+([A-Za-z]\w*)\s*$", re.IGNORECASE | re.MULTILINE)


class ReviewError(RuntimeError):
    pass


def expected_figures(deck_text):
    names = PRINT_LINE.findall(deck_text)
    if not names:
        raise ReviewError("deck prints no figures")
    return names


def corner_names():
    try:
        return corners.names()
    except corners.CornerError as error:
        raise ReviewError(str(error)) from None


def find_corner(name):
    try:
        return corners.get(name)
    except corners.CornerError as error:
        raise ReviewError(str(error)) from None


def set_corner(deck_text, corner):
    chosen = find_corner(corner)
    rules = (
        (r"^\.lib cornerMOSlv\.lib mos_\w+$", f".lib cornerMOSlv.lib {chosen.models}"),
        (r"^\.param supply = \S+$",          f".param supply = {chosen.vdd:.2f}"),
        (r"^\.temp \S+$",                    f".temp {chosen.temp:g}"),
    )
    for pattern, line in rules:
        deck_text, count = re.subn(pattern, line, deck_text, flags=re.MULTILINE)
        if count != 1:
            raise ReviewError(f"deck needs exactly one line matching '{pattern}', found {count}")
    return deck_text


def run_case(case, corner, build=BUILD, decks=DECKS, ngspice="ngspice", spiceinit=None):
    label = f"{case} {corner}"
    try:
        spice.find_ngspice(ngspice)
    except spice.SpiceError as error:
        raise ReviewError(str(error)) from None
    deck = decks / f"{case}.sp"
    if not deck.is_file():
        raise ReviewError(f"{label}: deck missing: {deck}")
    deck_text = deck.read_text()
    text = set_corner(deck_text, corner)
    expected = expected_figures(deck_text)

    # run folder
    try:
        folder = spice.prepare(build / case / corner, spiceinit)
        (folder / deck.name).write_text(text)
        for name in INCLUDES:
            if (decks / name).is_file():
                shutil.copy(decks / name, folder / name)
        output = spice.run(deck.name, folder, label, ngspice)
    except spice.SpiceError as error:
        raise ReviewError(str(error)) from None

    try:
        return spice.parse_figures(output, expected, label)
    except spice.SpiceError as error:
        raise ReviewError(f"{error}\n  see {folder / 'stderr.log'}") from None


def jobs_for(cases, corner=None):
    known = corner_names()
    jobs = []
    for case in cases:
        if case not in CASES:
            raise ReviewError(f"unknown case '{case}'")
        for each in (corner,) if corner else CASES[case]:
            if each not in known:
                raise ReviewError(f"{case}: unknown corner '{each}' (the limits file has {', '.join(known)})")
            jobs.append((case, each))
    return jobs


def run_all(jobs, workers=WORKERS, **options):
    def attempt(job):
        try:
            return job, run_case(*job, **options), None
        except (ReviewError, kit.KitError, OSError) as error:
            return job, None, str(error)

    with ThreadPoolExecutor(max_workers=max(1, min(workers, WORKERS, spice.workers()))) as pool:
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
    try:
        known = corner_names()
    except ReviewError as error:
        print(f"review: {error}", file=sys.stderr)
        return 1

    parser = argparse.ArgumentParser(prog="python -m sprat.review")
    parser.add_argument("--corner", choices=known,
                        help="run every case at this corner instead of its own")
    parser.add_argument("--case", action="append", choices=sorted(CASES),
                        help="run only this case; may be repeated")
    parser.add_argument("--ngspice", default=os.environ.get("SPRAT_NGSPICE", "ngspice"))
    args = parser.parse_args(argv)

    try:
        spice.find_ngspice(args.ngspice)
        jobs = jobs_for(args.case or list(CASES), args.corner)
    except (ReviewError, spice.SpiceError) as error:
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
