# ------------------------------------------------------------------------------
# between.py: Liberty tables against ngspice between index points
# ------------------------------------------------------------------------------
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sprat import sidestates
from sprat.sidestates import EDGES, SideStateError


# ------------------------------------------------------------------------------
# Points between the index values
# ------------------------------------------------------------------------------

def middles(index):
    return [(low + high) / 2 for low, high in zip(index, index[1:])]


def between_points(index_1, index_2, every=False):
    """(i, j) of the grid cells whose centres are checked, cell (i, j) lying above index (i, j).

    Every cell is checked on request. Otherwise the cells of the first row and
    first column are checked, where a delay bends most, and a diagonal from the
    first cell to the last.
    """
    rows, columns = len(index_1) - 1, len(index_2) - 1
    if rows < 1 or columns < 1:
        raise SideStateError(f"a table of {len(index_1)} by {len(index_2)} index values has no point between them")
    if every:
        return [(i, j) for i in range(rows) for j in range(columns)]
    chosen = {(0, j) for j in range(columns)} | {(i, 0) for i in range(rows)}
    steps = max(rows, columns)
    chosen |= {(round(k * (rows - 1) / max(steps - 1, 1)), round(k * (columns - 1) / max(steps - 1, 1)))
               for k in range(steps)}
    return sorted(chosen)


def table_entries(group, rise, cells):
    """(i, j, slew ns, load pF, delay ns, transition ns) at the centres of the given cells."""
    delay_table, transition_table = (group.timing.table(name) for name in EDGES["rise" if rise else "fall"])
    if (transition_table.index_1, transition_table.index_2) != (delay_table.index_1, delay_table.index_2):
        raise SideStateError(f"{group.timing.where}: the delay and transition tables of one edge have "
                             f"different indices")
    slews, loads = middles(delay_table.index_1), middles(delay_table.index_2)
    return tuple((i, j, slews[i], loads[j], delay_table.lookup(slews[i], loads[j]),
                  transition_table.lookup(slews[i], loads[j])) for i, j in cells)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def merge_points(points, added):
    """Adds run points to {(i, j): point}; a point asked for twice takes the longer stop and finer step."""
    for i, j, slew, load, stop, step in added:
        if (i, j) in points:
            stop, step = max(stop, points[(i, j)][4]), min(step, points[(i, j)][5])
        points[(i, j)] = (i, j, slew, load, stop, step)
    return points


def run_group(job):
    group, state, rise, points, ports, setup = job
    edge_name = "rise" if rise else "fall"
    table = group.timing.table(EDGES[edge_name][0])
    grid = f"{len(table.index_1)}x{len(table.index_2)}"
    name = f"{group.cell}/{group.pin}_{group.output}_{edge_name}_{state.label()}_{grid}"
    return sidestates.simulate(name, f"between {name}", group, state, rise, points, ports, setup)


def bench(library, netlist_path, header_path, vdd, folder, workers=1, every=False):
    """Rows of every timing table at its points between index values, judged against its side states.

    A state's run serves every table of its arc and edge on the same grid, so
    a `when` table shares the runs of the table without one.
    """
    thresholds = sidestates.Thresholds.of(library)
    netlist = Path(netlist_path).read_text()
    setup = (vdd, thresholds, str(Path(header_path).resolve()), str(Path(netlist_path).resolve()), folder)

    runs, entries = {}, {}
    for cell in library.cells.values():
        ports = sidestates.subckt_ports(netlist, cell.name)
        for group in sidestates.timing_groups(cell):
            for rise in (True, False):
                delay_table = group.timing.table(EDGES["rise" if rise else "fall"][0])
                found = table_entries(group, rise, between_points(delay_table.index_1, delay_table.index_2, every))
                grid = (delay_table.index_1, delay_table.index_2)
                entries[(group.cell, group.pin, group.output, group.when, rise)] = (group, rise, grid, found)
                for state in group.states:
                    key = (group.cell, group.pin, group.output, state.label(), rise, grid)
                    merge_points(runs.setdefault(key, (group, state, ports, {}))[3],
                                 sidestates.run_points(found, thresholds))

    keys = list(runs)
    jobs = [(runs[key][0], runs[key][1], key[4], tuple(sorted(runs[key][3].values())), runs[key][2], setup)
            for key in keys]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        simulated = dict(zip(keys, pool.map(run_group, jobs)))

    rows = []
    for group, rise, grid, found in entries.values():
        states = {state.label(): simulated[(group.cell, group.pin, group.output, state.label(), rise, grid)]
                  for state in group.states}
        rows += [sidestates.judged_row(group, rise, entry, states) for entry in found]
    return rows


def main(argv=None):
    parser = sidestates.arguments("python -m sprat.between", "Liberty tables against ngspice between their index points")
    parser.add_argument("--every", action="store_true", help="check the centre of every grid cell")
    args = parser.parse_args(argv)
    run = lambda *inputs: bench(*inputs, every=args.every)
    return sidestates.command(args, run, "between.csv", "between")


if __name__ == "__main__":
    sys.exit(main())
