# ------------------------------------------------------------------------------
# sprat_fa_hyb_1.py: placement recipe of the hybrid full adder
# ------------------------------------------------------------------------------
from sprat import strip
from sprat.cells.wiring import column

NAME = "sprat_fa_hyb_1"
HEIGHT = 7.56

# channel heights of a transmission-gate pair, in row 1 (row 0 is its mirror)
PAD_B = 4.85               # G1 pad on the b column, PMOS side
Z_POLY = 5.245             # G2 poly crossing from the a to the b column
M_LOW = 5.64               # lower pad of the M jumper
G1_WIRE = 6.095            # G1 Metal1 from the a to the b column
M_HIGH = 6.55              # upper pad of the M jumper
G2_STUB = 6.30             # G2 exit to the right
M_EXIT = 5.62              # M exit to the left
N_PAD, P_PAD = 6.93, 4.41  # contact rows of 0.15 um devices

JOG = 0.39                 # outer wires stand off the gate pads
WIDE = 0.22                # extra width of the middle node


class Row:
    """Drawing in row 1 coordinates; row 0 is the same drawing mirrored about the VDD rail."""

    def __init__(self, cell, upper):
        self.cell = cell
        self.upper = upper
        self.n, self.p = ("n1", "p1") if upper else ("n0", "p0")

    def y(self, value):
        return value if self.upper else HEIGHT - value

    def box(self, layer, x0, y0, x1, y1):
        self.cell.box(layer, x0, self.y(y0), x1, self.y(y1))

    def wire(self, layer, width, *points):
        self.cell.wire(layer, width, *[(x, self.y(y)) for x, y in points])

    def contact(self, x, y, metal=(0.05, 0.05)):
        self.cell.poly_contact(x, self.y(y), metal)

    def via(self, x, y, across=False):
        self.cell.via1(x, self.y(y), across)


def tg_pair(row, n, p, na, nb, jogged=(True, True)):
    """Wiring of two transmission gates L [a] M [b] R stacked NMOS over PMOS.

    The a column's NMOS gate (G1) reaches the b column's PMOS gate through a
    Metal1 wire, the a column's PMOS gate (G2) reaches the b column's NMOS
    gate through a poly Z, and M crosses G1 in poly and G2 in Metal1.
    """
    a, b = n.gate(na).x, n.gate(nb).x
    m = (a + b) / 2
    left, right = a - JOG, b + JOG

    # outer wires, jogged clear of the gate pads
    for x, node, wanted in ((left, 0, jogged[0]), (right, -1, jogged[1])):
        if not wanted:
            continue
        row.wire("metal1", 0.16, (x, P_PAD), (x, N_PAD))
        row.box("metal1", min(x, n.nodes[node].x) - 0.08, P_PAD - 0.08, max(x, n.nodes[node].x) + 0.08, P_PAD + 0.08)
        row.box("metal1", min(x, n.nodes[node].x) - 0.08, N_PAD - 0.08, max(x, n.nodes[node].x) + 0.08, N_PAD + 0.08)

    # G2: poly Z
    row.box("gatpoly", a - 0.065, P_PAD, a + 0.065, Z_POLY + 0.065)
    row.box("gatpoly", a - 0.065, Z_POLY - 0.065, b + 0.065, Z_POLY + 0.065)
    row.box("gatpoly", b - 0.065, Z_POLY - 0.065, b + 0.065, N_PAD)

    # G1: poly pads on both columns, Metal1 between them
    row.box("gatpoly", a - 0.065, G1_WIRE, a + 0.065, N_PAD)
    row.contact(a, G1_WIRE)
    row.box("gatpoly", b - 0.065, P_PAD, b + 0.065, PAD_B)
    row.contact(b, PAD_B)
    row.wire("metal1", 0.16, (a, G1_WIRE), (b, G1_WIRE), (b, PAD_B))

    # M: Metal1 from each contact row to its pad, poly between the pads
    row.contact(m, M_HIGH)
    row.contact(m, M_LOW)
    row.box("gatpoly", m - 0.065, M_LOW, m + 0.065, M_HIGH)
    row.wire("metal1", 0.26, (m, N_PAD), (m, M_HIGH))
    row.wire("metal1", 0.16, (m, P_PAD), (m, M_LOW))
    return a, b, m, left, right


def rails(cell, run, net):
    """Contact pads of a strip's supply nodes down or up to their rail."""
    rail = {"VSS": 0.0 if run.band == "n0" else HEIGHT, "VDD": 3.78}[net]
    for node in run.nodes:
        if node.net == net:
            x0, y0, x1, y1 = node.pad()
            cell.metal(x0, min(y0, rail), x1, max(y1, rail))


def draw(cell):
    place = strip.Placer(cell)
    low, high = Row(cell, False), Row(cell, True)

    # ------------------------------------------------------------------------------
    # Row 0: S inverter, then H and A inverters sharing diffusion with the XNOR
    # ------------------------------------------------------------------------------
    s_col = 0.70
    sn = place.strip("n0", s_col - 0.405, ["VSS", "MN8", "S"])
    sp = place.strip("p0", s_col - 0.405, ["VDD", "MP8", "S"])
    x0 = s_col + 0.405 + 0.26
    xn = place.strip("n0", x0, ["H_N", "MN4", "VSS", "MN0", "A_N", "MN3", f"H@{WIDE}", "MN2", "A"])
    xp = place.strip("p0", x0, ["H_N", "MP4", "VDD", "MP0", "A_N", "MP3", f"H@{WIDE}", "MP2", "A"])
    a, b, m, left, right = tg_pair(low, xn, xp, "MN3", "MN2", jogged=(False, True))
    inv_b = b + 1.175
    bn = place.strip("n0", inv_b - 0.435, ["B_N", "MN1", "VSS"])
    bp = place.strip("p0", inv_b - 0.435, ["B_N", "MP1", "VDD"])
    for run, net in ((sn, "VSS"), (sp, "VDD"), (xn, "VSS"), (xp, "VDD"), (bn, "VSS"), (bp, "VDD")):
        rails(cell, run, net)

    # S inverter: S_N column up to the sum mux in row 1, S pin on the output
    column(cell, s_col, 0.30, M_EXIT + 0.065)
    cell.tap_gap(s_col)
    s_node = sn.node("S").x
    cell.pin("S", s_node - 0.13, 0.50, s_node + 0.13, 3.28)

    # H inverter: H from Metal2, H_N out to Metal2
    h_col = xn.gate("MN4").x
    column(cell, h_col, 0.30, 3.48)
    cell.poly_contact(h_col, 1.10, (0.025, 0.065))
    cell.via1(h_col, 1.10)
    cell.metal(h_col - 0.105, 0.955, h_col + 0.105, 1.385)
    h_n = xn.node("H_N").x - 0.12
    cell.wire("metal1", 0.16, (h_n, 0.63), (h_n, 3.15))
    cell.metal(h_n - 0.08, 0.55, xn.node("H_N").x, 0.71)
    cell.metal(h_n - 0.08, 3.07, xn.node("H_N").x, 3.23)
    cell.via1(h_n, 2.6)
    cell.text("H_N", h_n, 2.0)

    # A inverter: A from Metal2 on a pad left of its column; A_N wire stays
    # on the node except beside the XNOR's G1 pad
    a_col = xn.gate("MN0").x
    column(cell, a_col, 0.30, 3.48)
    a_pad = a_col - 0.175
    cell.poly(a_pad - 0.15, 2.45, a_col, 2.75)
    cell.box("cont", a_pad - 0.08, 2.52, a_pad + 0.08, 2.68)
    cell.via1(a_pad, 2.6)
    cell.metal(a_pad - 0.105, 2.315, a_pad + 0.105, 2.745)
    a_n = xn.node("A_N").x
    cell.wire("metal1", 0.16, (a_n, 3.15), (a_n, 2.0), (left, 2.0), (left, 0.63))
    cell.metal(left - 0.08, 0.55, a_n, 0.71)
    cell.text("A_N", a_n, 2.6)

    # XNOR: H out of the upper M pad to Metal2, A on the right wire to Metal2
    m_row0, a_right0 = m, right
    cell.via1(m, HEIGHT - M_HIGH)
    cell.text("H", m, HEIGHT - M_HIGH)
    cell.via1(right, 2.2)

    # B inverter: B_N from the G1 pad, B from the G2 stub and the B pin
    b_n = bn.node("B_N").x
    cell.wire("metal1", 0.16, (b_n, 0.63), (b_n, 3.15))
    cell.text("B_N", b_n, 2.0)
    exit_x = b + 0.78
    low.box("gatpoly", b, PAD_B - 0.065, exit_x, PAD_B + 0.065)
    low.contact(exit_x, PAD_B)
    cell.metal(exit_x, HEIGHT - PAD_B - 0.08, b_n, HEIGHT - PAD_B + 0.08)
    low.box("gatpoly", b, G2_STUB - 0.065, inv_b + 0.065, G2_STUB + 0.065)
    column(cell, inv_b, 0.30, 3.48)
    b_pad = inv_b + 0.115
    cell.poly(inv_b - 0.05, 1.85, b_pad + 0.15, 2.15)
    cell.box("cont", b_pad - 0.08, 1.92, b_pad + 0.08, 2.08)
    cell.pin("B", b_n + 0.26, 1.895, b_pad + 0.42, 2.105)

    # ------------------------------------------------------------------------------
    # Row 1: sum mux, CI inverter, carry mux
    # ------------------------------------------------------------------------------
    a_sum = s_col + 0.57
    un = place.strip("n1", a_sum - 0.435, ["H", "MN6", f"S_N@{WIDE}", "MN7", "H_N"])
    up = place.strip("p1", a_sum - 0.435, ["H", "MP6", f"S_N@{WIDE}", "MP7", "H_N"])
    a, b, m, left, right = tg_pair(high, un, up, "MN6", "MN7")
    cell.poly(s_col - 0.065, M_EXIT - 0.065, m, M_EXIT + 0.065)
    cell.text("S_N", m, 5.0)
    sum_left, sum_right = left, right
    cell.via1(right, 5.4)

    # CI inverter: CI_N from the sum's G1 pad, CI from its G2 stub
    inv_ci = b + 1.175
    cn = place.strip("n1", inv_ci - 0.435, ["CI_N", "MN5", "VSS"])
    cp = place.strip("p1", inv_ci - 0.435, ["CI_N", "MP5", "VDD"])
    rails(cell, cn, "VSS")
    rails(cell, cp, "VDD")
    ci_n = cn.node("CI_N").x
    cell.wire("metal1", 0.16, (ci_n, P_PAD), (ci_n, N_PAD))
    cell.text("CI_N", ci_n, 5.8)
    exit_x = b + 0.78
    cell.poly(b, PAD_B - 0.065, exit_x, PAD_B + 0.065)
    cell.poly_contact(exit_x, PAD_B)
    cell.metal(exit_x, PAD_B - 0.08, ci_n, PAD_B + 0.08)
    cell.poly(b, G2_STUB - 0.065, inv_ci, G2_STUB + 0.065)
    column(cell, inv_ci, 4.08, 7.26)

    # carry mux: CI on the left wire from the CI column, which also holds the CI pin
    a_carry = inv_ci + 1.17
    kn = place.strip("n1", a_carry - 0.435, ["CI", "MN10", f"CO@{WIDE}", "MN9", "A"])
    kp = place.strip("p1", a_carry - 0.435, ["CI", "MP10", f"CO@{WIDE}", "MP9", "A"])
    a, b, m, left, right = tg_pair(high, kn, kp, "MN10", "MN9")
    ci_pad = inv_ci + 0.105
    cell.poly(inv_ci, 5.35, ci_pad + 0.15, 5.65)
    cell.box("cont", ci_pad - 0.08, 5.42, ci_pad + 0.08, 5.58)
    cell.pin("CI", ci_pad - 0.13, 5.395, left + 0.08, 5.605)
    cell.pin("CO", m - 0.105, 5.16, m + 0.105, M_LOW - 0.13)
    cell.pin("A", right - 0.08, 5.395, right + 0.32, 5.605)
    cell.via1(right, 4.40)

    # H_N and H of the carry gates to Metal2
    pad_x = b + 0.755
    cell.poly(b, PAD_B - 0.065, pad_x, PAD_B + 0.065)
    cell.poly_contact(pad_x, PAD_B, (0.025, 0.065))
    cell.via1(pad_x, PAD_B)
    cell.metal(pad_x - 0.105, PAD_B - 0.145, pad_x + 0.105, PAD_B + 0.285)
    cell.poly(b, G2_STUB - 0.065, pad_x, G2_STUB + 0.065)
    cell.poly_contact(pad_x, G2_STUB, (0.025, 0.065))
    cell.via1(pad_x, G2_STUB)
    cell.metal(pad_x - 0.105, G2_STUB - 0.145, pad_x + 0.105, G2_STUB + 0.285)

    # ------------------------------------------------------------------------------
    # Metal2: H, H_N and A between the rows
    # ------------------------------------------------------------------------------
    # Metal2 stays clear of the pins' landings: H rises left of the S pin and
    # H_N crosses row 1 below the CI, CO and A pins
    h_riser, h_top, h_n_track = 0.40, 6.6, 4.88
    cell.via1(h_riser, 5.0)
    cell.wire("metal1", 0.16, (h_riser, 5.0), (sum_left, 5.0))
    cell.wire("metal2", 0.20, (m_row0, 1.05), (h_riser, 1.05), (h_riser, h_top), (pad_x, h_top), (pad_x, G2_STUB))
    cell.wire("metal2", 0.20, (h_n, 2.6), (h_n, h_n_track), (pad_x, h_n_track), (pad_x, PAD_B))
    cell.wire("metal2", 0.20, (sum_right, h_n_track), (sum_right, 5.4))
    cell.wire("metal2", 0.20, (a_pad, 2.6), (a_pad, 3.78), (right, 3.78), (right, 4.40))
    cell.wire("metal2", 0.20, (a_right0, 2.2), (a_right0, 3.78))
    place.check_all_placed()
