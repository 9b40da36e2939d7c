# ------------------------------------------------------------------------------
# characterise.py: timing, power and pin tables from extracted cells
# ------------------------------------------------------------------------------
import argparse
import itertools
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from sprat import corners, kit, records, spice, verilog

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "characterise"
EXTRACTED = ROOT / "build" / "extracted"
CONFIG = "signoff/sprat.toml"

# thresholds in share of VDD, as in the kit's Liberty
DELAY_LEVEL = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# stimulus and window
EDGE_START = 50e-12          # input edge starts after the initial operating point
SETTLE_MARGIN = 1.5          # window over the settling time expected from the probe
WINDOW_PAD = 100e-12
PROBE_RATE = 60e3            # probe window in s per F of load (60 ns a pF), beyond its intrinsic part
PROBE_INTRINSIC = 2e-9
PIN_HALF = 3e-9              # each edge of the pin-capacitance run
PIN_STEP = 10e-12

# A cell has settled once the supply charge stays this close to its final
# value. The charge is used rather than the current, because trapezoidal
# integration leaves the current ringing from step to step.
QUIET_CHARGE = 0.2e-15
QUIET_SHARE = 0.01
QUIET_TAIL = 0.1             # last share of a window in which the cell must be settled

# time step: the probe takes a share of the input ramp, the grid a share of
# the output slew that the probe saw, both bounded
PROBE_SHARE = 1 / 20
GRID_SHARE = 1 / 30
STEP_MIN = 1e-12
PROBE_STEP_MIN = 2e-12
PROBE_STEP_MAX = 50e-12
GRID_STEP_MAX = 50e-12

# side states whose probe delays differ by less than this share or time are one state
STATE_SHARE = 0.05
STATE_TIME = 2e-12

# Index points added to the kit's 7 x 7 grid, at middles of its steps where
# the tables bend. A pass-through output's delay bends below 10 fF, so a
# straight line from 1 to 23.4 fF lies far below it, and its transition bends
# below 60 ps of input slew.
ADDED_SLEWS = (38.1e-12, 57.6e-12, 485.1e-12)
ADDED_LOADS = (3.5e-15, 7e-15, 12.2e-15)

POINT_LINE = re.compile(r"^point\s+(\S+)(.*)$")
FIELDS = ("tin", "tout", "tlow", "thigh", "qdd", "qin", "tquiet")


class CharacteriseError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Index grid
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Grid:
    slews: tuple   # 20 to 80 % input transition in s
    loads: tuple   # F

    @property
    def probe(self):
        """First, middle and last point of both indices."""
        middle_slew, middle_load = len(self.slews) // 2, len(self.loads) // 2
        return [(0, 0), (middle_slew, middle_load), (len(self.slews) - 1, len(self.loads) - 1)]

    @property
    def every(self):
        return [(i, j) for i in range(len(self.slews)) for j in range(len(self.loads))]

    @property
    def corners_and_middle(self):
        """The 3 x 3 grid of the first, middle and last indices."""
        rows = sorted({0, len(self.slews) // 2, len(self.slews) - 1})
        columns = sorted({0, len(self.loads) // 2, len(self.loads) - 1})
        return [(i, j) for i in rows for j in columns]


def kit_liberty(corner):
    """The kit's stdcell Liberty at the corner's process, supply and temperature."""
    try:
        return kit.stdcell_liberty(corner.process, corner.vdd, corner.temp)
    except kit.KitError as error:
        raise CharacteriseError(str(error)) from None


def liberty_header(path):
    """Text of a Liberty file before its first cell group."""
    text = Path(path).read_text()
    start = re.search(r"^\s*cell\s*\(", text, re.M)
    if not start:
        raise CharacteriseError(f"{path}: no cell group, so no header")
    return text[:start.start()]


def template_block(header, kind, name, where="kit Liberty"):
    match = re.search(rf"^\s*{kind}\s*\(\s*{name}\s*\)\s*\{{(.*?)\}}", header, re.M | re.S)
    if not match:
        raise CharacteriseError(f"{where}: no {kind} ({name})")
    return match.group(1)


def index_values(block, number, where="kit Liberty"):
    match = re.search(rf'index_{number}\s*\(\s*"([^"]*)"\s*\)', block)
    if not match:
        raise CharacteriseError(f"{where}: template has no index_{number}")
    try:
        values = tuple(float(value) for value in match.group(1).split(","))
    except ValueError:
        raise CharacteriseError(f"{where}: index_{number} is not a list of numbers") from None
    if list(values) != sorted(set(values)):
        raise CharacteriseError(f"{where}: index_{number} does not rise")
    return values


def kit_grid(corner):
    path = kit_liberty(corner)
    block = template_block(liberty_header(path), "lu_table_template", "TIMING_DELAY_7x7ds1", path.name)
    slews = index_values(block, 1, path.name)
    loads = index_values(block, 2, path.name)
    return Grid(tuple(value * 1e-9 for value in slews), tuple(value * 1e-12 for value in loads))


def merged(kit, added):
    values = sorted(set(kit) | set(added))
    if any(later - earlier < 1e-6 * later for earlier, later in zip(values, values[1:])):
        raise CharacteriseError(f"an added index point lies on another point: {', '.join(f'{v:g}' for v in values)}")
    return tuple(values)


def library_grid(corner):
    """The kit's index grid with the project's added points."""
    kit = kit_grid(corner)
    return Grid(merged(kit.slews, ADDED_SLEWS), merged(kit.loads, ADDED_LOADS))


def arc_grids(record, arcs, grid):
    """{(pin, output): grid} of every arc: the library grid with the points that the record adds.

    Added points lie inside the library grid's range, so that every table of
    an output ends at the same slew and load.
    """
    grids = {(arc.pin, arc.output): grid for arc in arcs}
    for entry in record.index:
        where = f"cells/{record.name}/cell.toml: index of {entry.pin} to {entry.output}"
        if (entry.pin, entry.output) not in grids:
            raise CharacteriseError(f"{where}: {entry.output} does not follow {entry.pin}")
        for name, added, index, unit in (("slew", entry.slews, grid.slews, 1e-12),
                                         ("load", entry.loads, grid.loads, 1e-15)):
            outside = [value for value in added if not index[0] * (1 + 1e-6) < value < index[-1] * (1 - 1e-6)]
            if outside:
                raise CharacteriseError(f"{where}: {name} {outside[0] / unit:g} lies outside the library grid, "
                                        f"{index[0] / unit:g} to {index[-1] / unit:g}")
        grids[(entry.pin, entry.output)] = Grid(merged(grid.slews, entry.slews), merged(grid.loads, entry.loads))
    return grids


# ------------------------------------------------------------------------------
# Arcs and side states
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class State:
    """Levels of the side inputs of an arc, and the output's sense under them."""
    side: tuple      # ((pin, level), ...)
    positive: bool

    def when(self):
        return "&".join(pin if level else f"!{pin}" for pin, level in self.side)

    def sdf_cond(self):
        return " && ".join(f"{pin} == 1'b{level}" for pin, level in self.side)

    def label(self):
        return "_".join(f"{pin}{level}" for pin, level in self.side) or "none"

    def input_edge(self, output_rise):
        """Input edge (True for rise) that makes the output edge under this state."""
        return output_rise == self.positive


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    states: tuple

    @property
    def sense(self):
        senses = {state.positive for state in self.states}
        if senses == {True}:
            return "positive_unate"
        if senses == {False}:
            return "negative_unate"
        return "non_unate"


def sensitising_states(tree, inputs, pin):
    """Levels of the other inputs under which a parsed function follows pin, with its sense."""
    others = [other for other in inputs if other != pin]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        values = dict(zip(others, levels))
        low = verilog.evaluate(tree, {**values, pin: 0})
        high = verilog.evaluate(tree, {**values, pin: 1})
        if low != high:
            states.append(State(tuple(zip(others, levels)), bool(high)))
    return tuple(states)


def arcs(record):
    """Every input to output arc with the side states that sensitise it."""
    found = []
    for output in record.outputs:
        tree = verilog.parse(record.function[output], f"cells/{record.name}/cell.toml: function of {output}")
        for pin in record.inputs:
            states = sensitising_states(tree, record.inputs, pin)
            if states:
                found.append(Arc(pin, output, states))
    return found


def input_vectors(record):
    return [dict(zip(record.inputs, levels))
            for levels in itertools.product((0, 1), repeat=len(record.inputs))]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def ramp(slew):
    """Full 0 to 100 % time of a straight ramp with this 20 to 80 % slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def probe_step(slew):
    return min(PROBE_STEP_MAX, max(PROBE_STEP_MIN, ramp(slew) * PROBE_SHARE))


def grid_step(output_slew):
    return min(GRID_STEP_MAX, max(STEP_MIN, output_slew * GRID_SHARE))


def probe_window(slew, load):
    return EDGE_START + ramp(slew) + PROBE_INTRINSIC + PROBE_RATE * load


def grid_window(slew, settle):
    """Stop time from the input ramp and the settling time expected at the point's load.

    settle is counted from the start of a probe's ramp. A slower ramp only
    shortens what is left after its end, so it bounds the tail of every point
    at that load.
    """
    return EDGE_START + ramp(slew) + SETTLE_MARGIN * settle + WINDOW_PAD


def along_load(probes):
    """Piecewise-linear function of load through the probe points [(load, value)]."""
    points = sorted(probes)
    if not points:
        raise CharacteriseError("no probe points to scale from")

    def value(load):
        if load <= points[0][0]:
            return points[0][1]
        for (left, low), (right, high) in zip(points, points[1:]):
            if load <= right:
                return low + (high - low) * (load - left) / (right - left)
        return points[-1][1]

    return value


def cell_lines(record, vdd, levels, loads=None):
    """Supplies, side sources, loads and the cell instance of a deck."""
    lines = [f"Vdd VDD 0 {vdd:.4g}"]
    for pin in record.inputs:
        if pin in levels:
            lines.append(f"V{pin} {pin} 0 {vdd * levels[pin]:.4g}")
    for output, load in (loads or {}).items():
        lines.append(f"C{output} {output} 0 {load:.6g}")
    ports = " ".join("0" if port == "VSS" else port for port in record.ports)
    lines.append(f"Xdut {ports} {record.name}")
    return lines


def pulse(vdd, rise, slew, start=EDGE_START):
    low, high = (0, vdd) if rise else (vdd, 0)
    width = ramp(slew)
    return f"[ {low:.4g} {high:.4g} {start:.6g} {width:.6g} {width:.6g} 1 2 ]"


def measures(pin, output, vdd, input_rise, output_rise, stop):
    into = "rise" if input_rise else "fall"
    out = "rise" if output_rise else "fall"
    low, high = (SLEW_LOW, SLEW_HIGH) if output_rise else (SLEW_HIGH, SLEW_LOW)
    return [f"meas tran tin when v({pin})={vdd * DELAY_LEVEL:.6g} {into}=1",
            f"meas tran tout when v({output})={vdd * DELAY_LEVEL:.6g} {out}=last",
            f"meas tran tlow when v({output})={vdd * low:.6g} {out}=last",
            f"meas tran thigh when v({output})={vdd * high:.6g} {out}=last",
            f"meas tran qdd integ i(Vdd) from=0 to={stop:.6g}",
            f"meas tran qin integ i(V{pin}) from=0 to={stop:.6g}",
            "let qsum = integ(i(Vdd))",
            "let qend = qsum[length(qsum) - 1]",
            f"let away = abs(qsum - qend) gt ({QUIET_CHARGE:.4g} + {QUIET_SHARE:.4g} * abs(qend))",
            "let tquiet = vecmax(away * time)"]


def sweep_deck(record, corner, arc, state, input_rise, points, grid, window, step):
    """One ngspice run over points [(i, j)] of an arc under one side state and input edge.

    window(i, j) and step(i, j) give the stop time and the largest time step of each point.
    """
    vdd = corner.vdd
    output_rise = input_rise == state.positive
    levels = dict(state.side)
    edge = "rise" if input_rise else "fall"
    lines = [f"sprat characterisation: {record.name} {arc.pin} {edge} to {arc.output}, {state.label()}",
             corner.header().rstrip(), ".include cell.spice",
             *cell_lines(record, vdd, levels, {arc.output: grid.loads[0]}),
             f"V{arc.pin} {arc.pin} 0 pulse{pulse(vdd, input_rise, grid.slews[0]).replace('[', '(').replace(']', ')')}",
             ".control"]
    for i, j in points:
        slew, load = grid.slews[i], grid.loads[j]
        stop, largest = window(i, j), step(i, j)
        lines += [f"alter @V{arc.pin}[pulse] = {pulse(vdd, input_rise, slew)}",
                  f"alter C{arc.output} = {load:.6g}",
                  f"tran {largest:.4g} {stop:.6g} 0 {largest:.4g}",
                  *measures(arc.pin, arc.output, vdd, input_rise, output_rise, stop),
                  f'echo "point {i},{j} ' + " ".join(f"$&{field}" for field in FIELDS) + '"',
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(record, corner):
    vdd = corner.vdd
    vectors = input_vectors(record)
    lines = [f"sprat characterisation: {record.name} leakage", corner.header().rstrip(),
             ".include cell.spice", *cell_lines(record, vdd, vectors[0]), ".control"]
    for number, vector in enumerate(vectors):
        for pin, level in vector.items():
            lines.append(f"alter V{pin} = {vdd * level:.4g}")
        # every source counts, because a pass-through input can feed a leaking output
        power = " + ".join([f"{vdd:.4g} * i(Vdd)"] + [f"{vdd * level:.4g} * i(V{pin})" for pin, level in vector.items()])
        lines += ["op", f"let power = -({power})", f'echo "point {number} $&power"', "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pin_deck(record, corner, pin, grid):
    """Rise then fall of one input under every state of the others, loads at the first index."""
    vdd = corner.vdd
    others = [other for other in record.inputs if other != pin]
    slew = grid.slews[0]
    second = EDGE_START + PIN_HALF
    stop = second + PIN_HALF
    width = ramp(slew)
    loads = {output: grid.loads[0] for output in record.outputs}
    lines = [f"sprat characterisation: {record.name} pin {pin}", corner.header().rstrip(),
             ".include cell.spice", *cell_lines(record, vdd, {other: 0 for other in others}, loads),
             f"V{pin} {pin} 0 pwl(0 0 {EDGE_START:.6g} 0 {EDGE_START + width:.6g} {vdd:.4g} "
             f"{second:.6g} {vdd:.4g} {second + width:.6g} 0)",
             ".control"]
    for number, levels in enumerate(itertools.product((0, 1), repeat=len(others))):
        for other, level in zip(others, levels):
            lines.append(f"alter V{other} = {vdd * level:.4g}")
        lines += [f"tran {PIN_STEP:.4g} {stop:.6g} 0 {PIN_STEP:.4g}",
                  f"meas tran qrise integ i(V{pin}) from=0 to={second:.6g}",
                  f"meas tran qfall integ i(V{pin}) from={second:.6g} to={stop:.6g}",
                  f"meas tran erise integ i(Vdd) from=0 to={second:.6g}",
                  f"meas tran efall integ i(Vdd) from={second:.6g} to={stop:.6g}",
                  f'echo "point {number} $&qrise $&qfall $&erise $&efall"',
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def parse_points(output, expected, width, label):
    """Tagged point lines: each expected tag exactly once with width numbers."""
    found = {}
    for line in output.splitlines():
        match = POINT_LINE.match(line.strip())
        if not match:
            continue
        tag, rest = match.groups()
        if tag in found:
            raise CharacteriseError(f"{label}: point {tag} printed twice")
        fields = rest.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CharacteriseError(f"{label}: point {tag} has a value that is not a number: '{rest.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise CharacteriseError(f"{label}: point {tag} has a value that is not finite: '{rest.strip()}'")
        if len(values) != width:
            raise CharacteriseError(f"{label}: point {tag} has {len(values)} of {width} values "
                                    f"(a measurement fell outside its window)")
        found[tag] = values
    missing = [tag for tag in expected if tag not in found]
    if missing:
        raise CharacteriseError(f"{label}: no line for point {', '.join(missing)}")
    unexpected = sorted(set(found) - set(expected))
    if unexpected:
        raise CharacteriseError(f"{label}: unexpected point {', '.join(unexpected)}")
    return found


def simulate(deck, netlist, folder, label, ngspice="ngspice"):
    """Runs one deck in its folder; returns standard output and the seconds it took."""
    try:
        spice.prepare(folder)
        (folder / "cell.spice").write_text(netlist)
        (folder / "run.sp").write_text(deck)
        start = time.monotonic()
        output = spice.run("run.sp", folder, label, ngspice)
        return output, time.monotonic() - start
    except spice.SpiceError as error:
        raise CharacteriseError(str(error)) from None


def edge_figures(values, vdd, stop, label):
    """Delay, slew and energy figures of one point's measurements."""
    tin, tout, tlow, thigh, qdd, qin, quiet = values
    if quiet > stop - QUIET_TAIL * (stop - EDGE_START):
        raise CharacteriseError(f"{label}: the supply charge still moves at {quiet * 1e9:.4g} ns, "
                                f"in the last tenth of the window to {stop * 1e9:.4g} ns")
    return {"delay": tout - tin, "slew": thigh - tlow,
            "supply_energy": -qdd * vdd, "input_charge": -qin,
            "settle": max(tlow, thigh, quiet) - EDGE_START}


def netlist_text(cell, extracted=EXTRACTED):
    path = Path(extracted) / f"{cell}.spice"
    if not path.is_file():
        raise CharacteriseError(f"no extracted netlist of {cell}: {path} is missing (signoff extract)")
    return path.read_text()


def extract(cells, config=CONFIG):
    try:
        spice.extract(cells, config)
    except spice.SpiceError as error:
        raise CharacteriseError(str(error)) from None


class Runner:
    """Runs decks of one cell at one corner, each in a run folder of its own."""

    def __init__(self, record, corner, grid, netlist, build=BUILD, ngspice="ngspice"):
        self.record, self.corner, self.grid = record, corner, grid
        self.netlist, self.ngspice = netlist, ngspice
        self.folder = Path(build) / corner.name / record.name
        self.runs = []
        self.static = {}

    def static_leakage(self, vector):
        key = tuple(vector[pin] for pin in self.record.inputs)
        if key not in self.static:
            raise CharacteriseError(f"{self.record.name}: no leakage of input state {key} yet")
        return self.static[key]

    def simulate(self, deck, name, label):
        output, seconds = simulate(deck, self.netlist, self.folder / name, label, self.ngspice)
        self.runs.append({"run": name, "transients": deck.count("\ntran "), "seconds": round(seconds, 3)})
        return output

    def sweep(self, arc, state, input_rise, points, window, step, grid=None):
        """Figures of the points [(i, j)] of grid, by default the runner's."""
        edge = "rise" if input_rise else "fall"
        name = f"{arc.pin}_{edge}_{arc.output}_{state.label()}_{len(points)}"
        label = f"{self.record.name} {self.corner.name} {name}"
        deck = sweep_deck(self.record, self.corner, arc, state, input_rise, points, grid or self.grid,
                          window, step)
        output = self.simulate(deck, name, label)
        tags = [f"{i},{j}" for i, j in points]
        found = parse_points(output, tags, len(FIELDS), label)
        result = {}
        for (i, j), tag in zip(points, tags):
            figures = edge_figures(found[tag], self.corner.vdd, window(i, j), f"{label} point {tag}")
            start = {**dict(state.side), arc.pin: 0 if input_rise else 1}
            end = {**start, arc.pin: 1 - start[arc.pin]}
            result[(i, j)] = dict(figures, window=window(i, j),
                                  leak_start=self.static_leakage(start), leak_end=self.static_leakage(end))
        return result

    def leakage(self):
        label = f"{self.record.name} {self.corner.name} leakage"
        output = self.simulate(leakage_deck(self.record, self.corner), "leakage", label)
        vectors = input_vectors(self.record)
        found = parse_points(output, [str(number) for number in range(len(vectors))], 1, label)
        powers = [(vector, found[str(number)][0]) for number, vector in enumerate(vectors)]
        self.static = {tuple(vector[pin] for pin in self.record.inputs): power for vector, power in powers}
        return powers

    def pin(self, pin):
        label = f"{self.record.name} {self.corner.name} pin {pin}"
        output = self.simulate(pin_deck(self.record, self.corner, pin, self.grid), f"pin_{pin}", label)
        count = 2 ** (len(self.record.inputs) - 1)
        found = parse_points(output, [str(number) for number in range(count)], 4, label)
        vdd = self.corner.vdd
        states = []
        for number in range(count):
            qrise, qfall, erise, efall = found[str(number)]
            states.append({"rise": -qrise / vdd, "fall": qfall / vdd,
                           "rise_energy": -erise * vdd, "fall_energy": -efall * vdd})
        return states


# ------------------------------------------------------------------------------
# Characterisation of one cell
# ------------------------------------------------------------------------------

def differs(fast, slow):
    """True where a side state's delay is shorter than another's by more than the tolerance."""
    return slow - fast > max(STATE_SHARE * slow, STATE_TIME)


def fastest_state(probe, output_rise, grid):
    """Side state with the least delay summed over the probe points relative to the slowest."""
    runs = probe[output_rise]

    def share(label):
        return sum(runs[label][point]["delay"] / max(other[point]["delay"] for other in runs.values())
                   for point in grid.probe)

    return min(sorted(runs), key=share)


def state_jobs(arc):
    """Every side state of an arc at both output edges, for the probe and for the full grid."""
    return [(arc, state, output_rise) for state in arc.states for output_rise in (True, False)]


def conditional_states(probe, grid):
    """Fastest side state of each output edge, where it is faster than the slowest at a probe point."""
    chosen = []
    for output_rise in (True, False):
        runs = probe[output_rise]
        label = fastest_state(probe, output_rise, grid)
        faster = any(differs(runs[label][point]["delay"], max(run[point]["delay"] for run in runs.values()))
                     for point in grid.probe)
        if faster and label not in chosen:
            chosen.append(label)
    return chosen


def arc_result(arc, probe, sweeps, grid, tables=None):
    """Default tables over every side state at each point, and each `when` state's own.

    grid is the one that the probe ran on, tables the arc's own (by default
    the same). At each point a default table holds the delay, energy and
    figures of the slowest state and the largest transition of any state.
    That largest does not jump where the slowest state changes, as the
    slowest state's own transition can.
    """
    tables = tables or grid
    states = {state.label(): state for state in arc.states}
    default = {}
    for output_rise in (True, False):
        table = {}
        for point in tables.every:
            label = max(sorted(states), key=lambda name: sweeps[(name, output_rise)][point]["delay"])
            widest = max(sorted(states), key=lambda name: sweeps[(name, output_rise)][point]["slew"])
            table[point] = dict(sweeps[(label, output_rise)][point], state=label,
                                slew=sweeps[(widest, output_rise)][point]["slew"], slew_state=widest)
        default["rise" if output_rise else "fall"] = table

    whens = []
    for label in conditional_states(probe, grid):
        state = states[label]
        edges = {("rise" if output_rise else "fall"): sweeps[(label, output_rise)] for output_rise in (True, False)}
        whens.append({"state": label, "when": state.when(), "sdf_cond": state.sdf_cond(),
                      "sense": "positive_unate" if state.positive else "negative_unate", **edges})

    return {"pin": arc.pin, "output": arc.output, "sense": arc.sense,
            "slews": list(tables.slews), "loads": list(tables.loads),
            "probe": {("rise" if rise else "fall"): probe[rise] for rise in (True, False)},
            "default": default, "when": whens}


def supply_charges_load(table, grid, vdd):
    """True where the supply energy grows with the load as CV2 does, so the supply charges it.

    A pass-through output is charged from its input pin, and its supply energy
    hardly moves with the load.
    """
    first, last = table[(0, 0)], table[(0, len(grid.loads) - 1)]
    slope = (last["supply_energy"] - first["supply_energy"]) / (grid.loads[-1] - grid.loads[0])
    return slope > 0.5 * vdd * vdd


def internal_energy(figures, load, vdd, charged, window):
    """Energy from the supply, less leakage over the window and the load's CV2 where it charges it."""
    leak = 0.5 * (figures["leak_start"] + figures["leak_end"]) * window
    return figures["supply_energy"] - leak - (load * vdd * vdd if charged else 0.0)


def characterise(cells, corner, grid, netlists, build=BUILD, ngspice="ngspice", pool=None):
    """Every cell at one corner; returns {cell: results}."""
    runners = {record.name: Runner(record, corner, grid, netlists[record.name], build, ngspice)
               for record in cells}
    cell_arcs = {record.name: arcs(record) for record in cells}
    grids = {record.name: arc_grids(record, cell_arcs[record.name], grid) for record in cells}

    def run(function, items):
        items = list(items)
        return list(pool.map(function, items)) if pool else [function(item) for item in items]

    # static leakage first: the energy of every edge is taken net of it
    leakage = dict(run(lambda record: (record.name, runners[record.name].leakage()), cells))

    # every side state of every arc at both output edges, probed and then swept
    jobs = [(name, job) for name, found in cell_arcs.items() for arc in found for job in state_jobs(arc)]

    # probe every side state at three points
    def probe_one(job):
        name, (arc, state, output_rise) = job
        window = lambda i, j: probe_window(grid.slews[i], grid.loads[j])
        step = lambda i, j: probe_step(grid.slews[i])
        result = runners[name].sweep(arc, state, state.input_edge(output_rise), grid.probe, window, step)
        return name, arc, state.label(), output_rise, result

    probes = {}
    for name, arc, label, output_rise, result in run(probe_one, jobs):
        probes.setdefault((name, arc), {True: {}, False: {}})[output_rise][label] = result

    # full grids of every state on its arc's grid, windows sized from the probe
    def sweep_one(job):
        name, (arc, state, output_rise) = job
        label = state.label()
        seen = probes[(name, arc)][output_rise][label]
        own = grids[name][(arc.pin, arc.output)]
        settle = along_load([(grid.loads[j], seen[(i, j)]["settle"]) for i, j in grid.probe])
        slew = along_load([(grid.loads[j], seen[(i, j)]["slew"]) for i, j in grid.probe])
        window = lambda i, j: grid_window(own.slews[i], settle(own.loads[j]))
        step = lambda i, j: grid_step(slew(own.loads[j]))
        result = runners[name].sweep(arc, state, state.input_edge(output_rise), own.every, window, step, own)
        return name, arc, label, output_rise, result

    sweeps = {}
    for name, arc, label, output_rise, result in run(sweep_one, jobs):
        sweeps.setdefault((name, arc), {})[(label, output_rise)] = result

    # pin capacitance
    pin_jobs = [(record.name, pin) for record in cells for pin in record.inputs]
    pins = run(lambda job: (job, runners[job[0]].pin(job[1])), pin_jobs)

    results = {}
    for record in cells:
        results[record.name] = {
            "cell": record.name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
            "slews": list(grid.slews), "loads": list(grid.loads),
            "arcs": [arc_result(arc, probes[(record.name, arc)], sweeps[(record.name, arc)], grid,
                                grids[record.name][(arc.pin, arc.output)])
                     for arc in cell_arcs[record.name]],
            "pins": {pin: states for (name, pin), states in pins if name == record.name},
            "leakage": [{"vector": vector, "power": power} for vector, power in leakage[record.name]],
            "runs": sorted(runners[record.name].runs, key=lambda run: run["run"])}
    return results


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def to_json(results):
    """Point keys (i, j) become 'i,j' strings so that the results can be written."""
    def convert(value):
        if isinstance(value, dict):
            return {(f"{key[0]},{key[1]}" if isinstance(key, tuple) else key): convert(item)
                    for key, item in value.items()}
        if isinstance(value, (list, tuple)):
            return [convert(item) for item in value]
        return value
    return convert(results)


def from_json(data):
    def convert(value):
        if isinstance(value, dict):
            return {(tuple(int(part) for part in key.split(",")) if re.fullmatch(r"\d+,\d+", key) else key):
                    convert(item) for key, item in value.items()}
        if isinstance(value, list):
            return [convert(item) for item in value]
        return value
    return convert(data)


def results_path(corner, cell, build=BUILD):
    return Path(build) / corner / f"{cell}.json"


def load_results(corner, cell, build=BUILD):
    path = results_path(corner, cell, build)
    try:
        return from_json(json.loads(path.read_text()))
    except OSError as error:
        raise CharacteriseError(f"no characterisation of {cell} at {corner}: {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sprat.characterise")
    parser.add_argument("cells", nargs="*", help="cells to characterise (default: every cell with a layout)")
    parser.add_argument("--corner", action="append", help="corner of the limits file; may be repeated")
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--no-extract", action="store_true", help="use the netlists already in --extracted")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)

    try:
        from sprat.build import CELLS
        names = args.cells or CELLS
        unknown = [name for name in names if name not in CELLS]
        if unknown:
            raise CharacteriseError(f"no cell {', '.join(unknown)}; the cells are {', '.join(CELLS)}")
        known = corners.load()
        wanted = args.corner or list(known)
        for name in wanted:
            if name not in known:
                raise CharacteriseError(f"unknown corner '{name}'; the corners are {', '.join(known)}")
        spice.find_ngspice(args.ngspice)
        if not args.no_extract:
            extract(names)
        cells = [records.load(name) for name in names]
        netlists = {record.name: netlist_text(record.name, args.extracted) for record in cells}

        with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
            for name in wanted:
                corner = known[name]
                grid = library_grid(corner)
                found = characterise(cells, corner, grid, netlists, args.build, args.ngspice, pool)
                for cell, results in found.items():
                    path = results_path(name, cell, args.build)
                    path.parent.mkdir(parents=True, exist_ok=True)
                    path.write_text(json.dumps(to_json(results), indent=1) + "\n")
                    print(f"{cell} {name}: {path}")
    except (CharacteriseError, corners.CornerError, spice.SpiceError, kit.KitError,
            records.RecordError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
