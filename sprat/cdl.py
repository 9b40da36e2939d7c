# ------------------------------------------------------------------------------
# cdl.py: MOS devices of a cell's schematic
# ------------------------------------------------------------------------------
import re
from dataclasses import dataclass
from pathlib import Path

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


class CdlError(RuntimeError):
    pass


@dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    kind: str
    w: float
    l: float

    @property
    def channel(self):
        return {self.drain, self.source}


def _size(text, key, where):
    match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)(u?)", text)
    if not match:
        raise CdlError(f"{where}: garbled {key}={text}")
    value = float(match.group(1))
    return value if match.group(2) else value * 1e6


def read(path, cell):
    """(ports, {instance: Mos}) of one subcircuit."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CdlError(f"cannot read {path}: {error.strerror}") from None
    match = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ENDS", text, re.S | re.M | re.I)
    if not match:
        raise CdlError(f"{path.name}: no .SUBCKT {cell}")
    ports = match.group(1).split()
    devices = {}
    for line in match.group(2).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{path.name}, {cell}, {words[0]}"
        if not words[0].upper().startswith("M") or len(words) < 6 or words[5] not in MODELS:
            raise CdlError(f"{path.name}: unparsed line in {cell}: {line.strip()}")
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in params or "l" not in params:
            raise CdlError(f"{where}: no w or l")
        if params.get("m", "1") != "1" or params.get("ng", "1") != "1":
            raise CdlError(f"{where}: only m=1 ng=1 devices are placed")
        if words[0] in devices:
            raise CdlError(f"{where}: instance named twice")
        devices[words[0]] = Mos(words[0], words[1], words[2], words[3], words[4], MODELS[words[5]],
                                _size(params["w"], "w", where), _size(params["l"], "l", where))
    if not devices:
        raise CdlError(f"{path.name}: {cell} has no devices")
    return ports, devices
