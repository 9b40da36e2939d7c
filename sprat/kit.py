# ------------------------------------------------------------------------------
# kit.py: paths into the process kit and its flow platform
# ------------------------------------------------------------------------------
import os
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def _folder(root, name, what):
    path = root / name
    if not path.is_dir():
        raise KitError(f"{what} '{name}' not found under {root}")
    return path


def _file(folder, relative, what):
    path = folder / relative
    if not path.is_file():
        raise KitError(f"{what} file missing: {path}")
    return path


def kit_dir(kit=KIT):
    return _folder(pdk_root(), kit, "process kit")


def kit_file(relative, kit=KIT):
    return _file(kit_dir(kit), relative, "kit")


def stdcell_lef(kit=KIT):
    return kit_file("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef", kit)


def tech_lef(kit=KIT):
    return kit_file("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef", kit)


def stdcell_gds(kit=KIT):
    return kit_file("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds", kit)


def magicrc(kit=KIT):
    return kit_file("libs.tech/magic/ihp-sg13g2.magicrc", kit)


# platform of the flow scripts
def flow_home():
    root = os.environ.get("FLOW_HOME")
    if not root:
        raise KitError("FLOW_HOME is not set")
    return Path(root)


def platform_dir(kit=KIT):
    return _folder(flow_home() / "platforms", kit, "platform")


def platform_file(relative, kit=KIT):
    return _file(platform_dir(kit), relative, "platform")


def pdn_tcl(kit=KIT):
    return platform_file("pdn.tcl", kit)


# Liberty file of the kit's stdcells at a process, supply and temperature
LIBERTY_PROCESS = {"tt": "typ", "ss": "slow", "ff": "fast"}


def stdcell_liberty(process, vdd, temp, kit=KIT):
    if process not in LIBERTY_PROCESS:
        raise KitError(f"the kit has no stdcell Liberty for process {process}")
    volts = f"{vdd:.2f}".replace(".", "p")
    temperature = f"{temp:g}".replace("-", "m")
    name = f"sg13g2_stdcell_{LIBERTY_PROCESS[process]}_{volts}V_{temperature}C.lib"
    return kit_file(f"libs.ref/sg13g2_stdcell/lib/{name}", kit)
