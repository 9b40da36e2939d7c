# ------------------------------------------------------------------------------
# devices.py: MOS device cells drawn by Magic's generators
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from sprat import kit

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# Guard ring, gate contacts and port labels are left to the cell recipes.
FIXED = "guard 0 viasrc 0 viadrn 0 viagate 0 topc 0 botc 0 doports 0"


class DeviceError(RuntimeError):
    pass


@dataclass(frozen=True, order=True)
class Device:
    kind: str
    w: float
    l: float = 0.13
    nf: int = 1

    def __post_init__(self):
        if self.kind not in MODELS:
            raise DeviceError(f"unknown device kind '{self.kind}'")

    @property
    def name(self):
        return f"sprat_{self.kind}_w{_um(self.w)}_l{_um(self.l)}_nf{self.nf}"

    @property
    def model(self):
        return MODELS[self.kind]


def _um(value):
    return f"{value:g}".replace(".", "p")


def tcl(devices, folder):
    lines = [f"cd {folder}"]
    for device in sorted(set(devices)):
        model = device.model
        lines += [
            "",
            f"# {device.name}",
            f"load {device.name}",
            f"set p [dict merge [sg13g2::{model}_defaults] "
            f"{{w {device.w} l {device.l} nf {device.nf} {FIXED}}}]",
            f"set p [sg13g2::{model}_check $p]",
            f"sg13g2::{model}_draw $p",
            f"gds write {device.name}.gds",
        ]
    lines += ["", "quit -noprompt", ""]
    return "\n".join(lines)


def build(devices, folder, magic=None, kit_name=kit.KIT):
    """Draws every distinct device into folder/NAME.gds and returns {device: path}."""
    magic = magic or os.environ.get("MAGIC", "magic")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which(magic) is None:
        raise DeviceError(f"Magic not found: '{magic}' is not on PATH")
    rcfile = kit.magicrc(kit_name)
    script = folder / "devices.tcl"
    script.write_text(tcl(devices, folder))
    for old in folder.glob("*.gds"):
        old.unlink()
    run = subprocess.run(
        [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
        cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = run.stdout + run.stderr
    (folder / "magic.log").write_text(log)
    errors = [line for line in log.splitlines()
              if line.lower().startswith("error") or "invalid command" in line
              or "can't read" in line]
    paths = {device: folder / f"{device.name}.gds" for device in set(devices)}
    missing = [path.name for path in paths.values() if not path.is_file()]
    if run.returncode != 0 or errors or missing:
        detail = "\n".join(errors or log.strip().splitlines()[-5:])
        raise DeviceError(f"Magic failed (exit {run.returncode}, missing {missing or 'nothing'}):\n{detail}")
    return paths
