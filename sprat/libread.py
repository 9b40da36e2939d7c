# ------------------------------------------------------------------------------
# libread.py: strict Liberty reader and table lookup
# ------------------------------------------------------------------------------
import bisect
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from sprat import corners, kit

DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
DRIVER = "sg13g2_inv_1"
DRIVER_INPUT = "A"
DRIVER_OUTPUT = "Y"
FANOUT = 4
SENSES = ("positive_unate", "negative_unate", "non_unate")
TRANSITION = ("input_net_transition", "input_transition_time")
LOAD = "total_output_net_capacitance"

TOKEN = re.compile(r"""
    (?P<skip>(?:\s+|\\\r?\n|/\*.*?\*/|//[^\n]*)+)
  | (?P<string>"(?:[^"\\\n]|\\(?:\r?\n|.))*")
  | (?P<word>[^\s(){}:;,"\\/]+)
  | (?P<mark>[(){}:;,])
""", re.S | re.X)
CONTINUATION = re.compile(r"\\\r?\n")


class LibertyError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Syntax
# ------------------------------------------------------------------------------

class Group:
    """One Liberty group: its kind, names, attributes and inner groups."""
    __slots__ = ("kind", "names", "position", "simple", "complex", "groups")

    def __init__(self, kind, names, position):
        self.kind = kind
        self.names = names
        self.position = position
        self.simple = {}
        self.complex = {}
        self.groups = []

    def inner(self, kind):
        return [group for group in self.groups if group.kind == kind]


class _Source:
    def __init__(self, path, text):
        self.path = path
        self.text = text
        self.stack = []
        self.bad = None

    def line(self, position):
        return self.text.count("\n", 0, position) + 1

    def fail(self, position, problem):
        # a token the scanner could not read is reported in place of what the parser expected there
        if self.bad is not None and position >= self.bad[1]:
            problem, position = self.bad
        cells = [group.names[0] for group in self.stack if group.kind == "cell" and group.names]
        inside = f" cell {cells[-1]}:" if cells else ""
        raise LibertyError(f"{self.path}:{self.line(position)}:{inside} {problem}")


def _tokens(source):
    text, tokens, position, end = source.text, [], 0, len(source.text)
    match_at = TOKEN.match
    while position < end:
        match = match_at(text, position)
        if match is None:
            rest = text[position:position + 2]
            if rest.startswith("/*"):
                problem = "comment is never closed"
            elif rest.startswith('"'):
                problem = "quoted string is not closed on its line"
            else:
                problem = f"unexpected character '{text[position]}'"
            source.bad = (problem, position)
            end = position
            break
        kind = match.lastgroup
        if kind == "string":
            tokens.append(("s", CONTINUATION.sub("", match.group()[1:-1]), position))
        elif kind == "word":
            tokens.append(("w", match.group(), position))
        elif kind == "mark":
            tokens.append((match.group(), None, position))
        position = match.end()
    tokens += [("end", None, end)] * 4
    return tokens


def _describe(token):
    kind, value, _ = token
    if kind == "w":
        return f"'{value}'"
    if kind == "s":
        return f'"{value[:30]}"'
    if kind == "end":
        return "the end of the file"
    return f"'{kind}'"


def _parse(source):
    tokens = _tokens(source)
    root = Group("file", (), 0)
    stack = source.stack
    stack.append(root)
    index = 0
    while True:
        kind, name, position = tokens[index]
        if kind == "end":
            if source.bad:
                source.fail(position, "")
            break
        if kind == "}":
            if len(stack) == 1:
                source.fail(position, "'}' closes no group")
            stack.pop()
            index += 1
            continue
        if kind != "w":
            source.fail(position, f"expected an attribute or group name, found {_describe(tokens[index])}")
        group = stack[-1]
        mark = tokens[index + 1][0]

        # simple attribute
        if mark == ":":
            value = tokens[index + 2]
            if value[0] not in ("w", "s"):
                source.fail(value[2], f"attribute {name} has no value")
            if tokens[index + 3][0] != ";":
                source.fail(tokens[index + 3][2], f"expected ';' after {name}, found {_describe(tokens[index + 3])}")
            if name in group.simple:
                source.fail(position, f"attribute {name} given twice in {group.kind} ({', '.join(group.names)})")
            group.simple[name] = value[1]
            index += 4
            continue

        if mark != "(":
            source.fail(tokens[index + 1][2], f"expected ':' or '(' after {name}, found {_describe(tokens[index + 1])}")

        # arguments of a group or complex attribute
        arguments, index = [], index + 2
        if tokens[index][0] != ")":
            while True:
                value = tokens[index]
                if value[0] not in ("w", "s"):
                    source.fail(value[2], f"expected a value in {name} (...), found {_describe(value)}")
                arguments.append(value[1])
                separator = tokens[index + 1]
                index += 2
                if separator[0] == ")":
                    break
                if separator[0] != ",":
                    source.fail(separator[2], f"expected ',' or ')' in {name} (...), found {_describe(separator)}")
        else:
            index += 1

        after = tokens[index]
        if after[0] == "{":
            child = Group(name, tuple(arguments), position)
            group.groups.append(child)
            stack.append(child)
            index += 1
        elif after[0] == ";":
            group.complex.setdefault(name, []).append(tuple(arguments))
            index += 1
        else:
            source.fail(after[2], f"expected '{{' or ';' after {name} (...), found {_describe(after)}")

    if len(stack) > 1:
        opened = stack[-1]
        source.fail(len(source.text), f"{opened.kind} ({', '.join(opened.names)}) opened on line "
                                      f"{source.line(opened.position)} is never closed")
    return root


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Table:
    """Values over index_1 (rows) and index_2 (columns); a one-index table has one column."""
    name: str
    index_1: tuple
    index_2: tuple
    values: tuple
    variables: tuple = ()
    where: str = field(default="", compare=False)

    def slew_by_load(self):
        """The table itself, after checking that it runs over input transition and load."""
        if (self.variables[:1] and self.variables[0] not in TRANSITION) or self.variables[1:] not in ((), (LOAD,)):
            raise LibertyError(f"{self.where}: {self.name} runs over {', '.join(self.variables)}, "
                               f"not input transition and {LOAD}")
        return self

    def lookup(self, first, second=None):
        # outside the grid the edge cells are extended linearly, as timing tools do
        for value in (first, second):
            if value is not None and not math.isfinite(value):
                raise LibertyError(f"{self.where}: {self.name} looked up at {value}")
        if self.index_2 and second is None:
            raise LibertyError(f"{self.where}: {self.name} has two indices, but one value was given")
        if not self.index_1:
            return self.values[0][0]
        low_row, high_row, row_weight = _pair(self.index_1, first)
        if not self.index_2:
            return _blend(self.values[low_row][0], self.values[high_row][0], row_weight)
        low_column, high_column, column_weight = _pair(self.index_2, second)
        low = _blend(self.values[low_row][low_column], self.values[low_row][high_column], column_weight)
        high = _blend(self.values[high_row][low_column], self.values[high_row][high_column], column_weight)
        return _blend(low, high, row_weight)


def _pair(axis, value):
    if len(axis) == 1:
        return 0, 0, 0.0
    low = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    return low, low + 1, (value - axis[low]) / (axis[low + 1] - axis[low])


def _blend(low, high, weight):
    return low + (high - low) * weight


def _numbers(text, where, what):
    numbers = []
    for word in text.split(","):
        word = word.strip()
        try:
            number = float(word)
        except ValueError:
            raise LibertyError(f"{where}: {what} holds '{word}', which is not a number") from None
        if not math.isfinite(number):
            raise LibertyError(f"{where}: {what} holds {word}")
        numbers.append(number)
    return tuple(numbers)


def _index(arguments, where, what):
    if len(arguments) != 1:
        raise LibertyError(f"{where}: {what} must be one quoted list")
    axis = _numbers(arguments[0], where, what)
    if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise LibertyError(f"{where}: {what} does not increase: {arguments[0]}")
    return axis


def _table(group, templates, context):
    where = f"{context}: {group.kind}"
    template = group.names[0] if group.names else "scalar"
    if template == "scalar":
        index_1, index_2, variables = (), (), ()
    elif template in templates:
        index_1, index_2, variables = templates[template]
    else:
        raise LibertyError(f"{where}: unknown template '{template}'")
    indices = []
    for name, default in (("index_1", index_1), ("index_2", index_2)):
        given = group.complex.get(name)
        if given and len(given) > 1:
            raise LibertyError(f"{where}: {name} given twice")
        indices.append(_index(given[0], where, name) if given else default)
    index_1, index_2 = indices
    if index_2 and not index_1:
        raise LibertyError(f"{where}: index_2 without index_1")

    given = group.complex.get("values")
    if not given or len(given) != 1:
        raise LibertyError(f"{where}: needs exactly one values attribute")
    rows = [_numbers(text, where, "values") for text in given[0]]
    if not index_2 and len(rows) == 1:
        rows = [(value,) for value in rows[0]]
    expected_rows = len(index_1) or 1
    expected_columns = len(index_2) or 1
    if len(rows) != expected_rows or any(len(row) != expected_columns for row in rows):
        shape = f"{len(rows)} rows of {', '.join(sorted({str(len(row)) for row in rows}))}"
        raise LibertyError(f"{where}: values are {shape}, but the indices make {expected_rows} rows "
                           f"of {expected_columns}")
    return Table(group.kind, index_1, index_2, tuple(rows), variables, context)


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Timing:
    related_pin: str
    sense: str
    kind: str
    when: str
    sdf_cond: str
    tables: dict
    where: str = field(default="", compare=False)

    def table(self, name):
        if name not in self.tables:
            raise LibertyError(f"{self.where}: no {name} table")
        return self.tables[name]

    def delay(self, edge, slew, load):
        return self.table(f"cell_{edge}").slew_by_load().lookup(slew, load)

    def transition(self, edge, slew, load):
        return self.table(f"{edge}_transition").slew_by_load().lookup(slew, load)


@dataclass(frozen=True)
class Power:
    related_pin: str
    when: str
    tables: dict


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    capacitance: float
    rise_capacitance: float
    fall_capacitance: float
    function: str
    max_capacitance: float
    timings: tuple
    powers: tuple


@dataclass(frozen=True)
class Cell:
    name: str
    area: float
    dont_use: bool
    leakage: float
    leakage_states: tuple
    pins: dict
    where: str = field(default="", compare=False)

    def pin(self, name):
        if name not in self.pins:
            raise LibertyError(f"{self.where}: no pin {name}")
        return self.pins[name]

    def timings(self, output, related):
        return [timing for timing in self.pin(output).timings if timing.related_pin == related]

    def timing(self, output, related, when=None):
        """The one combinational group of an arc; when=None asks for the group without a condition."""
        found = [timing for timing in self.timings(output, related)
                 if timing.kind == "combinational" and timing.when == when]
        condition = f" when {when}" if when else " without a condition"
        if not found:
            raise LibertyError(f"{self.where}: no timing group from {related} to {output}{condition}")
        if len(found) > 1:
            raise LibertyError(f"{self.where}: {len(found)} timing groups from {related} to {output}{condition}")
        return found[0]


def _number(group, name, where, default=None):
    if name not in group.simple:
        if default is not None:
            return default
        raise LibertyError(f"{where}: no {name}")
    text = group.simple[name]
    try:
        value = float(text)
    except ValueError:
        raise LibertyError(f"{where}: {name} is '{text}', not a number") from None
    if not math.isfinite(value):
        raise LibertyError(f"{where}: {name} is {text}")
    return value


def _optional(group, name, where):
    return _number(group, name, where) if name in group.simple else None


def _flag(group, name, where):
    text = group.simple.get(name, "false")
    if text not in ("true", "false"):
        raise LibertyError(f"{where}: {name} is '{text}', not true or false")
    return text == "true"


def _timings(group, templates, where):
    related = group.simple.get("related_pin")
    if not related or not related.split():
        raise LibertyError(f"{where}: timing group without related_pin")
    sense = group.simple.get("timing_sense")
    if sense is not None and sense not in SENSES:
        raise LibertyError(f"{where}: timing_sense '{sense}' is not one of {', '.join(SENSES)}")
    kind = group.simple.get("timing_type", "combinational")
    if kind == "combinational" and sense is None:
        raise LibertyError(f"{where}: combinational timing from {related} without timing_sense")
    timings = []
    for pin in related.split():
        place = f"{where}: timing from {pin}"
        tables = {inner.kind: _table(inner, templates, place) for inner in group.groups if "values" in inner.complex}
        timings.append(Timing(pin, sense, kind, group.simple.get("when"), group.simple.get("sdf_cond"),
                              tables, place))
    return timings


def _pin(group, name, templates, where):
    where = f"{where}: pin {name}"
    direction = group.simple.get("direction")
    if direction not in ("input", "output", "inout", "internal"):
        raise LibertyError(f"{where}: direction is {direction!r}")
    timings, powers = [], []
    for inner in group.groups:
        if inner.kind == "timing":
            timings += _timings(inner, templates, where)
        elif inner.kind == "internal_power":
            place = f"{where}: internal_power"
            tables = {table.kind: _table(table, templates, place) for table in inner.groups}
            powers.append(Power(inner.simple.get("related_pin", ""), inner.simple.get("when"), tables))
    return Pin(name, direction,
               _optional(group, "capacitance", where),
               _optional(group, "rise_capacitance", where),
               _optional(group, "fall_capacitance", where),
               group.simple.get("function"),
               _optional(group, "max_capacitance", where),
               tuple(timings), tuple(powers))


def _cell(group, templates, path):
    if len(group.names) != 1:
        raise LibertyError(f"{path}: cell group with {len(group.names)} names")
    name = group.names[0]
    where = f"{path}: cell {name}"
    states = []
    for leakage in group.inner("leakage_power"):
        states.append((leakage.simple.get("when"), _number(leakage, "value", f"{where}: leakage_power")))
    pins = {}
    for pin in group.inner("pin"):
        for pin_name in pin.names:
            if pin_name in pins:
                raise LibertyError(f"{where}: pin {pin_name} given twice")
            pins[pin_name] = _pin(pin, pin_name, templates, where)
    return Cell(name, _number(group, "area", where), _flag(group, "dont_use", where),
                _optional(group, "cell_leakage_power", where), tuple(states), pins, where)


# ------------------------------------------------------------------------------
# Libraries
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Library:
    name: str
    path: str
    attributes: dict
    templates: dict
    cells: dict

    def cell(self, name):
        if name not in self.cells:
            raise LibertyError(f"{self.path}: no cell {name}")
        return self.cells[name]

    def number(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.path}: no {name} in the library group")
        try:
            return float(self.attributes[name])
        except ValueError:
            raise LibertyError(f"{self.path}: {name} is '{self.attributes[name]}', not a number") from None


def parse(text, path="<text>"):
    source = _Source(path, text)
    root = _parse(source)
    if root.simple or root.complex or len(root.groups) != 1 or root.groups[0].kind != "library":
        raise LibertyError(f"{path}: the file must hold exactly one library group and nothing else")
    library = root.groups[0]
    if len(library.names) != 1:
        raise LibertyError(f"{path}: library group needs one name")

    templates = {}
    for group in library.groups:
        if group.kind in ("lu_table_template", "power_lut_template"):
            where = f"{path}: {group.kind} ({', '.join(group.names)})"
            axes = [_index(group.complex[name][0], where, name) if name in group.complex else ()
                    for name in ("index_1", "index_2")]
            variables = tuple(group.simple[name] for name in ("variable_1", "variable_2") if name in group.simple)
            if len(variables) < len([axis for axis in axes if axis]):
                raise LibertyError(f"{where}: fewer variables than indices")
            templates[group.names[0]] = (*axes, variables)

    cells = {}
    for group in library.inner("cell"):
        cell = _cell(group, templates, path)
        if cell.name in cells:
            raise LibertyError(f"{path}: cell {cell.name} given twice")
        cells[cell.name] = cell
    return Library(library.names[0], str(path), dict(library.simple), templates, cells)


_CACHE = {}


def read(path):
    """Parsed Liberty file, kept while the file is unchanged."""
    path = Path(path)
    try:
        status = path.stat()
        key = (str(path.resolve()), status.st_mtime_ns, status.st_size)
        if key not in _CACHE:
            _CACHE[key] = parse(path.read_text(), str(path))
    except OSError as error:
        raise LibertyError(f"cannot read Liberty {path}: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise LibertyError(f"{path}: not text ({error.reason})") from None
    return _CACHE[key]


# ------------------------------------------------------------------------------
# Reference entry
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Entry:
    """Input transition (ns) and load (pF) at which single figures are read."""
    slew: float
    load: float

    def text(self):
        return (f"{self.slew * 1000:.1f} ps input transition and {self.load * 1000:.2f} fF load "
                f"({FANOUT} x {DRIVER} pin {DRIVER_INPUT})")


def kit_library(corner="tt"):
    """The kit's stdcell Liberty at a corner of the limits file."""
    try:
        found = corners.get(corner)
        return read(kit.stdcell_liberty(found.process, found.vdd, found.temp))
    except (corners.CornerError, kit.KitError) as error:
        raise LibertyError(str(error)) from None


def middle_slew(library, template=DELAY_TEMPLATE):
    if template not in library.templates:
        raise LibertyError(f"{library.path}: no template {template}")
    axis = library.templates[template][0]
    if len(axis) % 2 != 1:
        raise LibertyError(f"{library.path}: {template} has {len(axis)} transitions, so no middle one")
    return axis[len(axis) // 2]


def fanout_load(library, count=FANOUT):
    capacitance = library.cell(DRIVER).pin(DRIVER_INPUT).capacitance
    if capacitance is None:
        raise LibertyError(f"{library.path}: cell {DRIVER}: pin {DRIVER_INPUT} has no capacitance")
    return count * capacitance


def kit_entry():
    """Middle transition of the kit's delay tables and a fan-out-of-four load, from the kit's typ Liberty."""
    library = kit_library("tt")
    return Entry(middle_slew(library), fanout_load(library))
