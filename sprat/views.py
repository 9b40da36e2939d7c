# ------------------------------------------------------------------------------
# views.py: committed views written from the built layouts
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from sprat import lef
from sprat.build import BUILD, CELLS


def write_views(cells, build=BUILD, out=Path("lef")):
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{lef.SITE}.lef").write_text(lef.site())
    for cell in cells:
        lef.write(build / "gds" / f"{cell}.gds", cell, Path("cells") / cell / f"{cell}.cdl",
                  out / f"{cell}.lef")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sprat.views")
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--out", type=Path, default=Path("lef"))
    args = parser.parse_args(argv)
    try:
        write_views(args.cells, args.build, args.out)
    except (lef.LefError, OSError, KeyError) as error:
        print(f"views: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
