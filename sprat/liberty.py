# ------------------------------------------------------------------------------
# liberty.py: Liberty files from the characterisation results
# ------------------------------------------------------------------------------
import argparse
import re
import statistics
import sys
from pathlib import Path

from sprat import characterise, corners, records, verilog
from sprat.layout import CellLayout

GENERATOR = "python -m sprat.liberty"
DELAY_TEMPLATE = "sprat_delay_{rows}x{columns}"
POWER_TEMPLATE = "sprat_power_{rows}x{columns}"

# kit header attributes that name the kit's own library and release
KIT_ONLY = ("comment", "date", "revision")


class LibertyError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

def kit_header(corner):
    """The kit's library header at the corner, with our library and condition names."""
    path = characteristic(characterise.kit_liberty, corner)
    text = characteristic(characterise.liberty_header, path)
    opening = re.search(r"^library\s*\(\s*(\w+)\s*\)\s*\{\s*$", text, re.M)
    if not opening:
        raise LibertyError(f"{path.name}: no library group")
    kit_name = opening.group(1)
    body = text[opening.end():]

    lines = []
    for line in body.strip("\n").splitlines():
        if re.match(rf"^\s*({'|'.join(KIT_ONLY)})\s*:", line):
            continue
        lines.append(line.replace(kit_name, corner.library))
    header = "\n".join(lines)

    conditions = re.search(r"operating_conditions\s*\(\s*\w+\s*\)\s*\{(.*?)\}", header, re.S)
    if not conditions:
        raise LibertyError(f"{path.name}: no operating_conditions")
    voltage = re.search(r"voltage\s*:\s*([\d.]+)", conditions.group(1))
    temperature = re.search(r"temperature\s*:\s*(-?[\d.]+)", conditions.group(1))
    if not voltage or not temperature:
        raise LibertyError(f"{path.name}: operating_conditions without voltage or temperature")
    if abs(float(voltage.group(1)) - corner.vdd) > 1e-6 or abs(float(temperature.group(1)) - corner.temp) > 1e-6:
        raise LibertyError(f"{path.name}: operating conditions {voltage.group(1)} V {temperature.group(1)} C "
                           f"are not those of corner {corner.name} ({corner.vdd} V {corner.temp:g} C)")
    return header, path.name


def characteristic(function, *arguments):
    try:
        return function(*arguments)
    except characterise.CharacteriseError as error:
        raise LibertyError(str(error)) from None


def template_name(pattern, slews, loads):
    return pattern.format(rows=len(slews), columns=len(loads))


def templates(header, grids):
    """Delay and power templates of each size among the grids [(slews, loads)], the index of the first of a size.

    A table whose grid differs from its template's in values carries its own index.
    """
    lines, named = [], set()
    for slews, loads in grids:
        first = ", ".join(number(value * 1e9) for value in slews)
        second = ", ".join(number(value * 1e12) for value in loads)
        for kind, pattern, variable in (("lu_table_template", DELAY_TEMPLATE, "input_net_transition"),
                                        ("power_lut_template", POWER_TEMPLATE, "input_transition_time")):
            name = template_name(pattern, slews, loads)
            if name in named:
                continue
            if re.search(rf"\(\s*{name}\s*\)", header):
                raise LibertyError(f"the kit's header already has a template {name}")
            named.add(name)
            lines += [f"  {kind} ({name}) {{", f"    variable_1 : {variable};",
                      "    variable_2 : total_output_net_capacitance;",
                      f'    index_1 ("{first}");', f'    index_2 ("{second}");', "  }"]
    return lines


def arc_grid(record, arc, slews, loads):
    """Index of an arc's tables; it must end at the library grid's last slew and load."""
    try:
        own = (tuple(arc["slews"]), tuple(arc["loads"]))
    except KeyError:
        raise LibertyError(f"{record.name}: the results of {arc['pin']} to {arc['output']} have no index; "
                           f"characterise again") from None
    for name, values, library in (("slew", own[0], slews), ("load", own[1], loads)):
        if (values[0], values[-1]) != (library[0], library[-1]):
            raise LibertyError(f"{record.name}: the {name} index of {arc['pin']} to {arc['output']} runs from "
                               f"{values[0]:g} to {values[-1]:g}, the library's from {library[0]:g} to {library[-1]:g}")
    return own


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def number(value):
    return f"{value:.6g}"


def table(kind, template, slews, loads, points, value, indent="        "):
    """A table over the points {(i, j): figures}, in ns, pF and the unit that value gives."""
    rows = sorted({i for i, _ in points})
    columns = sorted({j for _, j in points})
    lines = [f"{indent}{kind} ({template}) {{",
             f'{indent}  index_1 ("{", ".join(number(slews[i] * 1e9) for i in rows)}");',
             f'{indent}  index_2 ("{", ".join(number(loads[j] * 1e12) for j in columns)}");',
             f"{indent}  values ( \\"]
    for position, i in enumerate(rows):
        end = ", \\" if position < len(rows) - 1 else " \\"
        lines.append(f'{indent}    "{", ".join(number(value(points[(i, j)], j)) for j in columns)}"{end}')
    lines += [f"{indent}  );", f"{indent}}}"]
    return lines


def timing_tables(template, slews, loads, rise, fall):
    nanoseconds = 1e9
    return (table("cell_rise", template, slews, loads, rise, lambda point, j: point["delay"] * nanoseconds)
            + table("rise_transition", template, slews, loads, rise, lambda point, j: point["slew"] * nanoseconds)
            + table("cell_fall", template, slews, loads, fall, lambda point, j: point["delay"] * nanoseconds)
            + table("fall_transition", template, slews, loads, fall, lambda point, j: point["slew"] * nanoseconds))


def power_tables(slews, loads, vdd, rise, fall):
    """Internal energy in pJ of each output edge."""
    charged = characterise.supply_charges_load(rise, characterise.Grid(tuple(slews), tuple(loads)), vdd)

    def energy(charges):
        return lambda point, j: characterise.internal_energy(point, loads[j], vdd, charges, point["window"]) * 1e12

    template = template_name(POWER_TEMPLATE, slews, loads)
    return (table("rise_power", template, slews, loads, rise, energy(charged))
            + table("fall_power", template, slews, loads, fall, energy(False)))


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def when_text(vector, inputs):
    return "&".join(pin if vector[pin] else f"!{pin}" for pin in inputs)


def pin_lines(record, results, port):
    lines = [f"    pin ({port}) {{"]
    if port in record.outputs:
        function = record.function[port]
        verilog.parse(function, f"cells/{record.name}/cell.toml: function of {port}")
        lines += ["      direction : output;", f'      function : "{function}";',
                  f"      max_capacitance : {number(results['loads'][-1] * 1e12)};"]
        lines += output_timing(record, results, port)
    else:
        states = results["pins"].get(port)
        if not states:
            raise LibertyError(f"{record.name}: no pin capacitance of {port} in the results")
        rise = [state["rise"] * 1e12 for state in states]
        fall = [state["fall"] * 1e12 for state in states]
        lines += ["      direction : input;",
                  f"      capacitance : {number(statistics.fmean(rise + fall))};",
                  f"      rise_capacitance : {number(statistics.fmean(rise))};",
                  f"      rise_capacitance_range ({number(min(rise))}, {number(max(rise))});",
                  f"      fall_capacitance : {number(statistics.fmean(fall))};",
                  f"      fall_capacitance_range ({number(min(fall))}, {number(max(fall))});"]
    lines += ['      related_power_pin : "VDD";', '      related_ground_pin : "VSS";', "    }"]
    return lines


def output_timing(record, results, output):
    vdd = results["vdd"]
    found = [arc for arc in results["arcs"] if arc["output"] == output]
    expected = [arc.pin for arc in characterise.arcs(record) if arc.output == output]
    if sorted(arc["pin"] for arc in found) != sorted(expected):
        raise LibertyError(f"{record.name}: the results hold arcs from {', '.join(arc['pin'] for arc in found)} "
                           f"to {output}, the function has {', '.join(expected)}")

    ordered = sorted(found, key=lambda arc: expected.index(arc["pin"]))
    indices = [arc_grid(record, arc, results["slews"], results["loads"]) for arc in ordered]
    lines = []
    for arc, (slews, loads) in zip(ordered, indices):
        template = template_name(DELAY_TEMPLATE, slews, loads)
        rise, fall = arc["default"]["rise"], arc["default"]["fall"]
        lines += ["      timing () {", f'        related_pin : "{arc["pin"]}";',
                  f"        timing_sense : {arc['sense']};", "        timing_type : combinational;"]
        lines += timing_tables(template, slews, loads, rise, fall)
        lines += ["      }"]
        for conditional in arc["when"]:
            lines += ["      timing () {", f'        related_pin : "{arc["pin"]}";',
                      f'        sdf_cond : "{conditional["sdf_cond"]}";',
                      f"        timing_sense : {conditional['sense']};", "        timing_type : combinational;",
                      f'        when : "{conditional["when"]}";']
            lines += timing_tables(template, slews, loads, conditional["rise"], conditional["fall"])
            lines += ["      }"]
    for arc, (slews, loads) in zip(ordered, indices):
        lines += ["      internal_power () {", f'        related_pin : "{arc["pin"]}";']
        lines += power_tables(slews, loads, vdd, arc["default"]["rise"], arc["default"]["fall"])
        lines += ["      }"]
    return lines


def cell_group(record, results):
    width, height = CellLayout.size(record.sites)
    lines = [f"  cell ({record.name}) {{", f"    area : {width * height:.4f};"]

    # kept from synthesis: a pass-through output does not restore the level
    if not record.restoring:
        lines += ["    dont_use : true;"]

    leakage = results["leakage"]
    if len(leakage) != 2 ** len(record.inputs):
        raise LibertyError(f"{record.name}: leakage of {len(leakage)} input states, "
                           f"the cell has {2 ** len(record.inputs)}")
    powers = [entry["power"] * 1e12 for entry in leakage]
    lines += [f"    cell_leakage_power : {number(statistics.fmean(powers))};"]
    for entry, power in zip(leakage, powers):
        lines += ["    leakage_power () {", f"      value : {number(power)};",
                  f'      when : "{when_text(entry["vector"], record.inputs)}";', "    }"]

    for port in records.SUPPLIES:
        kind = "primary_power" if port == "VDD" else "primary_ground"
        lines += [f"    pg_pin ({port}) {{", f"      pg_type : {kind};",
                  f"      voltage_name : {port};", "    }"]
    for port in record.ports:
        if port not in records.SUPPLIES:
            lines += pin_lines(record, results, port)
    lines += ["  }"]
    return lines


def render(corner, cells, results):
    header, source = kit_header(corner)
    for record in cells:
        found = results.get(record.name)
        if found is None:
            raise LibertyError(f"no characterisation of {record.name} at {corner.name}")
        if found["corner"] != corner.name or abs(found["vdd"] - corner.vdd) > 1e-9:
            raise LibertyError(f"the results of {record.name} are for {found['corner']} "
                               f"at {found['vdd']} V, not {corner.name}")
    grids = {(tuple(results[record.name]["slews"]), tuple(results[record.name]["loads"])) for record in cells}
    if len(grids) != 1:
        raise LibertyError(f"the results of the cells at {corner.name} have {len(grids)} different index grids")
    (grid,) = grids
    own = [arc_grid(record, arc, *grid) for record in cells for arc in results[record.name]["arcs"]]
    lines = [f"/* generated by {GENERATOR} from ngspice runs of python -m sprat.characterise on the",
             f"   netlists of signoff extract; header from the kit's {source} */",
             f"library ({corner.library}) {{"]
    lines += [line for line in header.splitlines()]
    lines += [f"  voltage_map (VDD, {corner.vdd:.2f});", "  voltage_map (VSS, 0);"]
    lines += templates(header, [grid] + own)
    for record in cells:
        lines += cell_group(record, results[record.name])
    lines += ["}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--cells", type=Path, default=records.CELLS_DIR)
    parser.add_argument("--results", type=Path, default=characterise.BUILD)
    parser.add_argument("--out", type=Path, default=Path("lib"))
    args = parser.parse_args(argv)
    try:
        cells = records.load_all(args.cells)
        if not cells:
            raise records.RecordError(f"no cell records under {args.cells}")
        texts = {}
        for corner in corners.load().values():
            results = {record.name: characterise.load_results(corner.name, record.name, args.results)
                       for record in cells}
            texts[Path(corner.lib).name] = render(corner, cells, results)
        args.out.mkdir(parents=True, exist_ok=True)
        for name, text in texts.items():
            (args.out / name).write_text(text)
    except (records.RecordError, corners.CornerError, characterise.CharacteriseError,
            LibertyError, OSError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
