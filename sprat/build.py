# ------------------------------------------------------------------------------
# build.py: layouts of every cell into build/
# ------------------------------------------------------------------------------
import argparse
import importlib
import sys
from pathlib import Path

from sprat import cdl, devices, kit, layout, records, strip

RECIPES = Path(__file__).parent / "cells"
CELLS = [name for name in records.names() if (RECIPES / f"{name}.py").is_file()]
BUILD = Path("build")


def recipe(name):
    if name not in CELLS:
        raise KeyError(f"no cell '{name}'; the cells are {', '.join(CELLS)}")
    return importlib.import_module(f"sprat.cells.{name}")


def draw(module, device_gds, schematic=None):
    """The cell of one recipe, drawn from its own schematic or from the one given."""
    record = records.load(module.NAME)
    cell = layout.CellLayout(module.NAME, record.sites, device_gds, schematic=schematic)
    module.draw(cell)
    cell.frame()
    return cell


def build_cells(names, build=BUILD):
    modules = [recipe(name) for name in names]
    wanted = [device for module in modules for device in getattr(module, "DEVICES", [])]
    device_gds = devices.build(wanted, build / "devices") if wanted else {}
    paths = {}
    for module in modules:
        cell = draw(module, device_gds)
        paths[module.NAME] = cell.write(build / "gds" / f"{module.NAME}.gds")
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sprat.build")
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--build", type=Path, default=BUILD)
    args = parser.parse_args(argv)
    try:
        for name, path in build_cells(args.cells, args.build).items():
            print(f"{name}: {path}")
    except (devices.DeviceError, kit.KitError, records.RecordError, cdl.CdlError, strip.StripError, KeyError) as error:
        print(f"build: {error.args[0]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
