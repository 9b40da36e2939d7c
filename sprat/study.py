# ------------------------------------------------------------------------------
# study.py: adder study bench, decks, runs and figures
# ------------------------------------------------------------------------------
import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from sprat import corners, kit, spice

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "study"
DECK = ROOT / "benches" / "study" / "study.sp"
WAVES = "study_waves.txt"
GENERATOR = "python -m sprat.study --deck benches/study/study.sp"

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

# half period and delay in ns of the pattern frequencies
FREQUENCIES = {
    "fh":  (2.5, 0.0),
    "fm":  (5.0, 0.0),
    "fl":  (10.0, 0.0),
    "fmd": (5.0, 2.5),
}

# Table III of the hybrid-adder paper, columns A, B, CI
PATTERNS = [
    ("fh", "fm", "fl"),
    ("fh", "fl", "fm"),
    ("fm", "fl", "fh"),
    ("fm", "fh", "fl"),
    ("fl", "fh", "fm"),
    ("fl", "fm", "fh"),
    ("fm", "fmd", "fl"),
    ("fm", "fmd", "fm"),
    ("fm", "fmd", "fh"),
]

STEP_NS = 2.5
PATTERN_NS = 20.0
SETTLE_NS = 5.0
EDGE_NS = 0.05
TIME_STEP = "10p"
SLOTS = round(PATTERN_NS / STEP_NS)
POWER_NS = PATTERN_NS * len(PATTERNS)


class StudyError(RuntimeError):
    pass


def level(frequency, time_ns):
    """Level of a square wave that starts low at time 0, continued periodically before it."""
    half, delay = FREQUENCIES[frequency]
    return int(math.floor((time_ns - delay) / half + 1e-9)) % 2


def pattern_vectors(inputs):
    """The power patterns on a 2.5 ns grid, as tuples of input levels."""
    if not 1 <= inputs <= 3:
        raise StudyError(f"the patterns have three columns, not {inputs}")
    vectors = []
    for pattern in PATTERNS:
        for slot in range(SLOTS):
            vectors.append(tuple(level(column, slot * STEP_NS) for column in pattern[:inputs]))
    return vectors


def settle_vector(inputs):
    """Levels before the first pattern, as the waves run on from before it."""
    return tuple(level(column, -STEP_NS) for column in PATTERNS[0][:inputs])


def vector_bits(value, inputs):
    return tuple((value >> (inputs - 1 - bit)) & 1 for bit in range(inputs))


def euler_circuit(inputs):
    """Vectors of one walk through every ordered pair of distinct vectors, from 0 back to 0."""
    count = 2 ** inputs
    unused = {vertex: [other for other in range(count) if other != vertex] for vertex in range(count)}
    stack, walk = [0], []
    while stack:
        vertex = stack[-1]
        if unused[vertex]:
            stack.append(unused[vertex].pop(0))
        else:
            walk.append(stack.pop())
    walk.reverse()
    return [vector_bits(value, inputs) for value in walk]


@dataclass
class Timeline:
    """Input vectors and the times they are applied, in ns."""
    inputs: int
    vectors: list = field(default_factory=list)
    starts: list = field(default_factory=list)
    power_start: float = SETTLE_NS
    power_end: float = SETTLE_NS + POWER_NS
    euler_first: int = 0

    @classmethod
    def build(cls, inputs):
        line = cls(inputs)
        line.vectors = [settle_vector(inputs)] + pattern_vectors(inputs)
        line.euler_first = len(line.vectors)
        line.vectors += euler_circuit(inputs)
        line.starts = [0.0] + [SETTLE_NS + STEP_NS * index for index in range(len(line.vectors) - 1)]
        return line

    @property
    def stop(self):
        return self.starts[-1] + STEP_NS

    def end(self, index):
        return self.starts[index + 1] if index + 1 < len(self.starts) else self.stop

    def pwl(self, column):
        points = [(0.0, self.vectors[0][column])]
        for index in range(1, len(self.vectors)):
            before, after = self.vectors[index - 1][column], self.vectors[index][column]
            if before != after:
                start = self.starts[index]
                points += [(start, before), (start + EDGE_NS, after)]
        return points


# ------------------------------------------------------------------------------
# Cells under test
# ------------------------------------------------------------------------------

def full_sum(bits):
    return bits[0] ^ bits[1] ^ bits[2]


def full_carry(bits):
    return int(bits[0] + bits[1] + bits[2] >= 2)


def half_sum(bits):
    return bits[0] ^ bits[1]


def half_carry(bits):
    return bits[0] & bits[1]


def xnor(bits):
    return 1 - (bits[0] ^ bits[1])


def mux(bits):
    return bits[1] if bits[2] else bits[0]


FULL = {"S": full_sum, "CO": full_carry}
HALF = {"S": half_sum, "CO": half_carry}


@dataclass(frozen=True)
class Dut:
    """One cell under test: its subcircuit, port order, inputs in column order and outputs."""
    label: str
    cell: str
    ports: tuple
    inputs: tuple
    outputs: dict
    parts: tuple = ()

    def __post_init__(self):
        if not re.fullmatch(r"[a-z][a-z0-9_]*", self.label):
            raise StudyError(f"label '{self.label}' must be lower-case letters, digits and _, "
                             "because it names nodes and ngspice vectors")

    def node(self, pin):
        return f"{self.label}_{pin}".lower()


# Yosys and ABC map {CO, S} = A + B + CI onto these kit cells, which a test holds
# against a fresh mapping of benches/study/kit_adders.v.
KIT_ADDER = """.subckt study_kit_fa A B CI S CO VDD VSS
XP  P  A  CI VDD VSS sg13g2_xor2_1
XG  G  A  CI VDD VSS sg13g2_and2_1
XCO CO B  P  G VDD VSS sg13g2_a21o_1
XS  S  B  P  VDD VSS sg13g2_xor2_1
.ends
"""

KIT_HALF_ADDER = """.subckt study_kit_ha A B S CO VDD VSS
XS  S  A  B  VDD VSS sg13g2_xor2_1
XCO CO A  B  VDD VSS sg13g2_and2_1
.ends
"""

ADDER_PORTS = ("A", "B", "CI", "S", "CO", "VDD", "VSS")


def adder(label, cell):
    return Dut(label, cell, ADDER_PORTS, ("A", "B", "CI"), FULL)


DUTS = {
    "hyb":    adder("hyb", "sprat_fa_hyb_1"),
    "mirror": adder("mirror", "sprat_fa_mirror_1"),
    "kit":    Dut("kit", "study_kit_fa", ADDER_PORTS, ("A", "B", "CI"), FULL,
                  parts=("sg13g2_xor2_1", "sg13g2_and2_1", "sg13g2_a21o_1")),
    "ha":     Dut("ha", "sprat_ha_1", ("A", "B", "S", "CO", "VDD", "VSS"), ("A", "B"), HALF),
    "kitha":  Dut("kitha", "study_kit_ha", ("A", "B", "S", "CO", "VDD", "VSS"), ("A", "B"), HALF,
                  parts=("sg13g2_xor2_1", "sg13g2_and2_1")),
    "xnor":   Dut("xnor", "sprat_xnor2_hyb_1", ("A", "B", "Y", "VDD", "VSS"), ("A", "B"),
                  {"Y": xnor}),
    "kitxnor": Dut("kitxnor", "sg13g2_xnor2_1", ("Y", "A", "B", "VDD", "VSS"), ("A", "B"),
                   {"Y": xnor}),
    "kitxor": Dut("kitxor", "sg13g2_xor2_1", ("X", "A", "B", "VDD", "VSS"), ("A", "B"),
                  {"X": lambda bits: bits[0] ^ bits[1]}),
    "mux":    Dut("mux", "sprat_mux2_tg_1", ("D0", "D1", "S", "Y", "VDD", "VSS"), ("D0", "D1", "S"),
                  {"Y": mux}),
    "kitmux": Dut("kitmux", "sg13g2_mux2_1", ("X", "A0", "A1", "S", "VDD", "VSS"), ("A0", "A1", "S"),
                  {"X": mux}),
}

LOCAL_CELLS = {"study_kit_fa": KIT_ADDER, "study_kit_ha": KIT_HALF_ADDER}


@dataclass(frozen=True)
class Group:
    """Cells simulated in one deck, with the energy ratios that it prints and its delay figures."""
    name: str
    title: str
    duts: tuple
    ratios: tuple = ()
    delays: tuple = ()


GROUPS = {
    "adders": Group("adders", "full adders beside the kit composite",
                    (DUTS["hyb"], DUTS["mirror"], DUTS["kit"]),
                    (("energy_ratio", "hyb", "mirror"), ("kit_ratio", "hyb", "kit"),
                     ("mirror_kit_ratio", "mirror", "kit")),
                    (("hybrid_delay_ratio", "hyb", "kit"), ("mirror_delay_ratio", "mirror", "kit"))),
    "half": Group("half", "half adder beside the kit's xor2 and and2",
                  (DUTS["ha"], DUTS["kitha"]), (("half_kit_ratio", "ha", "kitha"),)),
    "xnor": Group("xnor", "hybrid XNOR beside the kit's xnor2 and xor2",
                  (DUTS["xnor"], DUTS["kitxnor"], DUTS["kitxor"]),
                  (("xnor_kit_ratio", "xnor", "kitxnor"),)),
    "mux": Group("mux", "transmission-gate mux beside the kit's mux2",
                 (DUTS["mux"], DUTS["kitmux"]), (("mux_kit_ratio", "mux", "kitmux"),)),
}


def delay_figure(worst_ps, bar_ps):
    """Larger of each output's worst delay over the bar's worst delay on the same output."""
    if not bar_ps:
        raise StudyError("no bar delays to compare with")
    if set(worst_ps) != set(bar_ps):
        raise StudyError(f"outputs {', '.join(sorted(worst_ps))} do not match the bar's "
                         f"{', '.join(sorted(bar_ps))}")
    ratios = []
    for output, bar in bar_ps.items():
        if not bar > 0:
            raise StudyError(f"the bar's worst {output} delay is {bar} ps")
        ratios.append(worst_ps[output] / bar)
    return max(ratios)


def worst_delays(cell):
    """{output: worst delay in ps} of one cell's figures."""
    return {output: value[0] for output, value in cell["worst_ps"].items()}


def significant(function, inputs):
    """Ordered pairs of distinct vectors at which the output changes."""
    vectors = [vector_bits(value, inputs) for value in range(2 ** inputs)]
    return {(before, after) for before in vectors for after in vectors
            if before != after and function(before) != function(after)}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

DRIVER = """.subckt study_drive IN OUT VDD VSS
X1 MID IN  VDD VSS sg13g2_inv_1
X2 OUT MID VDD VSS sg13g2_inv_1
.ends
"""

INPUT_NAMES = ("a", "b", "c")


def pwl_source(name, node, points):
    words = [f"{time:g}n {'{vdd}' if value else '0'}" for time, value in points]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[start:start + 6]))
    lines[-1] += ")"
    return lines


def waveform_nodes(duts):
    nodes = []
    for dut in duts:
        nodes += [dut.node(pin) for pin in dut.inputs]
        nodes += [dut.node(pin) for pin in dut.outputs]
    return nodes


def figure_names(group):
    names = ["study_vdd_v"]
    for dut in group.duts:
        names += [f"{dut.label}_{part}_fj" for part in ("cell", "drivers", "loads", "total")]
        names += [f"{dut.label}_{pin.lower()}_fc" for pin in dut.inputs]
    names += [name for name, _, _ in group.ratios]
    return names


def deck_text(group, title=None):
    inputs = len(group.duts[0].inputs)
    if any(len(dut.inputs) != inputs for dut in group.duts):
        raise StudyError(f"group {group.name}: every cell of a deck needs the same number of inputs")
    line = Timeline.build(inputs)
    start, end = f"{line.power_start:g}n", f"{line.power_end:g}n"

    lines = [title or f"sprat adder study: {group.title}",
             "* " + "-" * 78,
             f"* {group.name}: study bench deck, generated by {GENERATOR}",
             "* " + "-" * 78,
             "",
             "* input driver, two sg13g2_inv_1 in series",
             DRIVER.rstrip()]
    for name in sorted({dut.cell for dut in group.duts if dut.cell in LOCAL_CELLS}):
        lines += ["", LOCAL_CELLS[name].rstrip()]

    lines += ["", "* ideal sources and the reference drivers, which drive no cell"]
    for column in range(inputs):
        pin = INPUT_NAMES[column]
        lines += pwl_source(f"VIN_{pin.upper()}", f"in_{pin}", line.pwl(column))
        lines += [f"VREF_{pin.upper()} ref_{pin} 0 {{vdd}}",
                  f"XREF_{pin.upper()} in_{pin} ref_out_{pin} ref_{pin} 0 study_drive"]

    for dut in group.duts:
        label, name = dut.label, dut.label.upper()
        lines += ["", f"* {dut.cell}: own supply, drivers a pin, four sg13g2_inv_1 an output",
                  f"VCELL_{name} cell_{label} 0 {{vdd}}",
                  f"VLOAD_{name} load_{label} 0 {{vdd}}"]
        for column, pin in enumerate(dut.inputs):
            source = INPUT_NAMES[column]
            lines += [f"VDRV_{name}_{pin} drv_{label}_{pin.lower()} 0 {{vdd}}",
                      f"XDRV_{name}_{pin} in_{source} {dut.node(pin)} drv_{label}_{pin.lower()} 0 study_drive"]
        nodes = []
        for port in dut.ports:
            if port == "VDD":
                nodes.append(f"cell_{label}")
            elif port == "VSS":
                nodes.append("0")
            else:
                nodes.append(dut.node(port))
        lines.append(f"XDUT_{name} {' '.join(nodes)} {dut.cell}")
        for pin in dut.outputs:
            for index in range(1, 5):
                lines.append(f"XLOAD_{name}_{pin}_{index} load_{label}_{pin.lower()}_{index} "
                             f"{dut.node(pin)} load_{label} 0 sg13g2_inv_1")

    supplies = ["ref_a"] + [f"vref_{INPUT_NAMES[column]}#branch" for column in range(inputs)]
    for dut in group.duts:
        supplies += [f"vcell_{dut.label}#branch", f"vload_{dut.label}#branch"]
        supplies += [f"vdrv_{dut.label}_{pin.lower()}#branch" for pin in dut.inputs]
    waves = waveform_nodes(group.duts)

    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(supplies + waves),
              f"tran {TIME_STEP} {line.stop:g}n",
              "let study_vdd_v = v(ref_a)[0]",
              "", "* charge from each supply over the nine patterns"]
    for column in range(inputs):
        pin = INPUT_NAMES[column]
        lines.append(f"meas tran q_ref_{pin} integ i(VREF_{pin.upper()}) from={start} to={end}")
    for dut in group.duts:
        label, name = dut.label, dut.label.upper()
        lines.append(f"meas tran q_{label}_cell integ i(VCELL_{name}) from={start} to={end}")
        lines.append(f"meas tran q_{label}_loads integ i(VLOAD_{name}) from={start} to={end}")
        for pin in dut.inputs:
            lines.append(f"meas tran q_{label}_{pin.lower()} integ i(VDRV_{name}_{pin}) "
                         f"from={start} to={end}")

    lines += ["", "* energy in fJ, charge in fC; a supply's current is negative while it delivers"]
    for dut in group.duts:
        label = dut.label
        shares = []
        for column, pin in enumerate(dut.inputs):
            name = f"{label}_{pin.lower()}_fc"
            lines.append(f"let {name} = -(q_{label}_{pin.lower()} - q_ref_{INPUT_NAMES[column]}) * 1e15")
            shares.append(name)
        lines += [f"let {label}_cell_fj = -q_{label}_cell * study_vdd_v * 1e15",
                  f"let {label}_drivers_fj = ({' + '.join(shares)}) * study_vdd_v",
                  f"let {label}_loads_fj = -q_{label}_loads * study_vdd_v * 1e15",
                  f"let {label}_total_fj = {label}_cell_fj + {label}_drivers_fj"]
    for name, top, bottom in group.ratios:
        lines.append(f"let {name} = {top}_total_fj / {bottom}_total_fj")

    lines += [""] + [f"print {name}" for name in figure_names(group)]
    lines += ["", f"wrdata {WAVES} " + " ".join(f"v({node})" for node in waves), ".endc", "", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def subckt_text(text, name, source):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*$", text, re.S | re.M | re.I)
    if not match:
        raise StudyError(f"{source}: no subcircuit {name}")
    return match.group(0)


def cdl_to_spice(text):
    """The kit's MOS models are subcircuits, so each M device becomes an X instance."""
    lines = []
    for line in text.splitlines():
        if line.startswith("*.PININFO"):
            continue
        if re.match(r"^M\w*\s", line, re.I):
            line = "X" + line
        lines.append(line)
    return "\n".join(lines)


def schematic(cell, root=ROOT):
    if cell.startswith("sg13g2_"):
        path = kit.kit_file("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
        return subckt_text(path.read_text(), cell, path.name)
    path = root / "cells" / cell / f"{cell}.cdl"
    if not path.is_file():
        raise StudyError(f"no schematic of {cell}: {path} is missing")
    return cdl_to_spice(subckt_text(path.read_text(), cell, path.name))


def extracted(cell, folder):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise StudyError(f"no extracted netlist of {cell}: {path} is missing (signoff extract)")
    return subckt_text(path.read_text(), cell, path.name)


def cells_needed(group):
    names = {"sg13g2_inv_1"}
    for dut in group.duts:
        if dut.cell in LOCAL_CELLS:
            names.update(dut.parts)
        else:
            names.add(dut.cell)
    return sorted(names)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def header(corner):
    try:
        return corners.get(corner).header() + ".include cells.spice\n"
    except corners.CornerError as error:
        raise StudyError(str(error)) from None


def corner_names():
    try:
        return corners.names()
    except corners.CornerError as error:
        raise StudyError(str(error)) from None


def parse_figures(output, expected, label="ngspice"):
    """Printed name = number figures; a missing, repeated or garbled one fails."""
    try:
        return spice.parse_figures(output, expected, label)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None


def find_ngspice(ngspice="ngspice"):
    try:
        return spice.find_ngspice(ngspice)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None


def simulate(deck, netlists, corner, folder, ngspice="ngspice"):
    """Runs one deck in its own folder; returns ngspice's standard output."""
    find_ngspice(ngspice)
    title, _, body = deck.partition("\n")
    text = f"{title}\n{header(corner)}{body}"
    try:
        folder = spice.prepare(folder)
        (folder / "cells.spice").write_text("\n\n".join(netlists) + "\n")
        (folder / "run.sp").write_text(text)
        return spice.run("run.sp", folder, folder.name, ngspice)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def read_waves(path, nodes):
    """{node: (times, values)} from a wrdata file with one time column."""
    try:
        rows = Path(path).read_text().splitlines()
    except OSError as error:
        raise StudyError(f"cannot read waveforms {path}: {error.strerror}") from None
    if not rows or not rows[0].strip():
        raise StudyError(f"{path}: no waveforms")
    names = rows[0].split()
    wanted = ["time"] + [f"v({node})" for node in nodes]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise StudyError(f"{path}: missing columns {', '.join(missing)}")
    columns = [[] for _ in names]
    for number, row in enumerate(rows[1:], start=2):
        words = row.split()
        if len(words) != len(names):
            raise StudyError(f"{path}: line {number} has {len(words)} values, not {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise StudyError(f"{path}: line {number} is not numeric: {row.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in values):
            raise StudyError(f"{path}: line {number} holds a value that is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    times = columns[0]
    if len(times) < 2 or any(later < earlier for earlier, later in zip(times, times[1:])):
        raise StudyError(f"{path}: the time column does not increase")
    return {node: (times, columns[names.index(f"v({node})")]) for node in nodes}


def crossings(times, values, threshold, start, end):
    """Times at which values cross threshold in [start, end)."""
    found = []
    for index in range(len(times) - 1):
        before, after = values[index], values[index + 1]
        if (before < threshold) == (after < threshold):
            continue
        time = times[index] + (threshold - before) * (times[index + 1] - times[index]) / (after - before)
        if start <= time < end:
            found.append(time)
    return found


def value_at(times, values, time):
    """Linear interpolation at time."""
    low, high = 0, len(times) - 1
    if not times[0] <= time <= times[high]:
        raise StudyError(f"no waveform at {time * 1e9:.3f} ns")
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[high]
    return values[low] + (values[high] - values[low]) * (time - times[low]) / span


# ------------------------------------------------------------------------------
# Delays and glitches
# ------------------------------------------------------------------------------

def worst(matrix):
    """(delay, from vector, to vector) of the largest entry of a delay matrix."""
    if not matrix:
        raise StudyError("no delay to pick a worst from")
    pair = max(matrix, key=lambda key: (matrix[key], key))
    return matrix[pair], pair[0], pair[1]


def analyse(dut, waves, vdd, line):
    """Delay matrices, glitch counts and end levels of one cell from its waveforms."""
    threshold = 0.5 * vdd
    margin = 0.2e-9
    result = {"delays": {}, "worst": {}, "glitches": {}}
    for output, function in dut.outputs.items():
        times, values = waves[dut.node(output)]
        matrix, glitches = {}, 0
        for index in range(1, len(line.vectors)):
            before, after = line.vectors[index - 1], line.vectors[index]
            start, end = line.starts[index] * 1e-9, line.end(index) * 1e-9
            settled = value_at(times, values, end - 1e-12)
            expected = function(after)
            if (settled >= threshold) != bool(expected):
                raise StudyError(f"{dut.cell}: {output} ends vector {index} ({_bits(before)} to "
                                 f"{_bits(after)}) at {settled:.3f} V, expected {expected}")
            edges = crossings(times, values, threshold, start, end)
            needed = int(function(before) != expected)
            extra = len(edges) - needed
            if extra < 0 or extra % 2:
                raise StudyError(f"{dut.cell}: {output} crosses {len(edges)} times in vector {index}")
            glitches += extra // 2
            if index <= line.euler_first or not needed:
                continue

            # last 50 % crossing among the switching pins to the output's last one
            moved = []
            for column, pin in enumerate(dut.inputs):
                if before[column] != after[column]:
                    pin_times, pin_values = waves[dut.node(pin)]
                    edges_in = crossings(pin_times, pin_values, threshold, start, end)
                    if len(edges_in) != 1:
                        raise StudyError(f"{dut.cell}: pin {pin} crosses {len(edges_in)} times "
                                         f"in vector {index}")
                    moved.append(edges_in[0])
            if edges[-1] > end - margin:
                raise StudyError(f"{dut.cell}: {output} settles within {margin * 1e12:.0f} ps "
                                 f"of the end of vector {index}")
            matrix[(_bits(before), _bits(after))] = (edges[-1] - max(moved)) * 1e12
        expected_pairs = {(_bits(a), _bits(b)) for a, b in significant(function, len(dut.inputs))}
        if set(matrix) != expected_pairs:
            raise StudyError(f"{dut.cell}: {output} has {len(matrix)} delays, "
                             f"not the {len(expected_pairs)} significant pairs")
        result["delays"][output] = matrix
        result["worst"][output] = worst(matrix)
        result["glitches"][output] = glitches
    return result


def _bits(vector):
    return "".join(str(bit) for bit in vector)


# ------------------------------------------------------------------------------
# Figures of one deck
# ------------------------------------------------------------------------------

def figures(group, output, waves_path):
    """Energies from ngspice's printed figures, delays and glitches from its waveforms."""
    printed = parse_figures(output, figure_names(group))
    vdd = printed["study_vdd_v"]
    line = Timeline.build(len(group.duts[0].inputs))
    waves = read_waves(waves_path, waveform_nodes(group.duts))
    results = {"vdd": vdd, "ratios": {name: printed[name] for name, _, _ in group.ratios}, "cells": {}}
    for dut in group.duts:
        analysis = analyse(dut, waves, vdd, line)
        energy = {part: printed[f"{dut.label}_{part}_fj"] for part in ("cell", "drivers", "loads", "total")}
        worst_ps = max(delay for delay, _, _ in analysis["worst"].values())
        power_uw = energy["total"] / POWER_NS
        results["cells"][dut.label] = {
            "cell": dut.cell,
            "energy_fj": energy,
            "charge_fc": {pin: printed[f"{dut.label}_{pin.lower()}_fc"] for pin in dut.inputs},
            "power_uw": power_uw,
            "worst_ps": {output: list(value) for output, value in analysis["worst"].items()},
            "pdp_fj": power_uw * worst_ps * 1e-3,
            "glitches": analysis["glitches"],
            "delays_ps": {output: {f"{a}>{b}": delay for (a, b), delay in matrix.items()}
                          for output, matrix in analysis["delays"].items()},
        }
    for name, label, bar in group.delays:
        cells = results["cells"]
        results["ratios"][name] = delay_figure(worst_delays(cells[label]), worst_delays(cells[bar]))
    return results


def printed_figures(results):
    """name = value lines for sign-off's post step."""
    lines = []
    for label, cell in results["cells"].items():
        for output, (delay, _, _) in cell["worst_ps"].items():
            lines.append(f"{label}_worst_{output.lower()}_ps = {delay:.2f}")
        for output, count in cell["glitches"].items():
            lines.append(f"{label}_glitches_{output.lower()} = {count}")
        lines.append(f"{label}_power_uw = {cell['power_uw']:.4f}")
        lines.append(f"{label}_pdp_fj = {cell['pdp_fj']:.4f}")
    return lines


# ------------------------------------------------------------------------------
# Whole runs
# ------------------------------------------------------------------------------

def netlists_for(group, mode, extracted_dir, built):
    """Driver and load inverters are always extracted; cells follow mode."""
    texts = []
    for cell in cells_needed(group):
        if cell == "sg13g2_inv_1" or (mode == "extracted" and (cell.startswith("sg13g2_") or cell in built)):
            texts.append(extracted(cell, extracted_dir))
        else:
            texts.append(schematic(cell))
    return texts


def run_group(group, corner, mode="extracted", build=BUILD, extracted_dir=None, built=(),
              ngspice="ngspice", netlists=None):
    folder = build / corner / group.name
    if netlists is None:
        netlists = netlists_for(group, mode, extracted_dir or ROOT / "build" / "extracted", built)
    output = simulate(deck_text(group), netlists, corner, folder, ngspice)
    try:
        return figures(group, output, folder / WAVES)
    except StudyError as error:
        raise StudyError(f"{group.name} {corner}: {error}\n  see {folder}") from None


def extract(cells, config="signoff/sprat.toml"):
    try:
        spice.extract(cells, config)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def matrix_table(cell, output, inputs):
    vectors = [_bits(vector_bits(value, inputs)) for value in range(2 ** inputs)]
    delays = cell["delays_ps"][output]
    rows = [["from"] + vectors]
    for before in vectors:
        row = [before]
        for after in vectors:
            key = f"{before}>{after}"
            row.append("*" if before == after else f"{delays[key]:.0f}" if key in delays else "NA")
        rows.append(row)
    return rows


def summary_rows(results):
    rows = [["cell", "own fJ", "drivers fJ", "total fJ", "loads fJ", "worst ps", "glitches", "PDP fJ"]]
    for cell in results["cells"].values():
        energy = cell["energy_fj"]
        worst_text = ", ".join(f"{output} {value[0]:.0f}" for output, value in cell["worst_ps"].items())
        glitch_text = ", ".join(f"{output} {count}" for output, count in cell["glitches"].items())
        rows.append([cell["cell"], f"{energy['cell']:.0f}", f"{energy['drivers']:.0f}",
                     f"{energy['total']:.0f}", f"{energy['loads']:.0f}", worst_text, glitch_text,
                     f"{cell['pdp_fj']:.2f}"])
    return rows


def text_table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return "\n".join("  ".join(word.ljust(width) for word, width in zip(row, widths)).rstrip()
                     for row in rows)


def simple_table(rows):
    """reStructuredText simple table; the first row is the header."""
    widths = [max(len(row[column]) or 1 for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(word.ljust(width) for word, width in zip(row, widths)).rstrip() for row in rows]
    if any(not row[0] for row in rows):
        raise StudyError("a simple table needs a word in its first column")
    return "\n".join([rule, body[0], rule, *body[1:], rule])


def report(results):
    """Summary tables and delay matrices of a results.json, as reStructuredText."""
    parts = []
    for name, group in results.items():
        parts += [f"{name}", "", simple_table(summary_rows(group)), ""]
        parts += [f"{ratio} = {value:.4f}" for ratio, value in group["ratios"].items()] + [""]
        for cell in group["cells"].values():
            inputs = len(cell["charge_fc"])
            for output in cell["delays_ps"]:
                parts += [f"{cell['cell']} {output} (ps)", "",
                          simple_table(matrix_table(cell, output, inputs)), ""]
            charges = ", ".join(f"{pin} {value:.1f}" for pin, value in cell["charge_fc"].items())
            parts += [f"{cell['cell']} charge a pin (fC): {charges}", ""]
    return "\n".join(parts)


def build_folder(mode):
    return BUILD if mode == "extracted" else BUILD / mode


def main(argv=None):
    try:
        known = corner_names()
    except StudyError as error:
        print(f"study: {error}", file=sys.stderr)
        return 1

    parser = argparse.ArgumentParser(prog="python -m sprat.study")
    parser.add_argument("command", nargs="?", default="run", choices=["run", "post", "report"],
                        help="run: simulate the groups; post: figures of a sign-off run in $SIGNOFF_DIR; "
                             "report: tables of the last run")
    parser.add_argument("--corner", default="tt", choices=known)
    parser.add_argument("--group", action="append", choices=sorted(GROUPS))
    parser.add_argument("--mode", default="extracted", choices=["extracted", "schematic"],
                        help="netlists of the cells under test (inverters are always extracted)")
    parser.add_argument("--deck", type=Path, help="write the sign-off deck of the adders here and stop")
    parser.add_argument("--ngspice", default=os.environ.get("SPRAT_NGSPICE", "ngspice"))
    args = parser.parse_args(argv)

    try:
        if args.deck:
            args.deck.parent.mkdir(parents=True, exist_ok=True)
            args.deck.write_text(deck_text(GROUPS["adders"]))
            return 0
        if args.command == "post":
            return post()
        if args.command == "report":
            path = build_folder(args.mode) / args.corner / "results.json"
            try:
                results = json.loads(path.read_text())
            except (OSError, ValueError) as error:
                raise StudyError(f"cannot read {path}: {error}") from None
            print(report(results))
            return 0
        return run(args)
    except (StudyError, kit.KitError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1


def post():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise StudyError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    try:
        output = (folder / "run.log").read_text()
    except OSError as error:
        raise StudyError(f"cannot read {folder / 'run.log'}: {error.strerror}") from None
    group = GROUPS["adders"]
    results = figures(group, output, folder / WAVES)
    lines = printed_figures(results)
    lines += [f"{name} = {results['ratios'][name]:.4f}" for name, _, _ in group.delays]
    print("\n".join(lines))
    return 0


def run(args):
    from sprat.build import CELLS
    groups = [GROUPS[name] for name in args.group or GROUPS]
    wanted = {cell for group in groups for cell in cells_needed(group)}
    extract(sorted(cell for cell in wanted if cell.startswith("sg13g2_") or cell in CELLS))

    build = build_folder(args.mode)

    def attempt(group):
        try:
            return group, run_group(group, args.corner, args.mode, build=build, built=CELLS,
                                    ngspice=args.ngspice), None
        except (StudyError, kit.KitError, OSError) as error:
            return group, None, str(error)

    with ThreadPoolExecutor(max_workers=max(1, min(len(groups), spice.workers()))) as pool:
        outcomes = list(pool.map(attempt, groups))

    collected = {}
    for group, results, error in outcomes:
        if error:
            print(f"study: {error}", file=sys.stderr)
            continue
        collected[group.name] = results
        print(f"== {group.name} ({args.corner}, {args.mode}): {group.title}")
        print(text_table(summary_rows(results)))
        for name, value in results["ratios"].items():
            print(f"{name} = {value:.4f}")
        print()
    if any(error for _, _, error in outcomes):
        return 1
    out = build / args.corner / "results.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(collected, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
