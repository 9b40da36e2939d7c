# ------------------------------------------------------------------------------
# sizing.py: candidate adders and the least-energy search
# ------------------------------------------------------------------------------
import argparse
import itertools
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from sprat import corners, kit, model, spice, study

BUILD = study.BUILD.parent / "sizing"
MODES = ("schematic", "layout")

# ------------------------------------------------------------------------------
# Circuits
# ------------------------------------------------------------------------------

MODELS = {"n": ("sg13_lv_nmos", "VSS"), "p": ("sg13_lv_pmos", "VDD")}


def device(name, drain, gate, source, kind, width):
    model, body = MODELS[kind]
    return f"{name} {drain} {gate} {source} {body} {model} m=1 w={width:g}u l=0.13u ng=1"


class Netlist:
    """Devices of one candidate, numbered in order as MN0, MP0, MN1 and so on."""

    def __init__(self):
        self.lines = []
        self.count = {"n": 0, "p": 0}

    def comment(self, text):
        self.lines += ["", f"* {text}"]

    def mos(self, kind, drain, gate, source, width):
        name = f"M{kind.upper()}{self.count[kind]}"
        self.count[kind] += 1
        self.lines.append(device(name, drain, gate, source, kind, width))

    def inverter(self, output, gate, size):
        self.mos("n", output, gate, "VSS", size[0])
        self.mos("p", output, gate, "VDD", size[1])

    def gate(self, output, data, on_high, on_low, size):
        """Transmission gate from data to output, open while on_high is 1 (on_low its complement)."""
        self.mos("n", output, on_high, data, size[0])
        self.mos("p", output, on_low, data, size[1])

    def nand(self, output, stack, size):
        """NAND of A and B, its NMOS stack at twice the level's width through node stack."""
        self.mos("n", stack, "A", "VSS", 2 * size[0])
        self.mos("n", output, "B", stack, 2 * size[0])
        self.mos("p", output, "A", "VDD", size[1])
        self.mos("p", output, "B", "VDD", size[1])

    def transistors(self):
        return self.count["n"] + self.count["p"]


def hybrid_xnor(sizes, buffered_a, title):
    """Input inverters and H = B ? A : A_N, with A taken from A_P when buffered."""
    net = Netlist()
    net.comment("input inverters")
    net.inverter("A_N", "A", sizes["inv"])
    net.inverter("B_N", "B", sizes["inv"])
    data_a = "A"
    if buffered_a:
        net.inverter("A_P", "A_N", sizes["inv"])
        data_a = "A_P"
    net.comment(title)
    net.gate("H", data_a, "B", "B_N", sizes["xnor"])
    net.gate("H", "A_N", "B_N", "B", sizes["xnor"])
    return net


def hybrid(sizes, carry="A_N", buffered_a=False, buffered_h=False, restoring_carry=True):
    """Hybrid adder: H = A xnor B from a TG mux, TG sum and carry muxes."""
    net = hybrid_xnor(sizes, buffered_a, "H = B ? A : A_N")
    net.inverter("H_N", "H", sizes["h"])
    select, select_n = "H", "H_N"
    if buffered_h:
        net.inverter("H_P", "H_N", sizes["h"])
        select = "H_P"
    net.inverter("CI_N", "CI", sizes["inv"])
    net.comment("sum mux S_N = CI ? H_N : H, and the S inverter")
    net.gate("S_N", "H", "CI_N", "CI", sizes["sum"])
    net.gate("S_N", "H_N", "CI", "CI_N", sizes["sum"])
    net.inverter("S", "S_N", sizes["out"])
    if restoring_carry:
        net.comment(f"carry mux CO_N = H ? {carry} : CI_N, and the CO inverter")
        net.gate("CO_N", carry, select, select_n, sizes["carry"])
        net.gate("CO_N", "CI_N", select_n, select, sizes["carry"])
        net.inverter("CO", "CO_N", sizes["out"])
    else:
        net.comment("carry mux CO = H ? A : CI")
        net.gate("CO", "A", select, select_n, sizes["carry"])
        net.gate("CO", "CI", select_n, select, sizes["carry"])
    return net


def mirror(sizes):
    """28T mirror adder with output inverters."""
    net = Netlist()
    wn, wp = sizes["carry"]
    net.comment("carry stage CO_N")
    net.mos("p", "P1", "A", "VDD", wp)
    net.mos("p", "P1", "B", "VDD", wp)
    net.mos("p", "CO_N", "CI", "P1", wp)
    net.mos("p", "P2", "A", "VDD", wp)
    net.mos("p", "CO_N", "B", "P2", wp)
    net.mos("n", "N1", "A", "VSS", wn)
    net.mos("n", "N1", "B", "VSS", wn)
    net.mos("n", "CO_N", "CI", "N1", wn)
    net.mos("n", "N2", "A", "VSS", wn)
    net.mos("n", "CO_N", "B", "N2", wn)
    wn, wp = sizes["sum"]
    net.comment("sum stage S_N")
    net.mos("p", "P3", "A", "VDD", wp)
    net.mos("p", "P3", "B", "VDD", wp)
    net.mos("p", "P3", "CI", "VDD", wp)
    net.mos("p", "S_N", "CO_N", "P3", wp)
    net.mos("p", "P4", "A", "VDD", wp)
    net.mos("p", "P5", "B", "P4", wp)
    net.mos("p", "S_N", "CI", "P5", wp)
    net.mos("n", "N3", "A", "VSS", wn)
    net.mos("n", "N3", "B", "VSS", wn)
    net.mos("n", "N3", "CI", "VSS", wn)
    net.mos("n", "S_N", "CO_N", "N3", wn)
    net.mos("n", "N4", "A", "VSS", wn)
    net.mos("n", "N5", "B", "N4", wn)
    net.mos("n", "S_N", "CI", "N5", wn)
    net.comment("output inverters")
    net.inverter("CO", "CO_N", sizes["out"])
    net.inverter("S", "S_N", sizes["out"])
    return net


def half_hybrid(sizes, buffered_a=False):
    """Half adder on the hybrid XNOR: S from H, CO = NOR(A_N, B_N)."""
    net = hybrid_xnor(sizes, buffered_a, "H = B ? A : A_N, and the S inverter")
    net.inverter("S", "H", sizes["out"])
    net.comment("CO = NOR(A_N, B_N)")
    wn, wp = sizes["out"]
    net.mos("n", "CO", "A_N", "VSS", wn)
    net.mos("n", "CO", "B_N", "VSS", wn)
    net.mos("p", "C1", "A_N", "VDD", 2 * wp)
    net.mos("p", "CO", "B_N", "C1", 2 * wp)
    return net


def half_static(sizes):
    """Static half adder: CO_N = NAND(A, B), S_N = OAI21(A, B, CO_N), two output inverters."""
    net = Netlist()
    wn, wp = sizes["gate"]
    net.comment("CO_N = NAND(A, B)")
    net.nand("CO_N", "N1", sizes["gate"])
    net.comment("S_N = !((A + B) & CO_N)")
    net.mos("n", "N2", "A", "VSS", 2 * wn)
    net.mos("n", "N2", "B", "VSS", 2 * wn)
    net.mos("n", "S_N", "CO_N", "N2", 2 * wn)
    net.mos("p", "P1", "A", "VDD", 2 * wp)
    net.mos("p", "S_N", "B", "P1", 2 * wp)
    net.mos("p", "S_N", "CO_N", "VDD", wp)
    net.comment("output inverters")
    net.inverter("CO", "CO_N", sizes["out"])
    net.inverter("S", "S_N", sizes["out"])
    return net


def half_kit_style(sizes):
    """Half adder of NOR and AOI21 for S and NAND with an inverter for CO."""
    net = Netlist()
    wn, wp = sizes["gate"]
    net.comment("N1 = NOR(A, B)")
    net.mos("n", "N1", "A", "VSS", wn)
    net.mos("n", "N1", "B", "VSS", wn)
    net.mos("p", "P1", "A", "VDD", 2 * wp)
    net.mos("p", "N1", "B", "P1", 2 * wp)
    net.comment("S = !(A & B | N1)")
    wn, wp = sizes["out"]
    net.mos("n", "N2", "A", "VSS", 2 * wn)
    net.mos("n", "S", "B", "N2", 2 * wn)
    net.mos("n", "S", "N1", "VSS", wn)
    net.mos("p", "P2", "A", "VDD", 2 * wp)
    net.mos("p", "P2", "B", "VDD", 2 * wp)
    net.mos("p", "S", "N1", "P2", 2 * wp)
    net.comment("CO_N = NAND(A, B), and the CO inverter")
    net.nand("CO_N", "N3", sizes["gate"])
    net.inverter("CO", "CO_N", sizes["out"])
    return net


CIRCUITS = {
    "hyb22": lambda sizes: hybrid(sizes, restoring_carry=False),
    "hyb24": lambda sizes: hybrid(sizes),
    "hyb24b": lambda sizes: hybrid(sizes, carry="B_N"),
    "hyb26": lambda sizes: hybrid(sizes, buffered_a=True),
    "hyb26h": lambda sizes: hybrid(sizes, buffered_h=True),
    "mirror28": mirror,
    "ha14h": half_hybrid,
    "ha16h": lambda sizes: half_hybrid(sizes, buffered_a=True),
    "ha14s": half_static,
    "ha16s": half_kit_style,
}

FAMILY = {"hyb": "sprat_fa_hyb_1", "mir": "sprat_fa_mirror_1", "ha1": "sprat_ha_1"}


@dataclass(frozen=True)
class Candidate:
    name: str
    circuit: str
    sizes: tuple
    batch: int = 0

    @property
    def target(self):
        return FAMILY[self.circuit[:3]]

    @property
    def ports(self):
        return "A B S CO VDD VSS" if self.target == "sprat_ha_1" else "A B CI S CO VDD VSS"

    def netlist(self):
        return CIRCUITS[self.circuit](dict(self.sizes))

    def cdl(self, cell=None):
        net = self.netlist()
        cell = cell or self.name
        directions = " ".join(f"{port}:{'B' if port in ('VDD', 'VSS') else 'O' if port in ('S', 'CO') else 'I'}"
                              for port in self.ports.split())
        return "\n".join([f".SUBCKT {cell} {self.ports}", f"*.PININFO {directions}", *net.lines,
                          ".ENDS", ""])

    @property
    def label(self):
        return self.name.replace("-", "_")

    def layout_netlist(self, folder, added=()):
        """The candidate drawn by its cell's recipe, through the layout model, with added capacitance to VSS."""
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{self.label}.cdl"
        path.write_text(self.cdl(self.target))
        wiring = model.load_wiring(self.target) + [(net, "VSS", farad) for net, farad in added]
        return model.annotated(self.target, path, wiring, name=self.label)

    def dut(self):
        if self.target == "sprat_ha_1":
            return study.Dut(self.label, self.label, tuple(self.ports.split()), ("A", "B"), study.HALF)
        return study.adder(self.label, self.label)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

KIT_BARS = {"sprat_fa_hyb_1": "kit", "sprat_fa_mirror_1": "kit", "sprat_ha_1": "kitha"}


def run_one(dut, corner, build, netlists, ngspice):
    group = study.Group(dut.label, f"sizing candidate {dut.label}", (dut,))
    return study.run_group(group, corner, build=build, netlists=netlists, ngspice=ngspice)["cells"][dut.label]


def run_candidates(candidates, corner="tt", build=BUILD, workers=None, ngspice="ngspice",
                   extracted_dir=None, mode="schematic", added=()):
    """Runs the kit bars and every candidate, each in a deck of its own; returns {name: figures or error}.

    In schematic mode the kit cells are their schematics; in layout mode they
    are extracted and each candidate is the layout model of its drawing.
    """
    if mode not in MODES:
        raise study.StudyError(f"unknown mode '{mode}'")
    folder = Path(extracted_dir or study.ROOT / "build" / "extracted")
    inverter = study.extracted("sg13g2_inv_1", folder)
    jobs = []
    for bar in sorted({KIT_BARS[candidate.target] for candidate in candidates}):
        dut = study.DUTS[bar]
        if mode == "layout":
            parts = [study.extracted(cell, folder) for cell in dut.parts]
        else:
            parts = [study.schematic(cell) for cell in dut.parts]
        jobs.append((bar, dut, lambda parts=parts: parts + [inverter]))
    for candidate in candidates:
        if mode == "layout":
            text = lambda candidate=candidate: [candidate.layout_netlist(build / "netlists", added), inverter]
        else:
            text = lambda candidate=candidate: [study.cdl_to_spice(candidate.cdl(candidate.label)), inverter]
        jobs.append((candidate.name, candidate.dut(), text))

    def attempt(job):
        name, dut, netlists = job
        try:
            return name, run_one(dut, corner, build, netlists(), ngspice)
        except (study.StudyError, kit.KitError, model.ModelError, OSError) as error:
            return name, {"error": str(error)}

    # one run folder a worker and one ngspice thread a run, so never more workers than cores
    cores = spice.workers()
    with ThreadPoolExecutor(max_workers=min(workers or cores, cores)) as pool:
        return dict(pool.map(attempt, jobs))


# ------------------------------------------------------------------------------
# Candidate list
# ------------------------------------------------------------------------------

# NMOS and PMOS widths in um
LEVELS = {
    "a": (0.15, 0.15),
    "b": (0.15, 0.30),
    "c": (0.30, 0.30),
    "d": (0.30, 0.42),
    "e": (0.42, 0.64),
    "f": (0.55, 0.84),
    "g": (0.74, 1.12),
    "h": (0.22, 0.42),
    "i": (0.30, 0.55),
    "j": (0.36, 0.64),
    "k": (0.42, 0.74),
}

HYBRID_GROUPS = ("inv", "xnor", "h", "sum", "carry")


def hybrid_candidates():
    found = []
    for circuit in ("hyb22", "hyb24", "hyb24b"):
        for base in "abcd":
            for out in "ef":
                for raised in ("", "inv", "h", "carry"):
                    sizes = {group: LEVELS[base] for group in HYBRID_GROUPS}
                    sizes["out"] = LEVELS[out]
                    if raised:
                        sizes[raised] = LEVELS["e"]
                    name = f"{circuit}-{base}{out}" + (f"-{raised}" if raised else "")
                    found.append(Candidate(name, circuit, tuple(sizes.items())))
    for circuit in ("hyb26", "hyb26h"):
        for base in "abcd":
            for out in "ef":
                sizes = {group: LEVELS[base] for group in HYBRID_GROUPS}
                sizes["out"] = LEVELS[out]
                found.append(Candidate(f"{circuit}-{base}{out}", circuit, tuple(sizes.items())))
    return found


def mirror_candidates():
    return [Candidate(f"mirror28-{carry}{total}{out}", "mirror28",
                      (("carry", LEVELS[carry]), ("sum", LEVELS[total]), ("out", LEVELS[out])))
            for carry in "bdef" for total in "abcd" for out in "ef"]


def half_candidates():
    found = []
    for circuit, invs, xnors, outs in (("ha14h", "ade", "adf", "efg"), ("ha16h", "ae", "af", "ef")):
        for inv in invs:
            for xnor_level in xnors:
                for out in outs:
                    found.append(Candidate(f"{circuit}-{inv}{xnor_level}{out}", circuit,
                                           (("inv", LEVELS[inv]), ("xnor", LEVELS[xnor_level]),
                                            ("out", LEVELS[out]))))
    for circuit, gates, outs in (("ha14s", "acef", "efg"), ("ha16s", "bdef", "defg")):
        for gate in gates:
            for out in outs:
                found.append(Candidate(f"{circuit}-{gate}{out}", circuit,
                                       (("gate", LEVELS[gate]), ("out", LEVELS[out]))))
    return found


def candidates():
    """The schematic search, which sized the first adders and sprat_ha_1."""
    return hybrid_candidates() + mirror_candidates() + half_candidates()


# ------------------------------------------------------------------------------
# Layout batches
# ------------------------------------------------------------------------------

MIRROR_GROUPS = ("carry", "sum", "out")


def mirror_batch(batch, carries, sums, outs):
    return [Candidate(f"mirror28-{carry}{total}{out}", "mirror28",
                      tuple(zip(MIRROR_GROUPS, (LEVELS[carry], LEVELS[total], LEVELS[out]))), batch)
            for carry in carries for total in sums for out in outs]


def hybrid_batch(batch, *levels_of_groups):
    """Every combination of the levels given for inv, xnor, h, sum, carry and out, in that order."""
    return [Candidate("hyb22-" + "".join(levels), "hyb22",
                      tuple(zip(HYBRID_GROUPS + ("out",), (LEVELS[level] for level in levels))), batch)
            for levels in itertools.product(*levels_of_groups)]


def layout_candidates():
    """The layout-model search of the full adders, batch by batch as written in the study report."""
    return (mirror_batch(1, "bhijk", "abhi", "efg")
            + hybrid_batch(2, "acd", "ac", "acd", "ac", "ac", "e")
            + hybrid_batch(3, "cd", "ac", "ad", "ac", "ac", "f"))


def by_batch(numbers):
    found = [candidate for candidate in layout_candidates() if candidate.batch in numbers]
    if not found:
        raise KeyError(f"no candidate in batch {', '.join(str(number) for number in numbers)}")
    return found


def by_name(name, mode=None):
    """A candidate of the layout batches or of the schematic search; equal names hold equal sizes."""
    lists = {"layout": layout_candidates, "schematic": candidates}
    for key in ([mode] if mode else MODES[::-1]):
        for candidate in lists[key]():
            if candidate.name == name:
                return candidate
    raise KeyError(f"no candidate '{name}'")


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

def choose(results, candidate_list):
    """{target: name}: the least-energy candidate within its kit bar's delay, else the fastest
    candidate below the bar's energy, else None."""
    chosen = {}
    for target in sorted({candidate.target for candidate in candidate_list}):
        bar = KIT_BARS[target]
        if "error" in results.get(bar, {"error": "not run"}):
            raise study.StudyError(f"the kit bar {bar} has no figures, so nothing can be chosen")
        limits = study.worst_delays(results[bar])
        fitting, cheaper = [], []
        for candidate in candidate_list:
            figures = results.get(candidate.name)
            if candidate.target != target or figures is None or "error" in figures:
                continue
            figure = study.delay_figure(study.worst_delays(figures), limits)
            energy = figures["energy_fj"]["total"]
            if figure <= 1.0:
                fitting.append((energy, candidate.name))
            if energy < results[bar]["energy_fj"]["total"]:
                cheaper.append((figure, energy, candidate.name))
        if fitting:
            chosen[target] = min(fitting)[1]
        else:
            chosen[target] = min(cheaper)[2] if cheaper else None
    return chosen


# ------------------------------------------------------------------------------
# Schematics and reports
# ------------------------------------------------------------------------------

# the search's choice at tt, committed as the cells' schematics
CHOSEN = {
    "sprat_fa_hyb_1":    "hyb22-dcdace",
    "sprat_fa_mirror_1": "mirror28-kie",
    "sprat_ha_1":        "ha16s-ff",
}

TITLES = {
    "sprat_fa_hyb_1": "hybrid full adder",
    "sprat_fa_mirror_1": "28T mirror full adder",
    "sprat_ha_1": "half adder",
}


def cdl_file(name, cell):
    candidate = by_name(name)
    if candidate.target != cell:
        raise KeyError(f"candidate '{name}' is not a candidate for {cell}")
    rule = "* " + "-" * 78
    return "\n".join([rule, f"* {cell}.cdl: {TITLES[cell]}, sized by the adder study", rule,
                      f"* written by python -m sprat.sizing --cdl {name} {cell}",
                      f"* ({candidate.netlist().transistors()} transistors, candidate {name})",
                      candidate.cdl(cell)])


def frontier(results, candidate_list):
    """Candidates that no other candidate of the same cell beats on both energy and delay figure."""
    kept = []
    for candidate in candidate_list:
        mine = _point(results, candidate)
        if mine is None:
            continue
        beaten = False
        for other in candidate_list:
            theirs = _point(results, other)
            if other is candidate or other.target != candidate.target or theirs is None:
                continue
            if theirs[0] <= mine[0] and theirs[1] <= mine[1] and theirs != mine:
                beaten = True
                break
        if not beaten:
            kept.append(candidate)
    return sorted(kept, key=lambda candidate: (candidate.target, _point(results, candidate)))


def _point(results, candidate):
    figures, bar = results.get(candidate.name), results.get(KIT_BARS[candidate.target])
    if figures is None or "error" in figures or bar is None or "error" in bar:
        return None
    return (figures["energy_fj"]["total"],
            study.delay_figure(study.worst_delays(figures), study.worst_delays(bar)))


def candidate_rows(results, candidate_list, chosen):
    picked = set(chosen.values())
    rows = [["candidate", "cell", "T", "total fJ", "own fJ", "drivers fJ", "worst S ps", "worst CO ps",
             "delay figure", "glitches S, CO", ""]]
    bars = sorted({KIT_BARS[candidate.target] for candidate in candidate_list})
    for name in bars:
        rows.append(_row(name, study.DUTS[name].cell, "", results.get(name), None, ""))
    for candidate in candidate_list:
        mark = "chosen" if candidate.name in picked else ""
        rows.append(_row(candidate.name, candidate.target, str(candidate.netlist().transistors()),
                         results.get(candidate.name), results.get(KIT_BARS[candidate.target]), mark))
    return rows


def _row(name, cell, count, figures, bar, mark):
    if figures is None or "error" in figures:
        reason = "not run" if figures is None else figures["error"].splitlines()[0][:60]
        return [name, cell, count, "-", "-", "-", "-", "-", "-", "-", reason]
    energy = figures["energy_fj"]
    figure = "-"
    if bar is not None and "error" not in bar:
        figure = f"{study.delay_figure(study.worst_delays(figures), study.worst_delays(bar)):.3f}"
    return [name, cell, count, f"{energy['total']:.0f}", f"{energy['cell']:.0f}",
            f"{energy['drivers']:.0f}", f"{figures['worst_ps']['S'][0]:.0f}",
            f"{figures['worst_ps']['CO'][0]:.0f}", figure,
            f"{figures['glitches']['S']}, {figures['glitches']['CO']}", mark]


def write_wiring(candidate, folder=BUILD / "wiring"):
    """The wiring table of the candidate's cell, from the candidate drawn by the recipe and extracted."""
    folder = Path(folder) / candidate.label
    folder.mkdir(parents=True, exist_ok=True)
    schematic = folder / f"{candidate.target}.cdl"
    schematic.write_text(candidate.cdl(candidate.target))
    text = model.extract(candidate.target, schematic, folder / "extracted")
    path = model.wiring_path(candidate.target, model.ROOT / "cells")
    path.write_text(model.wiring_text(candidate.name, model.extracted_wiring(text, candidate.name)))
    return path


def results_path(mode, corner):
    return BUILD / mode / corner / "results.json"


def load_results(mode, corner):
    path = results_path(mode, corner)
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise study.StudyError(f"cannot read {path}: {error}") from None


def main(argv=None):
    try:
        known = corners.names()
    except corners.CornerError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    parser = argparse.ArgumentParser(prog="python -m sprat.sizing")
    parser.add_argument("--corner", default="tt", choices=known)
    parser.add_argument("--mode", default="layout", choices=MODES,
                        help="layout: the full adders' batches on the layout model; schematic: the first search")
    parser.add_argument("--batch", type=int, action="append", metavar="N",
                        help="run only this layout batch; may be repeated")
    parser.add_argument("--only", action="append", metavar="CANDIDATE",
                        help="run only this candidate (and the kit bars); may be repeated")
    parser.add_argument("--cdl", nargs=2, metavar=("CANDIDATE", "CELL"),
                        help="print the schematic of a candidate as the given cell, and stop")
    parser.add_argument("--wiring", metavar="CANDIDATE",
                        help="draw a layout candidate, extract it and write its cell's wiring table, and stop")
    parser.add_argument("--report", action="store_true",
                        help="print the candidate table of the saved results as reStructuredText, and stop")
    parser.add_argument("--frontier", action="store_true",
                        help="with --report, only the candidates that none beats on both energy and delay")
    parser.add_argument("--add", action="append", metavar="NET=FF", default=[],
                        help="layout mode: add this capacitance from NET to VSS in every candidate, "
                             "and keep the figures apart from the search's")
    parser.add_argument("--workers", type=int, default=spice.workers(),
                        help="parallel runs, at most the cores this process may use")
    parser.add_argument("--ngspice", default=os.environ.get("SPRAT_NGSPICE", "ngspice"))
    args = parser.parse_args(argv)

    if args.workers < 1:
        parser.error(f"--workers must be at least 1, not {args.workers}")
    if args.batch and args.mode != "layout":
        parser.error("--batch names a layout batch")
    added = []
    for item in args.add:
        net, _, value = item.partition("=")
        try:
            farad = float(value) * 1e-15
        except ValueError:
            parser.error(f"--add takes NET=FF, not '{item}'")
        if not net or not 0 < farad < 1e-12 or args.mode != "layout":
            parser.error(f"--add takes NET=FF, a positive capacitance below 1000 fF, in layout mode, not '{item}'")
        added.append((net, farad))

    try:
        if args.cdl:
            print(cdl_file(*args.cdl), end="")
            return 0
        if args.wiring:
            print(write_wiring(by_name(args.wiring, "layout")))
            return 0
        everything = layout_candidates() if args.mode == "layout" else candidates()
        if args.only:
            candidate_list = [by_name(name, args.mode) for name in args.only]
        elif args.batch:
            candidate_list = by_batch(args.batch)
        else:
            candidate_list = everything
        if args.report:
            saved = load_results(args.mode, args.corner)
            ran = [candidate for candidate in candidate_list if candidate.name in saved["results"]]
            if args.frontier:
                ran = frontier(saved["results"], ran)
            print(study.simple_table(candidate_rows(saved["results"], ran, saved["chosen"])))
            return 0
        study.find_ngspice(args.ngspice)
        needed = ["sg13g2_inv_1"]
        if args.mode == "layout":
            needed += sorted({part for candidate in candidate_list
                              for part in study.DUTS[KIT_BARS[candidate.target]].parts})
        study.extract(needed)
        if added:
            results = run_candidates(candidate_list, args.corner, BUILD / args.mode / "added", args.workers,
                                     args.ngspice, mode=args.mode, added=added)
            print(study.text_table(candidate_rows(results, candidate_list, {})))
            tag = "-".join(f"{net}{farad * 1e15:g}" for net, farad in added)
            out = results_path(args.mode, args.corner).with_name(f"added-{tag}.json")
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(json.dumps({"added": args.add, "results": results}, indent=1) + "\n")
            return 1 if any("error" in figures for figures in results.values()) else 0
        results = run_candidates(candidate_list, args.corner, BUILD / args.mode, args.workers, args.ngspice,
                                 mode=args.mode)
        saved = {"results": {}}
        if results_path(args.mode, args.corner).is_file():
            saved = load_results(args.mode, args.corner)
        saved["results"].update(results)
        ran = [candidate for candidate in everything
               if candidate.name in saved["results"] or candidate in candidate_list]
        chosen = choose(saved["results"], ran)
    except (study.StudyError, kit.KitError, model.ModelError, KeyError) as error:
        print(f"sizing: {error.args[0]}", file=sys.stderr)
        return 1

    print(study.text_table(candidate_rows(results, candidate_list, chosen)))
    print()
    for target, name in chosen.items():
        committed = CHOSEN.get(target)
        note = "" if name == committed else f" (committed schematic: {committed})"
        print(f"{target}: {name or 'no candidate meets the kit delay or saves energy'}{note}")
    out = results_path(args.mode, args.corner)
    out.parent.mkdir(parents=True, exist_ok=True)
    saved["chosen"] = chosen
    out.write_text(json.dumps(saved, indent=1) + "\n")
    failed = [name for name, figures in results.items() if "error" in figures]
    for name in failed:
        print(f"sizing: {name}: {results[name]['error']}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
