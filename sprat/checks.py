# ------------------------------------------------------------------------------
# checks.py: pin grid and inner-net label checks
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import klayout.db as db

from sprat.gds import read_cell
from sprat.layout import LAYERS

GRID = 0.48
# Metal1 of the tech LEF's Via1 cells, as half extents (x, y)
VIA1_LANDINGS = [(0.145, 0.105), (0.105, 0.145)]
DBU = 0.001


class CheckError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Pins on the Metal2 grid
# ------------------------------------------------------------------------------

def signal_pins(lef_text, source="LEF"):
    """{(macro, pin): [rects in um]} for every signal pin on Metal1."""
    macros = re.findall(r"^MACRO\s+(\S+)(.*?)^END\s+\1\s*$", lef_text, re.S | re.M)
    if not macros:
        raise CheckError(f"{source}: no MACRO")
    pins = {}
    for macro, body in macros:
        for pin, pin_body in re.findall(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\s*$", body, re.S | re.M):
            if not re.search(r"USE\s+SIGNAL\s*;", pin_body):
                continue
            rects = []
            layer = None
            for line in pin_body.splitlines():
                words = line.replace(";", " ").split()
                if words[:1] == ["LAYER"]:
                    layer = words[1] if len(words) > 1 else None
                elif words[:1] == ["RECT"]:
                    try:
                        x0, y0, x1, y1 = (float(word) for word in words[1:])
                    except ValueError:
                        raise CheckError(f"{source}: garbled RECT in {macro}/{pin}: {line.strip()}") from None
                    if layer == "Metal1":
                        rects.append((x0, y0, x1, y1))
            if not rects:
                raise CheckError(f"{source}: {macro}/{pin} has no Metal1 RECT")
            pins[(macro, pin)] = rects
    return pins


def covers_grid(rects, grid=GRID):
    """True when a Via1 Metal1 landing centred on a vertical grid line fits inside the pin."""
    region = db.Region()
    for x0, y0, x1, y1 in rects:
        region.insert(db.Box(round(x0 / DBU), round(y0 / DBU), round(x1 / DBU), round(y1 / DBU)))
    region.merge()
    bbox = region.bbox()
    pitch = round(grid / DBU)
    edges = {round(y1 / DBU) for _, y0, _, y1 in rects} | {round(y0 / DBU) for _, y0, _, y1 in rects}
    for half_x, half_y in VIA1_LANDINGS:
        hx, hy = round(half_x / DBU), round(half_y / DBU)
        for index in range(-(-(bbox.left + hx) // pitch), (bbox.right - hx) // pitch + 1):
            x = index * pitch
            for y in {edge + hy for edge in edges} | {edge - hy for edge in edges}:
                landing = db.Region(db.Box(x - hx, y - hy, x + hx, y + hy))
                if (landing - region).is_empty():
                    return True
    return False


def off_grid_pins(lef_path):
    path = Path(lef_path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    return sorted(f"{macro}/{pin}" for (macro, pin), rects in signal_pins(text, path.name).items()
                  if not covers_grid(rects))


# ------------------------------------------------------------------------------
# Labels on inner gate nets
# ------------------------------------------------------------------------------

def gate_nets(cdl_text, cell, source="CDL"):
    """Inner nets that drive a MOS gate, from a CDL subcircuit."""
    match = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ENDS", cdl_text, re.S | re.M | re.I)
    if not match:
        raise CheckError(f"{source}: no .SUBCKT {cell}")
    ports = set(match.group(1).split())
    nets = set()
    for line in match.group(2).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if not words[0].upper().startswith("M") or len(words) < 6:
            raise CheckError(f"{source}: unparsed line in {cell}: {line.strip()}")
        gate = words[2]
        if gate not in ports:
            nets.add(gate)
    return sorted(nets)


def labelled_nets(gds_path, cell_name):
    """Names of the text labels in the top cell that sit on Metal1."""
    layout, cell = read_cell(gds_path, cell_name, CheckError)
    metal_index = layout.find_layer(*LAYERS["metal1"])
    text_index = layout.find_layer(*LAYERS["metal1txt"])
    if metal_index is None or text_index is None:
        return set()
    metal = db.Region(cell.begin_shapes_rec(metal_index))
    names = set()
    for shape in cell.shapes(text_index).each():
        if shape.is_text():
            point = shape.text.trans.disp
            if not metal.interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty():
                names.add(shape.text.string)
    return names


def unlabelled_gate_nets(cdl_path, gds_path, cell_name):
    try:
        text = Path(cdl_path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {cdl_path}: {error.strerror}") from None
    wanted = gate_nets(text, cell_name, Path(cdl_path).name)
    return sorted(set(wanted) - labelled_nets(gds_path, cell_name))
