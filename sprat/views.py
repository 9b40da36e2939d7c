# ------------------------------------------------------------------------------
# views.py: committed views written from the built layouts
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from sprat import lef, records
from sprat.build import BUILD, CELLS


def write_views(cells, build=BUILD, out=Path("lef")):
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{lef.SITE}.lef").write_text(lef.site())
    for cell in cells:
        lef.write(build / "gds" / f"{cell}.gds", cell, Path("cells") / cell / f"{cell}.cdl",
                  out / f"{cell}.lef")


def recorded_cells(folder=records.CELLS_DIR, recipes=CELLS):
    """(cells with a record and a recipe, cells with a record only)."""
    names = records.names(folder)
    strays = [cell for cell in recipes if cell not in names]
    if strays:
        raise records.RecordError(f"no record under {folder} for {', '.join(strays)}")
    return [name for name in names if name in recipes], [name for name in names if name not in recipes]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sprat.views")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--out", type=Path, default=Path("lef"))
    args = parser.parse_args(argv)
    try:
        cells = args.cells
        if not cells:
            cells, unbuilt = recorded_cells()
            if unbuilt:
                print(f"views: no LEF for {', '.join(unbuilt)}: no layout recipe yet", file=sys.stderr)
        write_views(cells, args.build, args.out)
    except (lef.LefError, records.RecordError, OSError, KeyError) as error:
        print(f"views: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
