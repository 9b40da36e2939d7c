# ------------------------------------------------------------------------------
# cdl.py: MOS devices of a cell's schematic
# ------------------------------------------------------------------------------
import re
from dataclasses import dataclass
from pathlib import Path

from sprat import devices

MODELS = {model: kind for kind, model in devices.MODELS.items()}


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

    @property
    def model(self):
        return devices.MODELS[self.kind]


def parse(text, cell, source="CDL"):
    """(ports, {instance: Mos}) of one subcircuit; every line is a MOS device or a comment."""
    match = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ENDS", text, re.S | re.M | re.I)
    if not match:
        raise CdlError(f"{source}: no .SUBCKT {cell}")
    ports = match.group(1).split()
    transistors = {}
    for line in match.group(2).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        unparsed = CdlError(f"{source}: unparsed line in {cell}: {line.strip()}")
        if not words[0].upper().startswith("M") or len(words) < 6 or words[5] not in MODELS:
            raise unparsed
        values = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            if key.lower() not in ("m", "w", "l", "ng") or not value:
                raise unparsed
            values[key.lower()] = value
        for key in ("m", "ng"):
            if values.get(key, "1") != "1":
                raise CdlError(f"{source}: {key}={values[key]} in {cell} is not supported: {line.strip()}")
        sizes = []
        for key in ("w", "l"):
            size = re.fullmatch(r"(\d+(?:\.\d*)?|\.\d+)u", values.get(key, ""))
            if not size:
                raise unparsed
            sizes.append(float(size.group(1)))
        if words[0] in transistors:
            raise CdlError(f"{source}: {words[0]} is named twice in {cell}")
        transistors[words[0]] = Mos(*words[:5], MODELS[words[5]], *sizes)
    if not transistors:
        raise CdlError(f"{source}: {cell} has no devices")
    return ports, transistors


def read(path, cell):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CdlError(f"cannot read {path}: {error.strerror}") from None
    return parse(text, cell, path.name)
