# ------------------------------------------------------------------------------
# records.py: cell records beside the schematics
# ------------------------------------------------------------------------------
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

CELLS_DIR = Path("cells")
SUPPLIES = ("VDD", "VSS")
KEYS = {"description", "ports", "sites", "pass_through", "function", "legal", "index"}
INDEX_KEYS = {"pin", "output", "slews_ps", "loads_ff"}


class RecordError(RuntimeError):
    pass


@dataclass(frozen=True)
class Index:
    """Index points that the tables of one arc add to the library's grid, in s and F."""
    pin: str
    output: str
    slews: tuple
    loads: tuple


@dataclass(frozen=True)
class Record:
    name: str
    description: str
    ports: tuple
    sites: int
    function: dict
    pass_outputs: tuple = ()
    pass_inputs: tuple = ()
    legal: str = ""
    index: tuple = ()    # (Index, ...) points that an arc's tables add to the library grid

    @property
    def inputs(self):
        return tuple(port for port in self.ports if port not in self.function and port not in SUPPLIES)

    @property
    def outputs(self):
        return tuple(port for port in self.ports if port in self.function)

    @property
    def restoring(self):
        return not self.pass_outputs


def load(name, folder=CELLS_DIR):
    path = Path(folder) / name / "cell.toml"
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: {error}") from None

    unknown = sorted(set(data) - KEYS)
    if unknown:
        raise RecordError(f"{path}: unknown key {', '.join(unknown)}")
    for key in ("description", "ports", "sites", "function"):
        if key not in data:
            raise RecordError(f"{path}: no '{key}'")
    ports = tuple(data["ports"])
    function = dict(data["function"])
    through = data.get("pass_through", {})
    record = Record(name, data["description"], ports, data["sites"], function,
                    tuple(through.get("outputs", ())), tuple(through.get("inputs", ())),
                    data.get("legal", ""), index_entries(data.get("index", []), path))

    if not isinstance(record.sites, int) or record.sites < 1:
        raise RecordError(f"{path}: sites must be a whole number of sites, not {record.sites!r}")
    missing = [supply for supply in SUPPLIES if supply not in ports]
    if missing:
        raise RecordError(f"{path}: no {' or '.join(missing)} among the ports")
    if not function:
        raise RecordError(f"{path}: no output in [function]")
    for output, expression in function.items():
        if output not in ports:
            raise RecordError(f"{path}: function of '{output}', which is not a port")
        used = set(re.findall(r"[A-Za-z_]\w*", expression))
        strangers = sorted(used - set(record.inputs))
        if strangers:
            raise RecordError(f"{path}: function of {output} reads {', '.join(strangers)}, which are not inputs")
    for pin in record.pass_outputs:
        if pin not in record.outputs:
            raise RecordError(f"{path}: pass-through output '{pin}' is not an output")
    for pin in record.pass_inputs:
        if pin not in record.inputs:
            raise RecordError(f"{path}: pass-through input '{pin}' is not an input")
    if bool(record.pass_outputs) != bool(record.pass_inputs):
        raise RecordError(f"{path}: pass-through outputs and inputs come together")
    arcs = [(entry.pin, entry.output) for entry in record.index]
    for pin, output in arcs:
        if pin not in record.inputs or output not in record.outputs:
            raise RecordError(f"{path}: index of {pin} to {output}, which is not an input to an output")
    if len(arcs) != len(set(arcs)):
        raise RecordError(f"{path}: an arc has more than one [[index]]")
    return record


def index_entries(entries, path):
    """[[index]] tables of a record: points an arc adds to the library grid."""
    if not isinstance(entries, list):
        raise RecordError(f"{path}: index must be an array of tables ([[index]])")
    found = []
    for position, entry in enumerate(entries, 1):
        where = f"{path}: index {position}"
        if not isinstance(entry, dict):
            raise RecordError(f"{where} is not a table")
        unknown, missing = sorted(set(entry) - INDEX_KEYS), sorted(INDEX_KEYS - set(entry))
        if unknown:
            raise RecordError(f"{where}: unknown key {', '.join(unknown)}")
        if missing:
            raise RecordError(f"{where}: no {', '.join(missing)}")
        values = {}
        for key, unit in (("slews_ps", 1e-12), ("loads_ff", 1e-15)):
            numbers = entry[key]
            if (not isinstance(numbers, list) or not numbers
                    or not all(isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0
                               for value in numbers)):
                raise RecordError(f"{where}: {key} must be a list of positive numbers")
            if list(numbers) != sorted(set(numbers)):
                raise RecordError(f"{where}: {key} does not rise")
            values[key] = tuple(value * unit for value in numbers)
        found.append(Index(str(entry["pin"]), str(entry["output"]), values["slews_ps"], values["loads_ff"]))
    return tuple(found)


def names(folder=CELLS_DIR):
    """Every cell with a record, in name order."""
    return sorted(path.parent.name for path in Path(folder).glob("*/cell.toml"))


def load_all(folder=CELLS_DIR):
    return [load(name, folder) for name in names(folder)]
