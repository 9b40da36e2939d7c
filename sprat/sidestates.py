# ------------------------------------------------------------------------------
# sidestates.py: default Liberty tables against every side state
# ------------------------------------------------------------------------------
import argparse
import csv
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from sprat import characterise, corners, libread, records, spice, verilog

# bound of the specification: within 5 % or 2 ps of ngspice
SHARE = 0.05
FLOOR = 2e-12

EDGE_START = 50e-12
WINDOW_SPAN = 3            # stop time after the ramp, in table delay plus transition
WINDOW_PAD = 200e-12
STEP_MIN = 1e-12
STEP_MAX = 50e-12
TRANSITION_SHARE = 1 / 30
SETTLED = 0.1              # share of VDD from its rail that the output must end within

EDGES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
FIELDS = ("tin", "tout", "tlow", "thigh", "vend")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.I | re.M)


class SideStateError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Arcs of the Liberty
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Thresholds:
    """Liberty thresholds in share of VDD, and the slew derate."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    upper_rise: float
    lower_fall: float
    upper_fall: float
    derate: float

    @classmethod
    def of(cls, library):
        def share(name):
            value = library.number(name)
            if not 0 < value < 100:
                raise SideStateError(f"{library.path}: {name} is {value}, not a share between 0 and 100 %")
            return value / 100

        derate = library.number("slew_derate_from_library")
        if not 0 < derate <= 1:
            raise SideStateError(f"{library.path}: slew_derate_from_library is {derate}")
        found = cls(share("input_threshold_pct_rise"), share("input_threshold_pct_fall"),
                    share("output_threshold_pct_rise"), share("output_threshold_pct_fall"),
                    share("slew_lower_threshold_pct_rise"), share("slew_upper_threshold_pct_rise"),
                    share("slew_lower_threshold_pct_fall"), share("slew_upper_threshold_pct_fall"), derate)
        if found.lower_rise >= found.upper_rise or found.lower_fall >= found.upper_fall:
            raise SideStateError(f"{library.path}: a lower slew threshold is not below its upper one")
        return found

    def ramp(self, transition, rise):
        """Full 0 to 100 % time of a straight input ramp with this table transition."""
        lower, upper = (self.lower_rise, self.upper_rise) if rise else (self.lower_fall, self.upper_fall)
        return transition / self.derate / (upper - lower)


@dataclass(frozen=True)
class Arc:
    """One timing group, with the side states that sensitise it and that its `when` allows."""
    cell: str
    pin: str
    output: str
    states: tuple
    timing: object
    when: str = ""


def timing_groups(cell):
    """Every combinational timing group of a cell, conditional ones included."""
    inputs = [name for name, pin in cell.pins.items() if pin.direction == "input"]
    found = []
    for output, pin in cell.pins.items():
        if pin.direction != "output":
            continue
        for timing in pin.timings:
            if timing.kind != "combinational":
                continue
            if not pin.function:
                raise SideStateError(f"{cell.where}: pin {output} has timing but no function")
            if timing.related_pin not in inputs:
                raise SideStateError(f"{timing.where}: related pin {timing.related_pin} is no input")
            for table in (name for pair in EDGES.values() for name in pair):
                timing.table(table).slew_by_load()
            tree = verilog.parse(pin.function, f"{cell.where}: pin {output}")
            states = characterise.sensitising_states(tree, inputs, timing.related_pin)
            if not states:
                raise SideStateError(f"{timing.where}: {output} does not depend on {timing.related_pin}")
            if timing.when is not None:
                states = allowed(timing, states, inputs)
            found.append(Arc(cell.name, timing.related_pin, output, states, timing, timing.when or ""))
    return found


def allowed(timing, states, inputs):
    """Side states under which a group's `when` holds."""
    condition = verilog.parse(timing.when, f"{timing.where}: when")
    strange = verilog.names_in(condition) - (set(inputs) - {timing.related_pin})
    if strange:
        raise SideStateError(f"{timing.where}: when \"{timing.when}\" names {', '.join(sorted(strange))}, "
                             f"which is no side input of {timing.related_pin}")
    kept = tuple(state for state in states if verilog.evaluate(condition, dict(state.side)))
    if not kept:
        raise SideStateError(f"{timing.where}: when \"{timing.when}\" allows no state in which the output "
                             f"follows {timing.related_pin}")
    return kept


def default_arcs(cell):
    """Every combinational timing group of a cell that has no `when`."""
    found = [arc for arc in timing_groups(cell) if not arc.when]
    if not found:
        raise SideStateError(f"{cell.where}: no timing group without a condition")
    return found


def checked_points(table):
    """Rows and columns of the first, middle and last index of a table."""
    return characterise.Grid(table.index_1, table.index_2).corners_and_middle


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def subckt_ports(netlist, cell):
    for name, ports in SUBCKT.findall(netlist):
        if name == cell:
            return ports.split()
    raise SideStateError(f"the netlist has no subcircuit {cell}")


def deck(arc, state, rise, points, ports, vdd, thresholds, header, netlist):
    """One ngspice run over points [(i, j, slew s, load F, stop s, step s)] of an arc and state."""
    input_rise = rise == state.positive
    low, high = (0.0, vdd) if input_rise else (vdd, 0.0)
    into, out = ("rise" if input_rise else "fall"), ("rise" if rise else "fall")
    level_in = thresholds.input_rise if input_rise else thresholds.input_fall
    level_out = thresholds.output_rise if rise else thresholds.output_fall
    lower, upper = (thresholds.lower_rise, thresholds.upper_rise) if rise else \
        (thresholds.lower_fall, thresholds.upper_fall)
    nodes = " ".join("0" if port == "VSS" else port for port in ports)

    lines = [f"sprat side states: {arc.cell} {arc.pin} to {arc.output} {out}, {state.label()}",
             f".include {header}", f".include {netlist}",
             f"Vdd VDD 0 {vdd:.6g}",
             *(f"V{pin} {pin} 0 {vdd * level:.6g}" for pin, level in state.side),
             f"V{arc.pin} {arc.pin} 0 pulse({low:.6g} {high:.6g} {EDGE_START:.6g} 1e-10 1e-10 1 2)",
             f"C{arc.output} {arc.output} 0 1e-15",
             f"Xdut {nodes} {arc.cell}", ".control"]
    for i, j, slew, load, stop, step in points:
        ramp = thresholds.ramp(slew, input_rise)
        lines += [f"alter @V{arc.pin}[pulse] = [ {low:.6g} {high:.6g} {EDGE_START:.6g} {ramp:.6g} {ramp:.6g} 1 2 ]",
                  f"alter C{arc.output} = {load:.6g}",
                  f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                  f"meas tran tin when v({arc.pin})={vdd * level_in:.6g} {into}=1",
                  f"meas tran tout when v({arc.output})={vdd * level_out:.6g} {out}=last",
                  f"meas tran tlow when v({arc.output})={vdd * (lower if rise else upper):.6g} {out}=last",
                  f"meas tran thigh when v({arc.output})={vdd * (upper if rise else lower):.6g} {out}=last",
                  f"let vend = v({arc.output})[length(time) - 1]",
                  f'echo "point {i},{j} ' + " ".join(f"$&{field}" for field in FIELDS) + '"',
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def window(slew, delay, transition, thresholds):
    """Stop time and largest step of a point, from the table's own figures."""
    ramp = max(thresholds.ramp(slew, True), thresholds.ramp(slew, False))
    stop = EDGE_START + ramp + WINDOW_SPAN * (delay + transition) + WINDOW_PAD
    step = min(STEP_MAX, max(STEP_MIN, transition * TRANSITION_SHARE))
    return stop, step


def table_entries(arc, rise, wanted):
    """(i, j, slew ns, load pF, delay ns, transition ns) of the wanted points of an arc's output edge."""
    delay_table, transition_table = (arc.timing.table(name) for name in EDGES["rise" if rise else "fall"])
    entries = []
    for i, j in wanted:
        slew, load = delay_table.index_1[i], delay_table.index_2[j]
        entries.append((i, j, slew, load, delay_table.values[i][j], transition_table.lookup(slew, load)))
    return tuple(entries)


def run_points(entries, thresholds):
    """(i, j, slew s, load F, stop s, step s) of table entries, windows sized from the table."""
    points = []
    for i, j, slew, load, delay, transition in entries:
        stop, step = window(slew * 1e-9, delay * 1e-9, transition * 1e-9, thresholds)
        points.append((i, j, slew * 1e-9, load * 1e-12, stop, step))
    return tuple(points)


def parse_points(output, tags, label):
    """{tag: {field: value}} of the tagged point lines, each tag exactly once and complete."""
    try:
        found = characterise.parse_points(output, tags, len(FIELDS), label)
    except characterise.CharacteriseError as error:
        raise SideStateError(str(error)) from None
    return {tag: dict(zip(FIELDS, values)) for tag, values in found.items()}


def edge(values, vdd, rise, thresholds, label):
    """Delay and transition of one point; the output must end at its rail."""
    rail = vdd if rise else 0.0
    if abs(values["vend"] - rail) > SETTLED * vdd:
        raise SideStateError(f"{label}: the output ends at {values['vend']:.4g} V, not within "
                             f"{SETTLED:.0%} of VDD of {rail:.4g} V")
    return {"delay": values["tout"] - values["tin"],
            "transition": abs(values["thigh"] - values["tlow"]) * thresholds.derate}


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

def miss(table, simulated):
    """Error of a table value over the bound, 1 at the bound itself."""
    return abs(table - simulated) / max(SHARE * abs(simulated), FLOOR)


def judge(table_delay, table_transition, states):
    """Misses of one point's delay and transition against its side states.

    states maps a label to its simulated {"delay", "transition"}. As the
    characteriser writes the tables, the delay is judged against the slowest
    state and the transition against the largest transition of any state.
    """
    if not states:
        raise SideStateError("no side state to judge against")
    slowest = max(sorted(states), key=lambda label: states[label]["delay"])
    worst = states[slowest]["delay"]
    transition_state = max(sorted(states), key=lambda label: states[label]["transition"])
    return {"slowest": slowest, "delay": worst, "delay_miss": miss(table_delay, worst),
            "transition_state": transition_state,
            "transition": states[transition_state]["transition"],
            "transition_miss": miss(table_transition, states[transition_state]["transition"])}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run_arc(job):
    arc, state, rise, points, ports, setup = job
    edge_name = "rise" if rise else "fall"
    name = f"{arc.cell}/{arc.pin}_{arc.output}_{edge_name}_{state.label()}"
    return simulate(name, f"side states {name}", arc, state, rise, points, ports, setup)


def simulate(name, label, arc, state, rise, points, ports, setup):
    """{(i, j): delay and transition} of one run in its own folder under the bench's."""
    vdd, thresholds, header, netlist, folder = setup
    text = deck(arc, state, rise, points, ports, vdd, thresholds, header, netlist)
    try:
        run_folder = spice.prepare(Path(folder) / name)
        (run_folder / "run.sp").write_text(text)
        output = spice.run("run.sp", run_folder, label)
    except spice.SpiceError as error:
        raise SideStateError(str(error)) from None
    tags = [f"{i},{j}" for i, j, *_ in points]
    found = parse_points(output, tags, label)
    return {(i, j): edge(found[f"{i},{j}"], vdd, rise, thresholds, f"{label} point {i},{j}")
            for i, j, *_ in points}


def bench(library, netlist_path, header_path, vdd, folder, workers=1):
    """Rows of every default table at its checked points, each judged against all side states."""
    thresholds = Thresholds.of(library)
    netlist = Path(netlist_path).read_text()
    setup = (vdd, thresholds, str(Path(header_path).resolve()), str(Path(netlist_path).resolve()), folder)

    jobs, entries = [], {}
    for cell in library.cells.values():
        ports = subckt_ports(netlist, cell.name)
        for arc in default_arcs(cell):
            for rise in (True, False):
                delay_table = arc.timing.table(EDGES["rise" if rise else "fall"][0])
                found = table_entries(arc, rise, checked_points(delay_table))
                entries[(arc.cell, arc.pin, arc.output, rise)] = (arc, rise, found)
                points = run_points(found, thresholds)
                for state in arc.states:
                    jobs.append((arc, state, rise, points, ports, setup))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(run_arc, jobs))

    simulated = {}
    for (arc, state, rise, *_), result in zip(jobs, results):
        simulated.setdefault((arc.cell, arc.pin, arc.output, rise), {})[state.label()] = result

    rows = []
    for key, (arc, rise, found) in entries.items():
        states = simulated[key]
        for entry in found:
            i, j = entry[:2]
            rows.append(dict(judged_row(arc, rise, entry, states),
                             states=" ".join(f"{label}:{result[(i, j)]['delay'] * 1e12:.1f}"
                                             for label, result in sorted(states.items()))))
    return rows


def judged_row(arc, rise, entry, states):
    """Report row of one table entry (i, j, slew ns, load pF, delay ns, transition ns), judged
    against the simulated states {label: {(i, j): figures}}."""
    i, j, slew, load, delay, transition = entry
    figures = judge(delay * 1e-9, transition * 1e-9, {label: result[(i, j)] for label, result in states.items()})
    return {"cell": arc.cell, "pin": arc.pin, "output": arc.output, "when": arc.when,
            "edge": "rise" if rise else "fall", "slew_ps": slew * 1e3, "load_ff": load * 1e3,
            "table_delay_ps": delay * 1e3, "delay_ps": figures["delay"] * 1e12, "slowest": figures["slowest"],
            "delay_miss": figures["delay_miss"], "table_transition_ps": transition * 1e3,
            "transition_ps": figures["transition"] * 1e12, "transition_state": figures["transition_state"],
            "transition_miss": figures["transition_miss"]}


def figures(rows, cells):
    """Worst miss of each cell, of the library and of each kind of table, and the count of values past the bound."""
    if not rows:
        raise SideStateError("no table entry was judged")
    found = {}
    for cell in cells:
        own = [max(row["delay_miss"], row["transition_miss"]) for row in rows if row["cell"] == cell]
        if not own:
            raise SideStateError(f"no table entry of {cell} was judged")
        found[f"{cell}_worst_miss"] = max(own)
    found["worst_miss"] = max(found.values())
    found["delay_worst_miss"] = max(row["delay_miss"] for row in rows)
    found["transition_worst_miss"] = max(row["transition_miss"] for row in rows)
    found["misses"] = sum((row["delay_miss"] > 1) + (row["transition_miss"] > 1) for row in rows)
    return found


def write_rows(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.4g}" if isinstance(value, float) else value
                             for key, value in row.items()})


def arguments(prog, description):
    """Options of a bench that signoff runs, each defaulting to its SIGNOFF_* variable."""
    parser = argparse.ArgumentParser(prog=prog, description=f"{description} (a signoff command bench; "
                                                            f"reads SIGNOFF_* by default)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--lib", help="Liberty file (default: the corner's, from the limits file)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    return parser


def command(args, run, report, tool):
    """Runs run(library, netlist, header, vdd, folder, workers) and prints its figures; the exit code."""
    try:
        for name, value in (("corner", args.corner), ("netlist", args.netlist),
                            ("header", args.header), ("out", args.out)):
            if not value:
                raise SideStateError(f"no {name}: give --{name} or run under signoff")
        corner = corners.get(args.corner)
        vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", corner.vdd))
        if abs(vdd - corner.vdd) > 1e-9:
            raise SideStateError(f"VDD {vdd} differs from corner {corner.name}'s {corner.vdd}")
        library = libread.read(args.lib or corner.lib)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        spice.find_ngspice()
        rows = run(library, args.netlist, args.header, vdd, out / "runs", spice.workers())
        write_rows(rows, out / report)
        found = figures(rows, list(library.cells))
    except (SideStateError, libread.LibertyError, corners.CornerError, records.RecordError,
            spice.SpiceError, OSError) as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1

    worst = max(rows, key=lambda row: max(row["delay_miss"], row["transition_miss"]))
    condition = f" when {worst['when']}" if worst.get("when") else ""
    print(f"worst entry: {worst['cell']} {worst['pin']} to {worst['output']}{condition} {worst['edge']} at "
          f"{worst['slew_ps']:.1f} ps and {worst['load_ff']:.2f} fF: delay {worst['table_delay_ps']:.1f} ps "
          f"against {worst['delay_ps']:.1f} ps ({worst['slowest']}), transition "
          f"{worst['table_transition_ps']:.1f} ps against {worst['transition_ps']:.1f} ps "
          f"({worst['transition_state']})")
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


def main(argv=None):
    args = arguments("python -m sprat.sidestates", "Default Liberty tables against every side state").parse_args(argv)
    return command(args, bench, "side_states.csv", "sidestates")


if __name__ == "__main__":
    sys.exit(main())
