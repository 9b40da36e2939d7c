# ------------------------------------------------------------------------------
# make_fixtures.py: synthetic sprat Liberty files for the tests
# ------------------------------------------------------------------------------
import itertools
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from sprat import records, verilog  # noqa: E402

GENERATOR = "python tests/cases/liberty/make_fixtures.py"

# name, voltage, temperature, scale of delays, scale of leakage
CORNERS = [
    ("sprat_tt_fixture", 1.20, 25, 1.0, 1.0),
    ("sprat_ss_fixture", 1.08, 125, 1.6, 25.0),
]

SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
SLEWS_3 = (0.0186, 0.3294, 2.5074)
LOADS_3 = (0.001, 0.0648, 0.3)

# Each table holds base + slope * slew + gain * load + cross * slew * load, which
# bilinear lookup reproduces exactly, so a test can compute any entry by hand.
SLOPE, GAIN, CROSS = 0.2, 4.0, 0.5
TRANSITION = (0.03, 0.1, 5.0, 0.0)


def delay_base(number, edge):
    """Base delay (ns) of arc number of a cell; fall is 10 ps slower than rise."""
    return 0.02 * (number + 1) + (0.01 if edge == "fall" else 0.0)


def value(coefficients, slew, load):
    base, slope, gain, cross = coefficients
    return base + slope * slew + gain * load + cross * slew * load


def capacitance(index):
    return 0.0015 + 0.0005 * index


def leakage(cell_number, state):
    return 100.0 + 10.0 * state + cell_number


def table(name, template, slews, loads, coefficients, scale):
    lines = [f"        {name} ({template}) {{",
             f'          index_1 ("{", ".join(f"{slew:g}" for slew in slews)}");',
             f'          index_2 ("{", ".join(f"{load:g}" for load in loads)}");',
             "          values ( \\"]
    rows = [", ".join(f"{scale * value(coefficients, slew, load):.9g}" for load in loads) for slew in slews]
    lines += [f'            "{row}"' + (", \\" if number < len(rows) - 1 else " \\")
              for number, row in enumerate(rows)]
    lines += ["          );", "        }"]
    return lines


def sense(record, pin, output):
    tree = verilog.parse(record.function[output])
    others = [other for other in record.inputs if other != pin]
    rises, falls = False, False
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        low = verilog.evaluate(tree, {**side, pin: 0})
        high = verilog.evaluate(tree, {**side, pin: 1})
        rises |= high > low
        falls |= high < low
    return "non_unate" if rises and falls else "negative_unate" if falls else "positive_unate"


def timing_group(record, pin, output, number, scale, when):
    others = [other for other in record.inputs if other != pin]
    lines = ["      timing () {", f'        related_pin : "{pin}";']
    if when:
        condition = "&".join(f"!{other}" for other in others)
        lines += [f'        sdf_cond : "{" && ".join(f"{other} == 1{chr(39)}b0" for other in others)}";']
    lines += [f"        timing_sense : {sense(record, pin, output)};", "        timing_type : combinational;"]
    if when:
        lines += [f'        when : "{condition}";']
    template, slews, loads = ("TIMING_DELAY_3x3", SLEWS_3, LOADS_3) if when else ("TIMING_DELAY_7x7ds1", SLEWS, LOADS)
    # the fastest side state gets half the delay
    factor = scale * (0.5 if when else 1.0)
    for edge in ("rise", "fall"):
        lines += table(f"cell_{edge}", template, slews, loads, (delay_base(number, edge), SLOPE, GAIN, CROSS), factor)
        lines += table(f"{edge}_transition", template, slews, loads, TRANSITION, factor)
    lines += ["      }"]
    return lines


def cell_group(record, cell_number, scale, leak_scale):
    states = list(itertools.product((0, 1), repeat=len(record.inputs)))
    leaks = [leak_scale * leakage(cell_number, state) for state in range(len(states))]
    lines = [f"  cell ({record.name}) {{", f"    area : {record.sites * 0.48 * 7.56:.4f};"]
    if not record.restoring:
        lines += ["    dont_use : true;"]
    lines += [f"    cell_leakage_power : {sum(leaks) / len(leaks):.6g};"]
    for levels, leak in zip(states, leaks):
        when = "&".join(pin if level else f"!{pin}" for pin, level in zip(record.inputs, levels))
        lines += ["    leakage_power () {", f"      value : {leak:.6g};", f'      when : "{when}";', "    }"]
    for index, pin in enumerate(record.inputs):
        cap = capacitance(index)
        lines += [f"    pin ({pin}) {{", "      direction : input;", f"      capacitance : {cap:g};",
                  f"      rise_capacitance : {cap + 0.0001:g};", f"      fall_capacitance : {cap - 0.0001:g};",
                  "    }"]
    number = 0
    for output in record.outputs:
        lines += [f"    pin ({output}) {{", "      direction : output;",
                  f'      function : "{record.function[output]}";']
        for pin, arc_output in verilog.arcs(record):
            if arc_output != output:
                continue
            # the conditional group comes first on even arcs, last on odd ones
            groups = [timing_group(record, pin, output, number, scale, when) for when in (True, False)]
            for group in groups if number % 2 == 0 else reversed(groups):
                lines += group
            lines += ["      internal_power () {", f'        related_pin : "{pin}";']
            lines += table("rise_power", "POWER_7x7ds1", SLEWS, LOADS, (0.002, 0.001, 0.0, 0.0), scale)
            lines += table("fall_power", "POWER_7x7ds1", SLEWS, LOADS, (0.003, 0.001, 0.0, 0.0), scale)
            lines += ["      }"]
            number += 1
        lines += ["    }"]
    lines += ["  }"]
    return lines


def render(corner, cells):
    name, voltage, temperature, scale, leak_scale = corner
    axis = ", ".join(f"{slew:g}" for slew in SLEWS)
    loads = ", ".join(f"{load:g}" for load in LOADS)
    lines = [f"/* generated by {GENERATOR}; test fixture, not characterised */",
             f"library ({name}) {{",
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);",
             '  leakage_power_unit : "1pW";',
             '  time_unit : "1ns";',
             f"  nom_temperature : {temperature};",
             f"  nom_voltage : {voltage:.2f};"]
    for kind, template in (("power_lut_template", "POWER_7x7ds1"), ("lu_table_template", "TIMING_DELAY_7x7ds1")):
        lines += [f"  {kind} ({template}) {{", "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;",
                  f'    index_1 ("{axis}");', f'    index_2 ("{loads}");', "  }"]
    lines += ["  lu_table_template (TIMING_DELAY_3x3) {", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{", ".join(f"{slew:g}" for slew in SLEWS_3)}");',
              f'    index_2 ("{", ".join(f"{load:g}" for load in LOADS_3)}");', "  }"]
    for number, record in enumerate(cells):
        lines += cell_group(record, number, scale, leak_scale)
    lines += ["}", ""]
    return "\n".join(lines)


def main():
    cells = records.load_all(ROOT / "cells")
    for corner in CORNERS:
        (HERE / f"{corner[0]}.lib").write_text(render(corner, cells))


if __name__ == "__main__":
    main()
