# ------------------------------------------------------------------------------
# build.py: layouts of every cell into build/
# ------------------------------------------------------------------------------
import argparse
import importlib
import sys
from pathlib import Path

from sprat import devices, kit, layout

CELLS = ["sprat_mux2_tg_1", "sprat_xnor2_hyb_1"]
BUILD = Path("build")


def recipe(name):
    if name not in CELLS:
        raise KeyError(f"no cell '{name}'; the cells are {', '.join(CELLS)}")
    return importlib.import_module(f"sprat.cells.{name}")


def build_cells(names, build=BUILD):
    modules = [recipe(name) for name in names]
    wanted = [device for module in modules for device in module.DEVICES]
    device_gds = devices.build(wanted, build / "devices")
    paths = {}
    for module in modules:
        cell = layout.CellLayout(module.NAME, module.SITES, device_gds)
        module.draw(cell)
        cell.frame()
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
    except (devices.DeviceError, kit.KitError, KeyError) as error:
        print(f"build: {error.args[0]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
