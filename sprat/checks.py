# ------------------------------------------------------------------------------
# checks.py: pin grid, label and rail band checks
# ------------------------------------------------------------------------------
import argparse
import re
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from sprat import cdl, template
from sprat.build import BUILD, CELLS
from sprat.devices import MODELS
from sprat.gds import read_cell
from sprat.layout import LAYERS

GRID = 0.48
# Metal1 of the tech LEF's Via1 cells, as half extents (x, y)
VIA1_LANDINGS = [(0.145, 0.105), (0.105, 0.145)]
DBU = 0.001
# relative W and L difference the schematic comparison forgives
SIZE_TOLERANCE = 0.01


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
# Labels on the schematic nets of their names
# ------------------------------------------------------------------------------

def mos_devices(cdl_text, cell, source="CDL"):
    """(ports, {instance: Mos}) of a CDL subcircuit, read by the schematic reader of the build."""
    try:
        return cdl.parse(cdl_text, cell, source)
    except cdl.CdlError as error:
        raise CheckError(str(error)) from None


def gate_nets(cdl_text, cell, source="CDL"):
    """Inner nets that drive a MOS gate, from a CDL subcircuit."""
    return inner_gates(*mos_devices(cdl_text, cell, source))


def inner_gates(ports, devices):
    return sorted({device.gate for device in devices.values()} - set(ports))


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None


def spice_netlist(cell, ports, devices):
    """Netlist of the parsed subcircuit, read back by KLayout's SPICE reader."""
    # m and ng are checked to be 1 and left out for the reader
    lines = [f".SUBCKT {cell} {' '.join(ports)}"]
    lines += [f"{name} {mos.drain} {mos.gate} {mos.source} {mos.bulk} {mos.model} w={mos.w}u l={mos.l}u"
              for name, mos in devices.items()]
    lines += [".ENDS", ""]
    netlist = db.Netlist()
    with tempfile.TemporaryDirectory() as folder:
        spice = Path(folder) / f"{cell}.sp"
        spice.write_text("\n".join(lines))
        try:
            netlist.read(str(spice), db.NetlistSpiceReader())
        except RuntimeError as error:
            raise CheckError(f"SPICE reader on {cell}: {error}") from None
    return netlist


def extract(layout, cell):
    """LayoutVsSchematic of cell, flattened in place, with its devices and nets extracted."""
    cell.flatten(True)
    lvs = db.LayoutVsSchematic(db.RecursiveShapeIterator(layout, cell, []))
    activ, poly, cont, metal1, psd, nwell, via1, metal2 = (
        lvs.make_layer(layout.layer(*LAYERS[key]), key)
        for key in ("activ", "gatpoly", "cont", "metal1", "psd", "nwell", "via1", "metal2"))
    texts = lvs.make_text_layer(layout.layer(*LAYERS["metal1txt"]), "metal1txt")
    substrate = lvs.make_layer("substrate")

    # Taps are told apart from device diffusion by implant and well, not by
    # shape: n-diffusion in NWell and p-diffusion outside it is a tap, so a
    # rail strip never forms a channel, even where poly crosses it.
    n_diff = (activ - psd) - nwell
    p_diff = (activ & psd) & nwell
    n_tap = (activ - psd) & nwell
    p_tap = (activ & psd) - nwell
    n_gate, p_gate = n_diff & poly, p_diff & poly
    n_sd, p_sd = n_diff - poly, p_diff - poly
    for region, name in ((n_gate, "n_gate"), (p_gate, "p_gate"), (n_sd, "n_sd"), (p_sd, "p_sd"),
                         (n_tap, "n_tap"), (p_tap, "p_tap")):
        lvs.register(region, name)

    # Bulk as drawn: NMOS on the substrate, a global net joined to the
    # p-taps; PMOS on the NWell, joined to the n-taps. The CDL's VSS and VDD
    # bodies then match only through tapped rails.
    lvs.extract_devices(db.DeviceExtractorMOS4Transistor(MODELS["nmos"]),
                        {"SD": n_sd, "G": n_gate, "P": poly, "W": substrate})
    lvs.extract_devices(db.DeviceExtractorMOS4Transistor(MODELS["pmos"]),
                        {"SD": p_sd, "G": p_gate, "P": poly, "W": nwell})

    # connectivity
    for region in (n_sd, p_sd, n_tap, p_tap, poly, cont, metal1, via1, metal2, nwell):
        lvs.connect(region)
    for region in (n_sd, p_sd, n_tap, p_tap, poly):
        lvs.connect(region, cont)
    lvs.connect(cont, metal1)
    lvs.connect(metal1, via1)
    lvs.connect(via1, metal2)

    # Labels name the layout nets only so that the comparer can settle
    # symmetric nets; each label is still probed for its own net afterwards.
    lvs.connect(metal1, texts)
    lvs.connect(nwell, n_tap)
    lvs.connect_global(substrate, "substrate")
    lvs.connect_global(p_tap, "substrate")
    lvs.extract_netlist()
    return lvs, metal1


def _device_text(device, prefix=""):
    size = f"W={device.parameter('W'):g} L={device.parameter('L'):g}"
    return f"{prefix}{device.expanded_name()} ({device.device_class().name.lower()} {size})"


def mismatches(xref):
    """Reasons of a failed comparison, one per unpaired or unequal device or net."""
    # a device pair whose sizes differ past the tolerance is only a warning
    bad = (db.NetlistCrossReference.NoMatch, db.NetlistCrossReference.Mismatch,
           db.NetlistCrossReference.MatchWithWarning)
    reasons = []
    for circuit in xref.each_circuit_pair():
        if circuit.first() is None or circuit.second() is None:
            reasons.append(f"circuit {(circuit.first() or circuit.second()).name} has no partner")
            continue

        # the SPICE reader drops the M of the instance names
        for pair in xref.each_device_pair(circuit):
            layout, schematic = pair.first(), pair.second()
            if pair.status() not in bad:
                continue
            if layout is None:
                reasons.append(f"schematic device {_device_text(schematic, 'M')} is not in the layout")
            elif schematic is None:
                place = layout.trans.disp
                reasons.append(f"layout device {_device_text(layout)} at ({place.x:g}, {place.y:g}) "
                               "is not in the schematic")
            else:
                unlike = "sized" if pair.status() == db.NetlistCrossReference.MatchWithWarning else "wired"
                reasons.append(f"layout device {_device_text(layout)} is {unlike} unlike "
                               f"schematic {_device_text(schematic, 'M')}")

        for pair in xref.each_net_pair(circuit):
            layout, schematic = pair.first(), pair.second()
            if pair.status() not in bad:
                continue
            if layout is None:
                reasons.append(f"schematic net {schematic.expanded_name()} is not in the layout")
            elif schematic is None:
                reasons.append(f"layout net {layout.expanded_name()} is not in the schematic")
            else:
                reasons.append(f"layout net {layout.expanded_name()} differs from "
                               f"schematic net {schematic.expanded_name()}")
    return reasons or ["the comparer gave no reason"]


def label_faults(cdl_path, gds_path, cell_name):
    """Labels on another schematic net than their name, and inner gate nets without a label."""
    cdl_text = read_text(cdl_path)
    ports, devices = mos_devices(cdl_text, cell_name, Path(cdl_path).name)
    schematic = spice_netlist(cell_name, ports, devices)
    layout, cell = read_cell(gds_path, cell_name, CheckError)
    text_index = layout.find_layer(*LAYERS["metal1txt"])
    labels = []
    if text_index is not None:
        labels = [(shape.text.string, shape.text.trans.disp)
                  for shape in cell.shapes(text_index).each() if shape.is_text()]

    # layout against schematic
    lvs, metal1 = extract(layout, cell)
    for netlist in (lvs.netlist(), schematic):
        netlist.combine_devices()
        for device_class in netlist.each_device_class():
            sizes = db.EqualDeviceParameters(db.DeviceClassMOS4Transistor.PARAM_W, 0.0, SIZE_TOLERANCE)
            sizes += db.EqualDeviceParameters(db.DeviceClassMOS4Transistor.PARAM_L, 0.0, SIZE_TOLERANCE)
            device_class.equal_parameters = sizes
    lvs.reference = schematic
    if not lvs.compare(db.NetlistComparer()):
        return [f"{cell_name}: layout does not match the schematic: {reason}" for reason in mismatches(lvs.xref())]

    # each label against its partner net; the reader turns names to upper case
    spelling = {name.upper(): name for name in ports + [net for mos in devices.values()
                                                        for net in (mos.drain, mos.gate, mos.source, mos.bulk)]}
    faults = []
    named = set()
    for text, point in labels:
        where = f"{cell_name}: label {text} at ({point.x * layout.dbu:g}, {point.y * layout.dbu:g})"
        net = lvs.probe_net(metal1, point)
        partner = lvs.xref().other_net_for(net) if net is not None else None
        if net is None:
            faults.append(f"{where} is on no Metal1")
        elif partner is None:
            faults.append(f"{where} is on a layout net without a schematic partner")
        elif spelling[partner.name.upper()] != text:
            faults.append(f"{where} is on net {spelling[partner.name.upper()]}")
        else:
            named.add(text)
    faults += [f"{cell_name}: gate net {net} has no label" for net in inner_gates(ports, devices)
               if net not in named]
    return faults


# ------------------------------------------------------------------------------
# Metal2 out of the rail bands
# ------------------------------------------------------------------------------

def band_table(path=template.TABLE):
    """(band half-height, rails) from the template table."""
    try:
        table = template.load(path)
    except template.TemplateError as error:
        raise CheckError(str(error)) from None
    missing = [name for name in ("metal2_rail_band", "row_height", "vss_rail_y", "vdd_rail_y") if name not in table]
    if missing:
        raise CheckError(f"{path}: no row {', '.join(missing)}")
    if table["metal2_rail_band"] <= 0:
        raise CheckError(f"{path}: metal2_rail_band is {table['metal2_rail_band']:g}, not a positive height")
    return table["metal2_rail_band"], [(f"{position} {net}", y) for position, net, y in template.rails(table)]


def rail_band_faults(gds_path, cell_name, band, rail_list):
    """Metal2 shapes of the cell that reach into the open band around a rail, at any x."""
    layout, cell = read_cell(gds_path, cell_name, CheckError)
    index = layout.find_layer(*LAYERS["metal2"])
    if index is None:
        return []
    metal2 = db.Region(cell.begin_shapes_rec(index))
    metal2.merge()
    reach = metal2.bbox()
    half = round(band / layout.dbu)

    def um(value):
        return f"{value * layout.dbu:g}"

    faults = []
    for name, y in rail_list:
        centre = round(y / layout.dbu)
        strip = db.Region(db.Box(reach.left, centre - half, reach.right, centre + half))
        for polygon in metal2.each():
            shape = polygon.bbox()
            for piece in (db.Region(polygon) & strip).each():
                inside = piece.bbox()
                faults.append(f"{cell_name}: Metal2 ({um(shape.left)}, {um(shape.bottom)}) to "
                              f"({um(shape.right)}, {um(shape.top)}) reaches into the band of the {name} rail "
                              f"(y = {y - band:g} to {y + band:g}) over x = {um(inside.left)} to {um(inside.right)}")
    return faults


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sprat.checks")
    commands = parser.add_subparsers(dest="check", required=True)
    labels = commands.add_parser("labels", help="every label on the schematic net of its name")
    labels.add_argument("cells", nargs="+")
    labels.add_argument("--build", type=Path, default=BUILD)
    band = commands.add_parser("rail-band", help="no Metal2 in the band around each rail")
    band.add_argument("cells", nargs="*", default=CELLS)
    band.add_argument("--build", type=Path, default=BUILD)
    band.add_argument("--template", type=Path, default=template.TABLE)
    args = parser.parse_args(argv)
    if args.check == "rail-band":
        return rail_band_main(args)
    return each_cell(args.cells,
                     lambda cell: label_faults(Path("cells") / cell / f"{cell}.cdl",
                                               args.build / "gds" / f"{cell}.gds", cell),
                     "labels on their nets")


def each_cell(cells, faults_of, clean):
    """Prints each cell's faults, or that it is clean; 1 when any cell has a fault or cannot be read."""
    failed = False
    for cell in cells:
        try:
            faults = faults_of(cell)
        except CheckError as error:
            print(f"checks: {error}", file=sys.stderr)
            failed = True
            continue
        for fault in faults:
            print(fault)
        if not faults:
            print(f"{cell}: {clean}")
        failed = failed or bool(faults)
    return 1 if failed else 0


def rail_band_main(args):
    try:
        band, rail_list = band_table(args.template)
    except CheckError as error:
        print(f"checks: {error}", file=sys.stderr)
        return 1
    if not args.cells:
        print("checks: no cell to check", file=sys.stderr)
        return 1
    return each_cell(args.cells,
                     lambda cell: rail_band_faults(args.build / "gds" / f"{cell}.gds", cell, band, rail_list),
                     f"no Metal2 within {band:g} um of a rail")


if __name__ == "__main__":
    sys.exit(main())
