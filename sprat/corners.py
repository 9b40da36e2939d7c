# ------------------------------------------------------------------------------
# corners.py: process corners from the locked limits file
# ------------------------------------------------------------------------------
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "sprat.limits.toml"
PROCESSES = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
KEYS = ("name", "process", "vdd", "temp", "lib")


class CornerError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    lib: str

    @property
    def library(self):
        """Liberty library name, the stem of the corner's Liberty file."""
        return Path(self.lib).stem

    @property
    def models(self):
        return PROCESSES[self.process]

    def header(self):
        """Model section, temperature and supply of a deck at this corner."""
        return "\n".join([f".lib cornerMOSlv.lib {self.models}",
                          f".temp {self.temp:g}",
                          f".param vdd={self.vdd:.2f}", ""])


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def parse_corner(entry, position, path):
    if not isinstance(entry, dict):
        raise CornerError(f"{path}: corner {position} is not a table")
    missing = [key for key in KEYS if key not in entry]
    if missing:
        raise CornerError(f"{path}: corner {position} has no {', '.join(missing)}")

    name = entry["name"]
    if not isinstance(name, str) or not re.fullmatch(r"[a-z0-9_]+", name):
        raise CornerError(f"{path}: corner {position}: name {name!r} is not lower-case letters, digits and _")
    where = f"{path}: corner {name}"
    if not isinstance(entry["process"], str) or entry["process"] not in PROCESSES:
        raise CornerError(f"{where}: unknown process {entry['process']!r}, "
                          f"not one of {', '.join(PROCESSES)}")
    if not is_number(entry["vdd"]) or entry["vdd"] <= 0:
        raise CornerError(f"{where}: vdd {entry['vdd']!r} is not a positive number of volts")
    if not is_number(entry["temp"]):
        raise CornerError(f"{where}: temp {entry['temp']!r} is not a number of degrees")
    libs = entry["lib"]
    if not isinstance(libs, list) or len(libs) != 1 or not isinstance(libs[0], str) or not libs[0]:
        raise CornerError(f"{where}: lib must name exactly one file")
    return Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]), libs[0])


def load(path=None):
    """Every corner of the limits file, in its order."""
    path = Path(path or LIMITS)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise CornerError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None

    entries = data.get("corner")
    if not entries:
        raise CornerError(f"{path}: no [[corner]]")
    if not isinstance(entries, list):
        raise CornerError(f"{path}: corner must be an array of tables, [[corner]]")
    corners = {}
    for position, entry in enumerate(entries, 1):
        found = parse_corner(entry, position, path)
        if found.name in corners:
            raise CornerError(f"{path}: corner {found.name} given twice")
        corners[found.name] = found
    return corners


def get(name, path=None):
    corners = load(path)
    if name not in corners:
        raise CornerError(f"unknown corner '{name}' (the limits file has {', '.join(corners)})")
    return corners[name]


def names(path=None):
    return list(load(path))
