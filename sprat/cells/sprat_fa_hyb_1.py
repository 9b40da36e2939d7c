# ------------------------------------------------------------------------------
# sprat_fa_hyb_1.py: placement recipe of the hybrid full adder
# ------------------------------------------------------------------------------
from sprat import strip
from sprat.cells.wiring import HALF, column

NAME = "sprat_fa_hyb_1"
HEIGHT = 7.56
RAIL_Y = 3.78

# channel heights of a transmission-gate pair, in row 1 (row 0 is its mirror)
PAD_B = 4.85               # G1 pad on the b column, PMOS side
Z_POLY = 5.245             # G2 poly crossing from the a to the b column
M_LOW = 5.64               # lower pad of the M jumper
G1_WIRE = 6.095            # G1 Metal1 from the a to the b column
M_HIGH = 6.55              # upper pad of the M jumper
M_EXIT = 5.62              # M out of the pair past the a column
N_PAD, P_PAD = 6.93, 4.41  # first contact rows of the bands
P_GATE_END = 4.08          # end of a PMOS gate's poly below the upper row's band
JOG = 0.39                 # outer wires stand off the gate pads

# least distance from a node to the gates beside it: the middle of each
# pair, the A node between two pairs, a node beside a pad, and the supply
# node that keeps the S_N riser off the sum
WIDE = 0.395
SHARED = 0.39
BESIDE = 0.39
SUPPLY = 0.275

# Metal1, Metal2 and riser levels, in row 1 coordinates
CI_N_Y = 5.15              # CI_N to its riser, upper row
CI_Y = 5.625               # CI from its column to the carry, upper row
A_Y = 5.35                 # A over the XNOR in Metal2, upper row
A_PIN_Y = 4.80             # A pin, clear of that Metal2
H_Y = 5.36                 # H over the sum in Metal2, lower row (2.20 there)
H_N_Y = 5.96               # H_N to its riser, lower row (1.60 there)
B_N_Y = 5.96               # B_N to its riser, lower row
B_Y = 5.36                 # B pin, lower row
B_STUB = 0.40              # B pin from its column
GRID = 0.48
LANDING = (0.105, 0.145)   # half a Via1 Metal1 landing, long along y
LEFT = 0.33                # first strip; puts the S node on a Metal2 track
POLY_ACTIV = 0.07


class Row:
    """Drawing in row 1 coordinates; row 0 is the same drawing mirrored about the VDD rail."""

    def __init__(self, cell, upper):
        self.cell = cell
        self.upper = upper

    def y(self, value):
        return value if self.upper else HEIGHT - value

    def box(self, layer, x0, y0, x1, y1):
        self.cell.box(layer, x0, self.y(y0), x1, self.y(y1))

    def wire(self, layer, width, *points):
        self.cell.wire(layer, width, *[(x, self.y(y)) for x, y in points])

    def contact(self, x, y, metal=(0.05, 0.05)):
        self.cell.poly_contact(x, self.y(y), metal)

    def via(self, x, y):
        self.cell.via1(x, self.y(y))

    def metal(self, x0, y0, x1, y1):
        self.box("metal1", x0, y0, x1, y1)

    def pin(self, net, x0, y0, x1, y1):
        y0, y1 = sorted((self.y(y0), self.y(y1)))
        self.cell.pin(net, x0, y0, x1, y1)


# ------------------------------------------------------------------------------
# Strips
# ------------------------------------------------------------------------------

def _items(nodes, devices):
    items = []
    for index, (net, extra) in enumerate(nodes):
        items.append(f"{net}@{extra:.3f}" if extra else net)
        if index < len(devices):
            items.append(devices[index])
    return items


def pair(place, upper, nodes, n_devices, p_devices, device=None, x=None, left=None):
    """NMOS and PMOS strips of one row, gates lined up, with device's gate at x or the Activ from left.

    nodes holds (NMOS net, PMOS net, least), least being the distance that
    the node keeps from the gates beside it; a node is widened where it
    would come closer, and on the side whose gates would run ahead.
    """
    n_band, p_band = ("n1", "p1") if upper else ("n0", "p0")
    n_nodes = [[net, 0.0] for net, _, _ in nodes]
    p_nodes = [[net, 0.0] for _, net, _ in nodes]
    for _ in range(4 * len(nodes)):
        planned = {}
        changed = False
        for band, own, devices in ((n_band, n_nodes, n_devices), (p_band, p_nodes, p_devices)):
            placed_nodes, gates = place.plan(band, 0.0, _items(own, devices))
            planned[band] = gates
            for index, (_, _, least) in enumerate(nodes):
                beside = [gate for gate in gates[max(index - 1, 0):index + 1]]
                short = max([least - abs(placed_nodes[index].x - gate.x) for gate in beside] + [0.0])
                if short > 1e-6:
                    own[index][1] = round(own[index][1] + 2 * short, 4)
                    changed = True
        if changed:
            continue
        ahead = [(index, n.x - p.x) for index, (n, p) in enumerate(zip(planned[n_band], planned[p_band]))
                 if abs(n.x - p.x) > 1e-6]
        if not ahead:
            break
        index, shift = ahead[0]
        behind = p_nodes if shift > 0 else n_nodes
        behind[index][1] = round(behind[index][1] + abs(shift), 4)
    else:
        raise strip.StripError(f"{NAME}: gates of {n_devices} do not line up")
    n_gates = planned[n_band]
    if left is not None:
        offset = left - min(strip.Strip(band, *place.plan(band, 0.0, _items(own, devices))).left
                            for band, own, devices in ((n_band, n_nodes, n_devices), (p_band, p_nodes, p_devices)))
    else:
        offset = x - dict((gate.device, gate.x) for gate in n_gates)[device]
    return (place.strip(n_band, offset, _items(n_nodes, n_devices)),
            place.strip(p_band, offset, _items(p_nodes, p_devices)))


def rails(cell, run, net):
    """Contact pads of a strip's supply nodes down or up to their rail."""
    rail = {"VSS": 0.0 if run.band == "n0" else HEIGHT, "VDD": RAIL_Y}[net]
    for node in run.nodes:
        if node.net == net and node.contacted:
            x0, y0, x1, y1 = node.pad()
            cell.metal(x0, min(y0, rail), x1, max(y1, rail))


def spacing(cell, what, left, right, least):
    if right - left < least - 1e-6:
        raise strip.StripError(f"{cell.name}: {what} is {right - left:.3f} um, less than {least} um")


# ------------------------------------------------------------------------------
# Transmission-gate pairs
# ------------------------------------------------------------------------------

def tg_pair(row, a, b, left=None, right=None):
    """Wiring of two transmission gates L [a] M [b] R stacked NMOS over PMOS.

    The a column's NMOS gate (G1) reaches the b column's PMOS gate through a
    Metal1 wire, the a column's PMOS gate (G2) reaches the b column's NMOS
    gate through a poly Z, and M crosses G1 in poly and G2 in Metal1. The
    outer wires of L and R are drawn at the given x, jogged off their nodes.
    """
    m = (a + b) / 2

    for x, node_x in (left or (None, None), right or (None, None)):
        if x is None:
            continue
        row.wire("metal1", 0.16, (x, P_PAD), (x, N_PAD))
        for y in (P_PAD, N_PAD):
            row.metal(min(x, node_x) - 0.08, y - 0.08, max(x, node_x) + 0.08, y + 0.08)

    # G2: poly Z
    row.box("gatpoly", a - HALF, P_PAD, a + HALF, Z_POLY + HALF)
    row.box("gatpoly", a - HALF, Z_POLY - HALF, b + HALF, Z_POLY + HALF)
    row.box("gatpoly", b - HALF, Z_POLY - HALF, b + HALF, N_PAD)

    # G1: poly pads on both columns, Metal1 between them
    row.box("gatpoly", a - HALF, G1_WIRE, a + HALF, N_PAD)
    row.contact(a, G1_WIRE)
    row.box("gatpoly", b - HALF, P_PAD, b + HALF, PAD_B)
    row.contact(b, PAD_B)
    row.wire("metal1", 0.16, (a, G1_WIRE), (b, G1_WIRE), (b, PAD_B))

    # M: Metal1 from each contact row to its pad, poly between the pads
    row.contact(m, M_HIGH)
    row.contact(m, M_LOW)
    row.box("gatpoly", m - HALF, M_LOW, m + HALF, M_HIGH)
    row.wire("metal1", 0.26, (m, N_PAD), (m, M_HIGH))
    row.wire("metal1", 0.16, (m, P_PAD), (m, M_LOW))
    return m


def through(cell, x, upper_from, lower_to):
    """Poly column through the VDD rail, with the n-tap opened under it."""
    column(cell, x, HEIGHT - lower_to, upper_from)
    cell.tap_gap(x)


def on_grid(x, low=None, high=None):
    """Metal2 track nearest x, within low and high where they are given."""
    tracks = [index * GRID for index in range(int((low if low is not None else x - GRID) / GRID) - 1,
                                              int((high if high is not None else x + GRID) / GRID) + 2)]
    inside = [track for track in tracks if (low is None or track >= low - 1e-6) and (high is None or track <= high + 1e-6)]
    if not inside:
        raise strip.StripError(f"{NAME}: no Metal2 track between {low:.3f} and {high:.3f} um")
    return min(inside, key=lambda track: abs(track - x))


# ------------------------------------------------------------------------------
# Recipe
# ------------------------------------------------------------------------------

# widest devices the floorplan draws: a pair's PMOS must stay off the PAD_B
# pad and its NMOS off the upper jumper pad, and an inverter beside a pair
# keeps one contact row, as drawn and checked
WIDEST = {
    ("MN2", "MN3", "MN6", "MN7", "MN9", "MN10"): 0.30,
    ("MP2", "MP3", "MP6", "MP7", "MP9", "MP10"): 0.30,
    ("MN0", "MN1", "MN4", "MN5"): 0.42,
    ("MP0", "MP1", "MP4", "MP5"): 0.42,
    ("MN8",): 0.55,
    ("MP8",): 0.84,
}


def widths_drawn(cell, devices):
    for names, widest in WIDEST.items():
        for name in names:
            if devices[name].w > widest + 1e-9:
                raise strip.StripError(f"{cell.name}: {name} is {devices[name].w} um wide, more than the "
                                       f"{widest} um that the floorplan draws")


def draw(cell):
    place = strip.Placer(cell)
    widths_drawn(cell, place.devices)
    low, high = Row(cell, False), Row(cell, True)

    # row 1: S and CI inverters, sharing their supply node
    t1n, t1p = pair(place, True, [("S", "S", 0), ("VSS", "VDD", SUPPLY), ("CI_N", "CI_N", 0)],
                    ["MN8", "MN5"], ["MP8", "MP5"], left=LEFT)
    s_col, sa = t1n.gate("MN8").x, t1n.gate("MN5").x

    # row 0: sum mux and H_N inverter, the sum's a column under CI
    b1n, b1p = pair(place, False, [("H", "H", 0), ("S_N", "S_N", WIDE), ("H_N", "H_N", WIDE), ("VSS", "VDD", 0)],
                    ["MN6", "MN7", "MN4"], ["MP6", "MP7", "MP4"], "MN6", sa)
    sb, h_col = b1n.gate("MN7").x, b1n.gate("MN4").x

    # row 1: carry mux and XNOR sharing A, then the A inverter; the carry's a
    # column is the H_N inverter's gate, carried through the rail
    t2n, t2p = pair(place, True, [("CI", "CI", 0), ("CO", "CO", WIDE), ("A", "A", SHARED), ("H", "H", WIDE),
                                  ("A_N", "A_N", BESIDE), ("VSS", "VDD", 0)],
                    ["MN10", "MN9", "MN2", "MN3", "MN0"], ["MP10", "MP9", "MP2", "MP3", "MP0"], "MN10", h_col)
    col2, col3, col4, col5 = (t2n.gate(name).x for name in ("MN9", "MN2", "MN3", "MN0"))

    # row 0: B inverter under the XNOR's b column
    b2n, b2p = pair(place, False, [("B_N", "B_N", 0), ("VSS", "VDD", 0)], ["MN1"], ["MP1"], "MN1", col4)
    place.check_all_placed()

    # risers clear of the Activ they pass
    for what, x, left_edge, right_edge in (
            ("S_N riser", s_col, None, b1n.left),
            ("CI_N riser", sb, t1n.right, t2n.left),
            ("H_N riser", col2, b1n.right, b2n.left),
            ("B_N riser", col3, b1n.right, b2n.left)):
        if left_edge is not None:
            spacing(cell, f"{what} from the Activ on its left", left_edge, x - HALF, POLY_ACTIV)
        spacing(cell, f"{what} from the Activ on its right", x + HALF, right_edge, POLY_ACTIV)
    spacing(cell, "right Activ margin", max(t2n.right, t2p.right, b2n.right, b2p.right), cell.width, 0.11)

    for run, net in ((t1n, "VSS"), (t1p, "VDD"), (t2n, "VSS"), (t2p, "VDD"),
                     (b1n, "VSS"), (b1p, "VDD"), (b2n, "VSS"), (b2p, "VDD")):
        rails(cell, run, net)

    # inverter gates, NMOS to PMOS
    for row, x in ((high, s_col), (high, sa), (high, col5), (low, h_col), (low, col4)):
        row.box("gatpoly", x - HALF, P_PAD, x + HALF, N_PAD)

    # ------------------------------------------------------------------------------
    # Row 1: S and CI inverters
    # ------------------------------------------------------------------------------
    s_node = t1n.node("S").x
    high.wire("metal1", 0.26, (s_node, P_PAD), (s_node, N_PAD))
    high.pin("S", s_node - LANDING[0], 5.0, s_node + LANDING[0], 6.4)
    ci_n = t1n.node("CI_N").x
    high.wire("metal1", 0.16, (ci_n, P_PAD), (ci_n, N_PAD))
    high.wire("metal1", 0.16, (ci_n, CI_N_Y), (sb, CI_N_Y))
    high.contact(sb, CI_N_Y, (0.05, 0.0))
    cell.text("CI_N", ci_n, 6.3)

    # S_N rises from the sum's exit in row 0 to the S inverter, CI falls from
    # its inverter to the sum's a column, CI_N falls to the sum's b column
    through(cell, s_col, P_GATE_END, M_EXIT - HALF)
    through(cell, sa, P_GATE_END, P_GATE_END)
    through(cell, sb, CI_N_Y, P_GATE_END)

    # ------------------------------------------------------------------------------
    # Row 1: carry mux, XNOR and A inverter
    # ------------------------------------------------------------------------------
    ci_wire = h_col - JOG
    carry_m = tg_pair(high, h_col, col2, left=(h_col - JOG, t2n.node("CI").x))
    a_node = t2n.node("A").x
    high.wire("metal1", 0.16, (a_node, P_PAD), (a_node, N_PAD))
    xnor_m = tg_pair(high, col3, col4, right=(col4 + JOG, t2n.node("A_N").x))
    cell.text("H", xnor_m, 6.75)

    # H from the XNOR's middle to the carry's b column, under A
    high.box("gatpoly", col2 - HALF, M_EXIT - HALF, xnor_m, M_EXIT + HALF)

    # CI: poly from its column over the CI_N riser, then Metal1 to the carry
    high.box("gatpoly", sa - HALF, CI_Y - HALF, ci_wire, CI_Y + HALF)
    high.contact(ci_wire, CI_Y, (0.05, 0.05))
    ci_pin = on_grid(ci_wire, ci_n + 0.08 + 0.18 + LANDING[0], carry_m - 0.13 - 0.18 - LANDING[0])
    high.pin("CI", min(ci_pin - LANDING[0], ci_wire - 0.13), CI_Y - 0.145, max(ci_pin + LANDING[0], ci_wire + 0.13),
             CI_Y + 0.145)

    # CO on the carry's middle, above its upper pad
    co_pin = on_grid(carry_m, t2n.node("CI").x + 0.13 + 0.18 + LANDING[0], a_node - 0.13 - 0.18 - LANDING[0])
    high.pin("CO", min(co_pin - LANDING[0], carry_m - 0.13), M_HIGH + 0.05, max(co_pin + LANDING[0], carry_m + 0.13),
             N_PAD)

    # A: pin beside its node, Metal2 over the XNOR to the A inverter's gate,
    # kept off the pin's landing
    a_pin = on_grid(a_node, col2 + 0.13 + 0.18 + LANDING[0], xnor_m - 0.08 - 0.18 - LANDING[0])
    high.pin("A", min(a_pin - LANDING[0], a_node - 0.08), P_PAD - 0.13, max(a_pin + LANDING[0], a_node + 0.08),
             A_PIN_Y + 0.145)
    high.via(a_node, A_Y)
    high.contact(col5, A_Y, (0.0, 0.05))
    high.via(col5, A_Y)
    high.metal(col5 - LANDING[0], A_Y - 0.215, col5 + LANDING[0], A_Y + 0.215)
    high.wire("metal2", 0.20, (a_node, A_Y), (col5, A_Y))
    cell.text("A_N", col4 + JOG, 5.8)

    # H and H_N fall to row 0, B_N and B rise from it
    through(cell, h_col, P_GATE_END, P_GATE_END)
    through(cell, col2, P_PAD, H_N_Y)
    through(cell, col3, P_PAD, B_N_Y)
    through(cell, col4, P_PAD, P_GATE_END)

    # ------------------------------------------------------------------------------
    # Row 0: sum mux and H_N inverter
    # ------------------------------------------------------------------------------
    sum_m = tg_pair(low, sa, sb, left=(sa - JOG, b1n.node("H").x), right=(sb + JOG, b1n.node("H_N").x))
    low.box("gatpoly", s_col - HALF, M_EXIT - HALF, sum_m, M_EXIT + HALF)
    cell.text("S_N", sum_m, HEIGHT - 6.75)
    cell.text("H_N", sb + JOG, HEIGHT - 6.3)

    # H_N across the inverter's gate to its riser
    low.wire("metal1", 0.16, (sb + JOG, H_N_Y), (col2, H_N_Y))
    low.contact(col2, H_N_Y, (0.05, 0.0))

    # H from the inverter's gate back over the sum in Metal2
    low.contact(h_col, H_Y, (0.0, 0.05))
    low.via(h_col, H_Y)
    low.metal(h_col - LANDING[0], H_Y - 0.215, h_col + LANDING[0], H_Y + 0.215)
    low.via(sa - JOG, H_Y)
    low.wire("metal2", 0.20, (sa - JOG, H_Y), (h_col, H_Y))

    # ------------------------------------------------------------------------------
    # Row 0: B inverter
    # ------------------------------------------------------------------------------
    b_n = b2n.node("B_N").x
    low.wire("metal1", 0.16, (b_n, P_PAD), (b_n, N_PAD))
    low.wire("metal1", 0.16, (b_n, B_N_Y), (col3, B_N_Y))
    low.contact(col3, B_N_Y, (0.05, 0.0))
    cell.text("B_N", b_n, HEIGHT - 6.3)

    # B pin on a stub right of its column, clear of B_N
    b_pin = on_grid(col4 + B_STUB)
    low.box("gatpoly", col4, B_Y - HALF, b_pin, B_Y + HALF)
    low.contact(b_pin, B_Y, (0.05, 0.0))
    low.pin("B", b_pin - 0.13, B_Y - 0.175, b_pin + 0.13, B_Y + 0.175)

