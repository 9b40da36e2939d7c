# ------------------------------------------------------------------------------
# block.py: netlist, stripe instance and via stack checks of the block
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from sprat import kit, records, template
from sprat.gds import read_cell
from sprat.layout import LAYERS

KIT_VERILOG = "libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"
DIRECTIONS  = ("input", "output", "inout")
CONSTANT    = re.compile(r"1'[bB][01]$")
# directives that leave the netlist's meaning alone; any other is unreadable
HARMLESS    = re.compile(r"^[ \t]*`(timescale|default_nettype)\b[^\n]*", re.M)
COMMENT     = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
TOKEN       = re.compile(r"\\(?P<escaped>\S+)"
                         r"|(?P<name>[A-Za-z_][\w$]*)"
                         r"|(?P<constant>\d+'[bBhHdDoO]\w+)"
                         r"|(?P<number>\d+)"
                         r"|(?P<symbol>[().,;:\[\]{}=#])")
SPACE       = re.compile(r"\s*")
GDS         = Path("build") / "gds"
STRIPE      = "stripe_{net}_{cell}"
SUPPLY_NETS = ("VSS", "VDD")
ROTATED     = ("E", "W", "FE", "FW")


class BlockError(RuntimeError):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    line: int
    pins: dict = field(default_factory=dict)


@dataclass
class Module:
    name: str
    ports: list = field(default_factory=list)
    widths: dict = field(default_factory=dict)
    directions: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    assigns: list = field(default_factory=list)
    end: int = 0


# ------------------------------------------------------------------------------
# Kit and row cells
# ------------------------------------------------------------------------------

@lru_cache(maxsize=None)
def kit_pins():
    """{cell: {pin: direction}} from the kit's Verilog models."""
    path = kit.kit_file(KIT_VERILOG)
    cells = {}
    for cell, body in re.findall(r"^\s*module\s+(\w+)\s*\([^)]*\)\s*;(.*?)^\s*endmodule", path.read_text(),
                                 re.S | re.M):
        pins = {}
        for direction, names in re.findall(r"^\s*(input|output|inout)\s+([^;]*);", body, re.M):
            for pin in names.split(","):
                pins[pin.strip()] = direction
        cells[cell] = pins
    if not cells:
        raise BlockError(f"{path}: no cell models")
    return cells


def cell_pins(folder):
    """{cell: {pin: direction}} of kit and row cells; supplies have direction 'supply'."""
    rows = records.load_all(folder)
    if not rows:
        raise BlockError(f"no cell records under {folder}")
    cells = {}
    for cell, pins in kit_pins().items():
        cells[cell] = {**pins, **dict.fromkeys(records.SUPPLIES, "supply")}
    for record in rows:
        cells[record.name] = {**dict.fromkeys(record.inputs, "input"),
                              **dict.fromkeys(record.outputs, "output"),
                              **dict.fromkeys(records.SUPPLIES, "supply")}
    return cells, {record.name: record for record in rows}


# ------------------------------------------------------------------------------
# Netlist reader
# ------------------------------------------------------------------------------

def _tokens(text, path):
    # Blank comments and harmless directives out, keeping the newlines so
    # that line numbers in messages stay true.
    def blank(match):
        return "\n" * match.group(0).count("\n") + " "

    text = HARMLESS.sub(blank, COMMENT.sub(blank, text))
    tokens, position, line = [], 0, 1
    while True:
        space = SPACE.match(text, position)
        line += space.group(0).count("\n")
        position = space.end()
        if position == len(text):
            return tokens
        match = TOKEN.match(text, position)
        if not match:
            rest = text[position:].partition("\n")[0].strip()
            raise BlockError(f"{path}:{line}: cannot read '{rest}'")
        kind = "name" if match.lastgroup == "escaped" else match.lastgroup
        tokens.append((kind, match.group(match.lastgroup), line))
        position = match.end()


class Reader:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.path = path
        self.position = 0
        self.start = 0

    def peek(self, offset=0):
        index = self.position + offset
        return self.tokens[index] if index < len(self.tokens) else (None, None, self.line())

    def line(self):
        return self.tokens[min(self.position, len(self.tokens) - 1)][2] if self.tokens else 1

    def fail(self, problem=None):
        ending = next((index for index in range(self.start, len(self.tokens))
                       if self.tokens[index][1] in (";", "endmodule")), len(self.tokens) - 1)
        texts = [token[1] for token in self.tokens[self.start:ending + 1]]
        statement = texts[0] if texts else ""
        for index in range(1, len(texts)):
            tight = texts[index] in "),;[]:" or texts[index - 1] in ".([:" or \
                texts[index] == "(" and index > 1 and texts[index - 2] == "."
            statement += ("" if tight else " ") + texts[index]
        line = self.tokens[self.start][2] if self.start < len(self.tokens) else self.line()
        raise BlockError(f"{self.path}:{line}: {problem or 'cannot read'} '{statement}'")

    def take(self, text=None, kind=None):
        token_kind, token_text, _ = self.peek()
        if token_text is None or (text and token_text != text) or (kind and token_kind != kind):
            self.fail()
        self.position += 1
        return token_text

    def name(self):
        return self.take(kind="name")

    def width(self):
        """(msb, lsb) of a [msb:lsb] range, or None."""
        if self.peek()[1] != "[":
            return None
        self.take("[")
        msb = int(self.take(kind="number"))
        self.take(":")
        lsb = int(self.take(kind="number"))
        self.take("]")
        return msb, lsb

    def reference(self):
        """('net', name, index or None), ('constant', text) or None for an empty pin."""
        kind, text, _ = self.peek()
        if kind == "constant":
            self.position += 1
            if not CONSTANT.match(text):
                self.fail(f"constant {text} is not 1'b0 or 1'b1 in")
            return ("constant", text)
        if text == "{":
            self.fail("concatenation in")
        if kind != "name":
            return None
        name = self.name()
        index = None
        if self.peek()[1] == "[":
            self.take("[")
            index = int(self.take(kind="number"))
            if self.peek()[1] == ":":
                self.fail("part select in")
            self.take("]")
        return ("net", name, index)


def _declare(module, reader, name, width, direction=None):
    if name in module.widths and module.widths[name] != width:
        reader.fail(f"'{name}' declared twice with different widths in")
    module.widths[name] = width
    if direction:
        module.directions[name] = direction


def _declaration(module, reader, direction=None):
    if reader.peek()[1] == "wire":
        reader.take("wire")
    width = reader.width()
    names = [reader.name()]
    while reader.peek()[1] == ",":
        reader.take(",")
        names.append(reader.name())
    reader.take(";")
    for name in names:
        _declare(module, reader, name, width, direction)


def _instance(module, reader):
    _, cell, line = reader.peek()
    reader.take(kind="name")
    if reader.peek()[1] == "#":
        reader.fail("parameters on an instance in")
    instance = Instance(cell, reader.name(), line)
    reader.take("(")
    while reader.peek()[1] != ")":
        if reader.peek()[1] != ".":
            reader.fail(f"positional connection on {instance.name}:")
        reader.take(".")
        pin = reader.name()
        if pin in instance.pins:
            reader.fail(f"pin {pin} connected twice on {instance.name}:")
        reader.take("(")
        instance.pins[pin] = reader.reference()
        reader.take(")")
        if reader.peek()[1] != ")":
            reader.take(",")
    reader.take(")")
    reader.take(";")
    module.instances.append(instance)


def _module(reader):
    reader.start = reader.position
    reader.take("module")
    module = Module(reader.name())
    if reader.peek()[1] == "(":
        reader.take("(")
        direction, width = None, None
        while reader.peek()[1] != ")":
            if reader.peek()[1] in DIRECTIONS:
                direction = reader.take()
                if reader.peek()[1] == "wire":
                    reader.take("wire")
                width = reader.width()
            name = reader.name()
            module.ports.append(name)
            if direction:
                _declare(module, reader, name, width, direction)
            if reader.peek()[1] != ")":
                reader.take(",")
        reader.take(")")
    reader.take(";")

    while True:
        reader.start = reader.position
        kind, text, _ = reader.peek()
        if text is None:
            raise BlockError(f"{reader.path}: module {module.name} has no endmodule")
        if text == "endmodule":
            module.end = reader.peek()[2]
            reader.take()
            return module
        if text in DIRECTIONS:
            reader.take()
            _declaration(module, reader, text)
        elif text == "wire":
            _declaration(module, reader)
        elif text == "assign":
            reader.take()
            target = reader.reference()
            reader.take("=")
            source = reader.reference()
            reader.take(";")
            if not target or target[0] != "net" or not source:
                reader.fail()
            module.assigns.append((target, source, reader.tokens[reader.start][2]))
        elif kind == "name" and (reader.peek(1)[0] == "name" or reader.peek(1)[1] == "#"):
            _instance(module, reader)
        else:
            reader.fail()


def _read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BlockError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}") from None


def read(netlist_path):
    """{module name: Module} of a structural netlist."""
    path = Path(netlist_path)
    reader = Reader(_tokens(_read_text(path), path), path)
    modules = {}
    while reader.position < len(reader.tokens):
        module = _module(reader)
        if module.name in modules:
            raise BlockError(f"{path}: module {module.name} defined twice")
        modules[module.name] = module
    if not modules:
        raise BlockError(f"{path}: no module")
    return modules


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

def _bits(name, width):
    if width is None:
        return [name]
    msb, lsb = width
    step = 1 if msb <= lsb else -1
    return [f"{name}[{index}]" for index in range(msb, lsb + step, step)]


def _bit(module, reference, where):
    """Net bit named by a ('net', name, index) reference."""
    _, name, index = reference
    if name not in module.widths:
        raise BlockError(f"{where}: net '{name}' is not declared")
    width = module.widths[name]
    if width is None and index is not None:
        raise BlockError(f"{where}: '{name}' is not a bus")
    if width is not None and index is None:
        raise BlockError(f"{where}: bus '{name}' is connected whole to a one-bit pin")
    if width is not None and not min(width) <= index <= max(width):
        raise BlockError(f"{where}: '{name}[{index}]' is outside [{width[0]}:{width[1]}]")
    return name if index is None else f"{name}[{index}]"


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def _top(modules, top, path):
    if top is not None:
        if top not in modules:
            raise BlockError(f"{path}: no module {top}")
        return modules[top]
    if len(modules) > 1:
        raise BlockError(f"{path}: modules {', '.join(modules)}; name the top one")
    return next(iter(modules.values()))


def check(netlist_path, top=None, folder=records.CELLS_DIR):
    """(module name, instance count, net count, faults) of the block."""
    path = Path(netlist_path)
    module = _top(read(path), top, path)
    cells, rows = cell_pins(folder)

    # declarations
    for port in module.ports:
        if port not in module.directions:
            raise BlockError(f"{path}: port {port} of {module.name} has no direction")
    for name in module.directions:
        if name not in module.ports:
            raise BlockError(f"{path}: {name} is declared {module.directions[name]} "
                             f"but is not a port of {module.name}")
    nets = [bit for name, width in module.widths.items() for bit in _bits(name, width)]

    # instances against their cells
    names = set()
    for instance in module.instances:
        where = f"{path}:{instance.line}: {instance.name}"
        if instance.name in names:
            raise BlockError(f"{where}: instance name used twice")
        names.add(instance.name)
        if instance.cell not in cells:
            raise BlockError(f"{where}: cell {instance.cell} is neither a row cell nor a kit cell")
        for pin, reference in instance.pins.items():
            if pin not in cells[instance.cell]:
                raise BlockError(f"{where}: {instance.cell} has no pin {pin}")
            if reference and reference[0] == "net":
                instance.pins[pin] = ("net", _bit(module, reference, where))

    # nets joined by assign
    alias = {bit: bit for bit in nets}

    def root(bit):
        while alias[bit] != bit:
            bit = alias[bit]
        return bit

    constants = defaultdict(list)
    for target, source, line in module.assigns:
        where = f"{path}:{line}: assign"
        target = _bit(module, target, where)
        if source[0] == "constant":
            constants[root(target)].append(source[1])
        else:
            alias[root(target)] = root(_bit(module, source, where))

    # drivers of each net
    # The block's input ports count as restoring drivers: outside the block
    # they come from flip-flops or pads, never from a transmission gate.
    drivers = defaultdict(list)
    for name, direction in module.directions.items():
        if direction == "input":
            for bit in _bits(name, module.widths[name]):
                drivers[root(bit)].append((f"input port {bit}", False))
    for net, values in constants.items():
        drivers[root(net)] += [(f"constant {value}", False) for value in values]
    faults = []
    for instance in module.instances:
        record = rows.get(instance.cell)
        for pin, reference in instance.pins.items():
            if cells[instance.cell][pin] != "output" or reference is None:
                continue
            if reference[0] == "constant":
                faults.append(f"{instance.name}.{pin}: output tied to constant {reference[1]}")
                continue
            through = record is not None and pin in record.pass_outputs
            drivers[root(reference[1])].append((f"{instance.name}.{pin}", through))

    # every row cell placed
    used = {instance.cell for instance in module.instances}
    faults += [f"row cell {name} is not instantiated" for name in rows if name not in used]

    # pass-through inputs fed from restoring outputs
    for instance in module.instances:
        record = rows.get(instance.cell)
        for pin in record.pass_inputs if record else ():
            load = f"{instance.name}.{pin} (pass-through input of {instance.cell})"
            reference = instance.pins.get(pin)
            if reference is None:
                faults.append(f"{load} is driven by nothing: the pin is unconnected")
                continue
            if reference[0] == "constant":
                faults.append(f"{load} is tied to constant {reference[1]}")
                continue
            net = reference[1]
            sources = drivers[root(net)]
            if not sources:
                faults.append(f"{load} is driven by nothing: net {net} has no driver")
            for label, through in sources:
                if through:
                    faults.append(f"{load} is driven by pass-through output {label} on net {net}")
                elif label.startswith("constant"):
                    faults.append(f"{load} is tied to {label} on net {net}")

    # one driver a net
    roots = list(dict.fromkeys(root(bit) for bit in nets))
    for net in roots:
        if len(drivers[net]) > 1:
            labels = ", ".join(label for label, _ in drivers[net])
            faults.append(f"net {net} has {len(drivers[net])} drivers: {labels}")
    return module.name, len(module.instances), len(roots), faults


def block_faults(netlist_path, top=None, folder=records.CELLS_DIR):
    """Messages of every fault in the block, empty on a pass; an unreadable netlist raises BlockError."""
    return check(netlist_path, top, folder)[3]


# ------------------------------------------------------------------------------
# Stripe instances
# ------------------------------------------------------------------------------

def metal2_cells(names, gds=GDS):
    """The cells among names whose layout in gds carries Metal2."""
    carrying = []
    for name in names:
        layout, cell = read_cell(Path(gds) / f"{name}.gds", name, BlockError)
        index = layout.find_layer(*LAYERS["metal2"])
        if index is not None and not cell.begin_shapes_rec(index).at_end():
            carrying.append(name)
    return carrying


def stripe_instances(cells):
    """[(instance, cell, net)]: each cell once under a stripe of either supply."""
    return [(STRIPE.format(net=net.lower(), cell=cell), cell, net) for cell in cells for net in SUPPLY_NETS]


def flip_flop_outputs(module, cells, path):
    """Nets driven by the kit's clocked cells, in netlist order."""
    nets = []
    for instance in module.instances:
        pins = cells.get(instance.cell, {})
        if pins.get("CLK") != "input":
            continue
        for pin, reference in instance.pins.items():
            if pins.get(pin) == "output" and reference and reference[0] == "net":
                net = _bit(module, reference, f"{path}:{instance.line}: {instance.name}")
                if net not in nets:
                    nets.append(net)
    return nets


def write_stripe_netlist(netlist_path, out_path, cells, top=None, folder=records.CELLS_DIR):
    """Writes the netlist with the stripe instances of cells added; their inputs come from flip-flops."""
    path = Path(netlist_path)
    text = _read_text(path)
    module = _top(read(path), top, path)
    pins, rows = cell_pins(folder)
    for cell in cells:
        if cell not in rows:
            raise BlockError(f"{cell} carries Metal2 but has no cell record")

    lines = []
    if cells:
        sources = flip_flop_outputs(module, pins, path)
        if not sources:
            raise BlockError(f"{path}: no flip-flop output to drive the stripe instances")
        lines.append("  // stripe instances, fixed under the power stripes by the block script\n")
        count = 0
        for name, cell, _ in stripe_instances(cells):
            record = rows[cell]
            connections = []
            for pin in record.inputs:
                connections.append(f".{pin}({sources[count % len(sources)]})")
                count += 1
            connections += [f".{pin}()" for pin in record.outputs]
            lines.append(f"  {cell} {name} ({', '.join(connections)});\n")

    body = text.splitlines(keepends=True)
    body[module.end - 1:module.end - 1] = lines
    header = f"// generated by python -m sprat.block from {path.name} and the cell layouts; do not edit\n"
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text(header + "".join(body))


# ------------------------------------------------------------------------------
# Via stacks over the stripe instances
# ------------------------------------------------------------------------------

@dataclass
class Placement:
    cell: str
    x: int
    y: int
    orient: str


def _statements(text, section, path, required=True):
    match = re.search(rf"^\s*{section}\s+\d+\s*;(.*?)^\s*END\s+{section}\b", text, re.S | re.M)
    if not match:
        if required:
            raise BlockError(f"{path}: no {section} section")
        return []
    statements = [statement.split() for statement in match.group(1).split(";") if statement.strip()]
    for words in statements:
        if len(words) < 2 or words[0] != "-":
            raise BlockError(f"{path}: cannot read '{' '.join(words[:6])}' in {section}")
    return statements


def read_def(def_path):
    """(database units a micron, {component: Placement}, {net: {(x, y): cut layers}}) of a routed DEF."""
    path = Path(def_path)
    text = _read_text(path)
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if not units:
        raise BlockError(f"{path}: no UNITS DISTANCE MICRONS")

    # layers of each generated via
    vias = {}
    for words in _statements(text, "VIAS", path, required=False):
        line = " ".join(words)
        stack = re.search(r"\+\s*LAYERS\s+(\S+)\s+(\S+)\s+(\S+)", line)
        layers = set(stack.groups()) if stack else set(re.findall(r"\+\s*(?:RECT|POLYGON)\s+(\S+)", line))
        if not layers:
            raise BlockError(f"{path}: via {words[1]} names no layer")
        vias[words[1]] = layers

    placements = {}
    for words in _statements(text, "COMPONENTS", path):
        line = " ".join(words)
        if len(words) < 3:
            raise BlockError(f"{path}: cannot read component '{line}'")
        placed = re.search(r"\+\s*(?:PLACED|FIXED|COVER)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*(\w+)", line)
        placements[words[1]] = Placement(words[2], int(placed.group(1)), int(placed.group(2)), placed.group(3)) \
            if placed else None

    # via stacks of each special net, by the points where the vias sit
    # Parentheses that hold no number (the net's connections) are no points.
    stacks = {}
    for words in _statements(text, "SPECIALNETS", path):
        points = stacks.setdefault(words[1], defaultdict(set))
        point, index = None, 2
        while index < len(words):
            if words[index] != "(":
                index += 1
                continue
            close = words.index(")", index) if ")" in words[index:] else None
            if close is None or "(" in words[index + 1:close]:
                raise BlockError(f"{path}: unclosed point in net {words[1]}")
            values = words[index + 1:close]
            try:
                point = tuple(point[axis] if value == "*" else int(value) for axis, value in enumerate(values[:2]))
            except (ValueError, TypeError):
                point = None
            index = close + 1
            if point and index < len(words) and words[index] in vias:
                points[point] |= vias[words[index]]
    return int(units.group(1)), placements, stacks


def stack_faults(def_path, cells, grid, table, folder=records.CELLS_DIR):
    """(stacks found, faults): every stripe instance of cells needs a full via stack of its net on its rails."""
    units, placements, stacks = read_def(def_path)
    rows = {record.name: record for record in records.load_all(folder)}
    height = 2 * table["row_height"]
    found, faults = [], []
    for name, cell, net in stripe_instances(cells):
        placement = placements.get(name)
        if name not in placements:
            faults.append(f"{name}: not in {def_path}")
            continue
        if placement is None:
            faults.append(f"{name}: not placed")
            continue
        if placement.cell != cell:
            faults.append(f"{name}: an instance of {placement.cell}, not of {cell}")
            continue
        if placement.orient in ROTATED:
            faults.append(f"{name}: placed rotated ({placement.orient})")
            continue
        left = placement.x
        right = left + round(rows[cell].sites * table["site_width"] * units)
        bottom = placement.y / units

        for position, rail_net, offset in template.rails(table):
            if rail_net != net:
                continue
            y = round((bottom + (offset if placement.orient in ("N", "FN") else height - offset)) * units)
            over = {supply: sorted(x for (x, at), layers in stacks.get(supply, {}).items()
                                   if at == y and left < x < right and set(grid.cut_layers) <= layers)
                    for supply in SUPPLY_NETS}
            where = f"its {position} rail at y = {y / units:g} between x = {left / units:g} and {right / units:g}"
            if over[net]:
                found.append(f"{name}: {net} stack on {where}, at x = {over[net][0] / units:g}")
                continue
            others = [supply for supply in SUPPLY_NETS if supply != net and over[supply]]
            faults.append(f"{name}: no {net} via stack ({', '.join(grid.cut_layers)}) on {where}"
                          + "".join(f", where a {other} stack lies" for other in others))
    return found, faults


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sprat.block")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--top")
    parser.add_argument("--cells", type=Path, default=records.CELLS_DIR)
    parser.add_argument("--gds", type=Path, default=GDS, help="layouts that tell which cells carry Metal2")
    parser.add_argument("--stripes", type=Path, metavar="OUT",
                        help="write the netlist with the stripe instances to OUT and check that")
    parser.add_argument("--def", dest="def_path", type=Path,
                        help="confirm the via stacks over the stripe instances in this routed DEF")
    args = parser.parse_args(argv)
    try:
        netlist = args.netlist
        if args.stripes or args.def_path:
            cells = metal2_cells(records.names(args.cells), args.gds)
        if args.stripes:
            write_stripe_netlist(args.netlist, args.stripes, cells, args.top, args.cells)
            netlist = args.stripes
            if cells:
                names = ", ".join(name for name, _, _ in stripe_instances(cells))
                print(f"block: Metal2 in {', '.join(cells)}, stripe instances {names} added")
            else:
                print("block: no cell carries Metal2, so no stripe instance is added")
        name, instances, nets, faults = check(netlist, args.top, args.cells)
        found = []
        if args.def_path:
            stacks, stack_problems = stack_faults(args.def_path, cells, template.stack(), template.load(), args.cells)
            found += stacks if cells else [f"{args.def_path}: no cell carries Metal2, so no stripe instance is checked"]
            faults += stack_problems
    except (BlockError, kit.KitError, records.RecordError, template.TemplateError) as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    for line in found:
        print(f"block: {line}")
    for fault in faults:
        print(f"block: {fault}")
    if faults:
        return 1
    print(f"block: {netlist}: {name}, {instances} instances, {nets} nets: no faults")
    return 0


if __name__ == "__main__":
    sys.exit(main())
