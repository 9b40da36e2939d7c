# ------------------------------------------------------------------------------
# stream.py: block GDS from the routed DEF and the cell layouts
# ------------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db


def stream(def_path, lefs, cell_gds, map_file, out):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(map_file)
    config.lef_files = [str(path) for path in lefs]
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2

    macros = []
    for path in cell_gds:
        library = db.Layout()
        library.read(str(path))
        macros.append(library)
    config.macro_layouts = macros

    layout = db.Layout()
    layout.read(str(def_path), options)
    top = layout.top_cells()
    if len(top) != 1:
        raise RuntimeError(f"{def_path}: {len(top)} top cells after reading")
    empty = sorted(cell.name for cell in layout.each_cell()
                   if cell.is_empty() and cell.parent_cells() and cell.name != top[0].name)
    if empty:
        raise RuntimeError(f"no layout for {', '.join(empty[:5])}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return top[0].name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m block.stream")
    parser.add_argument("def_path", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)

    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"
    lefs = [kit / "lef" / "sg13g2_tech.lef", kit / "lef" / "sg13g2_stdcell.lef", Path("lef").resolve() / "sprat_site.lef"]
    lefs += sorted(path.resolve() for path in Path("lef").glob("sprat_*.lef") if path.name != "sprat_site.lef")
    cell_gds = [kit / "gds" / "sg13g2_stdcell.gds"] + sorted(path.resolve() for path in Path("build/gds").glob("sprat_*.gds"))
    try:
        name = stream(args.def_path, lefs, cell_gds, platform / "sg13g2.map", args.out)
    except (RuntimeError, OSError) as error:
        print(f"stream: {error}", file=sys.stderr)
        return 1
    print(f"{name}: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
