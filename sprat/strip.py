# ------------------------------------------------------------------------------
# strip.py: diffusion strips of shared source and drain
# ------------------------------------------------------------------------------
from dataclasses import dataclass, field

from sprat import cdl, records
from sprat.layout import CONT

GATE = 0.13
CONT_ACTIV = 0.07          # Cnt.c
CONT_GATE = 0.11           # Cnt.f
GATE_SPACE = 0.18          # Gat.b
POLY_ACTIV = 0.07          # poly over field to Activ
ENDCAP = 0.18              # Gat.c
CONT_PITCH = 0.34
PAD = 0.13                 # half width of a contact's Metal1 pad

# Activ edge of each band and the direction the devices grow from it: NMOS
# gates 0.30 um from the tap pSD (pSD.j), PMOS gates 0.30 um inside the row's
# pSD (pSD.i)
BANDS = {
    "n0": ("nmos", 0.48, +1),
    "p0": ("pmos", 3.30, -1),
    "p1": ("pmos", 4.26, +1),
    "n1": ("nmos", 7.08, -1),
}
SPAN = {"nmos": 0.96, "pmos": 1.24}


class StripError(RuntimeError):
    pass


@dataclass
class Node:
    net: str
    x: float
    contacted: bool
    height: float = 0.0
    extra: float = 0.0
    contacts: list = field(default_factory=list)

    def pad(self):
        """Metal1 pad over the contacts as (x0, y0, x1, y1)."""
        return (self.x - PAD, min(self.contacts) - PAD, self.x + PAD, max(self.contacts) + PAD)


@dataclass
class Gate:
    device: str
    x: float
    w: float
    y0: float
    y1: float


class Strip:
    """One run of Activ: nodes and gates left to right."""

    def __init__(self, band, nodes, gates):
        self.band = band
        self.nodes = nodes
        self.gates = gates

    def gate(self, name):
        for gate in self.gates:
            if gate.device == name:
                return gate
        raise StripError(f"no gate {name} in this strip")

    def node(self, net, nth=0):
        found = [node for node in self.nodes if node.net == net and node.contacted]
        if len(found) <= nth:
            raise StripError(f"no contacted node {net} in this strip")
        return found[nth]

    @property
    def right(self):
        return self.nodes[-1].x + CONT / 2 + CONT_ACTIV + self.nodes[-1].extra / 2

    @property
    def left(self):
        return self.nodes[0].x - CONT / 2 - CONT_ACTIV - self.nodes[0].extra / 2


class Placer:
    """Places the devices of a schematic into strips and checks that each is placed once."""

    def __init__(self, cell, cdl_path=None):
        self.cell = cell
        cdl_path = cdl_path or cell.schematic or records.CELLS_DIR / cell.name / f"{cell.name}.cdl"
        self.ports, self.devices = cdl.read(cdl_path, cell.name)
        self.placed = {}

    def _device(self, item):
        name, _, count = item.partition("/")
        if name not in self.devices:
            raise StripError(f"{self.cell.name}: no device {name} in the schematic")
        return self.devices[name], int(count) if count else 1

    def _finger(self, item):
        device, fingers = self._device(item)
        self.placed.setdefault(device.name, []).append(fingers)
        return device, fingers

    def strip(self, band, x0, items):
        """items alternate node and device: ["VSS", "MN0", "A_N", ...].

        A node is a net name; "~NET" is a node between series gates, left
        without a contact, and "NET@0.22" a contacted node drawn 0.22 um
        wider to leave room for wiring between its gates. A device "MP0/2"
        is one of two equal fingers.
        """
        nodes, gates = self.plan(band, x0, items)
        for item in items[1::2]:
            self._finger(item)
        self._draw(*BANDS[band], nodes, gates)
        placed = Strip(band, nodes, gates)
        self.cell.strips.append(placed)
        return placed

    def plan(self, band, x0, items):
        """Nodes and gates of a strip, placed but not drawn."""
        if band not in BANDS:
            raise StripError(f"unknown band {band}")
        kind, edge, direction = BANDS[band]
        if len(items) < 3 or len(items) % 2 == 0:
            raise StripError(f"{self.cell.name}: a strip runs node, device, node, ...; got {items}")

        nets, extras = [], []
        for item in items[0::2]:
            net, _, extra = item.partition("@")
            nets.append(net)
            extras.append(float(extra) if extra else 0.0)
        fingers = [self._device(item) for item in items[1::2]]
        widths = []
        for index, (device, count) in enumerate(fingers):
            left, right = nets[index].lstrip("~"), nets[index + 1].lstrip("~")
            if device.kind != kind:
                raise StripError(f"{self.cell.name}: {device.name} is {device.kind}, placed in {band}")
            if {left, right} != device.channel:
                raise StripError(f"{self.cell.name}: {device.name} joins {sorted(device.channel)}, "
                                 f"placed between {left} and {right}")
            if abs(device.l - GATE) > 1e-9:
                raise StripError(f"{self.cell.name}: {device.name} has L {device.l:g} um, and strips draw "
                                 f"gates of {GATE:g} um only")
            width = round(device.w / count, 3)
            if width > SPAN[kind] + 1e-9:
                raise StripError(f"{self.cell.name}: {device.name} is {width} um wide, more than the band")
            widths.append(width)

        # node heights and x positions
        nodes = []
        for index, net in enumerate(nets):
            contacted = not net.startswith("~")
            if not contacted and index in (0, len(nets) - 1):
                raise StripError(f"{self.cell.name}: strip ends on an uncontacted node {net}")
            beside = widths[max(index - 1, 0):index + 1]
            height = max([0.30] + beside) if contacted else max(beside)
            nodes.append(Node(net.lstrip("~"), 0.0, contacted, height, extras[index]))

        x = x0 + CONT / 2 + CONT_ACTIV + nodes[0].extra / 2
        nodes[0].x = x
        gates = []
        for index, width in enumerate(widths):
            before, after = nodes[index], nodes[index + 1]
            x += self._reach(before, width)
            gates.append(Gate(fingers[index][0].name, x, width, 0, 0))
            x += self._reach(after, width)
            after.x = x
        return nodes, gates

    @staticmethod
    def _reach(node, width):
        return Placer._bare_reach(node, width) + node.extra / 2

    @staticmethod
    def _bare_reach(node, width):
        if not node.contacted:
            return GATE / 2 + GATE_SPACE / 2
        if width < node.height - 1e-9:
            return GATE / 2 + POLY_ACTIV + CONT_ACTIV + CONT / 2
        return GATE / 2 + CONT_GATE + CONT / 2

    def _draw(self, kind, edge, direction, nodes, gates):
        cell = self.cell

        def span(y_from, length):
            return sorted((y_from, y_from + direction * length))

        # Activ under each gate, then the contact regions
        for index, gate in enumerate(gates):
            y0, y1 = span(edge, gate.w)
            cell.box("activ", nodes[index].x, y0, nodes[index + 1].x, y1)
            gate.y0, gate.y1 = span(edge - direction * ENDCAP, gate.w + 2 * ENDCAP)
            cell.poly(gate.x - GATE / 2, gate.y0, gate.x + GATE / 2, gate.y1)

        # a widened node keeps its full height only around its contacts, and
        # the width of the gate beside it elsewhere
        for node in nodes:
            if not node.contacted:
                continue
            y0, y1 = span(edge, node.height)
            half = CONT / 2 + CONT_ACTIV
            cell.box("activ", node.x - half, y0, node.x + half, y1)
            count = max(1, int((node.height - 2 * CONT_ACTIV + (CONT_PITCH - CONT)) / CONT_PITCH + 1e-9))
            first = edge + direction * (CONT_ACTIV + CONT / 2)
            node.contacts = [first + direction * index * CONT_PITCH for index in range(count)]
            for y in node.contacts:
                cell.box("cont", node.x - CONT / 2, y - CONT / 2, node.x + CONT / 2, y + CONT / 2)
            cell.box("metal1", *node.pad())

    def check_all_placed(self):
        missing = sorted(set(self.devices) - set(self.placed))
        if missing:
            raise StripError(f"{self.cell.name}: devices not placed: {', '.join(missing)}")
        for name, fingers in self.placed.items():
            if len(fingers) != fingers[0] or len(set(fingers)) != 1:
                raise StripError(f"{self.cell.name}: {name} placed as {len(fingers)} of {fingers[0]} fingers")
