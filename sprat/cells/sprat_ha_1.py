# ------------------------------------------------------------------------------
# sprat_ha_1.py: placement recipe of the static half adder
# ------------------------------------------------------------------------------
from sprat import strip
from sprat.cells.wiring import HALF, TRACK, column, jog, track

NAME = "sprat_ha_1"

PAD       = 0.13           # half a contact pad
LANDING   = (0.145, 0.105) # half a Via1 landing
RAIL_Y    = 3.78

# Strip starts. The PMOS Activ keeps 0.11 from the sides, not 0.105, since
# pSD overhangs the frame by 0.07 and must enclose it by 0.18.
ROW0_LEFT  = 0.29
ROW0_RIGHT = 2.86
ROW1_X     = 0.11

# lower row levels
CHANNEL_Y = 0.285          # A and B bars between the p-tap and the NMOS
N3_Y      = 1.02
HOP_Y     = 1.25
B0_Y      = 1.38
CO_N_Y    = 1.74
N1_Y      = 2.08
P1_Y      = 2.42
HOP_X     = 2.87
N1_RISER  = 0.155
N1_CUT    = 0.24

# upper row levels
P2_Y      = 5.14
N1_UP_Y   = 5.48
S_Y       = 5.82
B1_Y      = 6.16
B_EXIT_Y  = 6.365
B_PIN_Y   = 6.40
N2_Y      = 6.50

# poly under the middle rail
JOG_Y     = 3.725
N1_JOG_Y  = 4.035

# Metal2 grid lines of the pins
A_PIN, B_PIN, S_PIN, CO_PIN = 3.84, 3.84, 3.84, 4.32


def leg(cell, x0, x1, y0, y1):
    cell.metal(x0, min(y0, y1), x1, max(y0, y1))


def cut(cell, x, y, along="x"):
    """Poly contact whose Metal1 pad is stretched only along one axis."""
    cell.poly_contact(x, y, metal=(0.05, 0) if along == "x" else (0, 0.05))


def pin_cut(cell, x, y):
    """Poly contact bare of Metal1, for a pin drawn over it."""
    cell.poly(x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    cell.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def to_rail(cell, node, rail_y):
    x0, y0, x1, y1 = node.pad()
    cell.metal(x0, min(y0, rail_y), x1, max(y1, rail_y))


def inner_leg(node):
    """x extent of a 0.16 um leg on the left edge of a node's pad."""
    return node.x - PAD, node.x - PAD + 2 * TRACK


def outer_leg(node):
    """x extent of a 0.16 um leg on the right edge of a node's pad."""
    return node.x + PAD - 2 * TRACK, node.x + PAD


# ------------------------------------------------------------------------------
# Recipe
# ------------------------------------------------------------------------------

def draw(cell):
    place = strip.Placer(cell)

    # NOR and NAND pull-ups over the NAND and NOR pull-downs, CO inverter last
    p0l = place.strip("p0", ROW0_LEFT, ["N1", "MP1/2", "P1", "MP0/2", "VDD", "MP0/2", "P1", "MP1/2", "N1"])
    n0l = place.strip("n0", ROW0_LEFT, ["CO_N", "MN6/2", "N3", "MN5/2", "VSS", "MN5/2", "N3", "MN6/2", "CO_N"])
    p0r = place.strip("p0", ROW0_RIGHT, ["VDD", "MP6", "CO_N", "MP5", "VDD", "MP7", "CO"])
    n0r = place.strip("n0", ROW0_RIGHT, ["VSS", "MN1", "N1", "MN0", "VSS", "MN7", "CO"])

    # AOI21 in the upper row
    p1 = place.strip("p1", ROW1_X, ["S", "MP4/2", "P2", "MP3/2", "VDD", "MP2/2", "P2", "MP2/2", "VDD",
                                    "MP3/2", "P2", "MP4/2", "S"])
    n1 = place.strip("n1", ROW1_X, ["VSS", "MN4", "S", "MN3/2", "N2", "MN2/2", "VSS", "MN2/2", "N2",
                                    "MN3/2", "S"])
    place.check_all_placed()

    # supply contacts onto the rails
    for band, rail_y in ((n0l, 0.0), (n0r, 0.0), (p0l, RAIL_Y), (p0r, RAIL_Y), (p1, RAIL_Y),
                         (n1, cell.height)):
        for node in band.nodes:
            if node.contacted and node.net in ("VSS", "VDD"):
                to_rail(cell, node, rail_y)

    lower_row(cell, n0l, p0l, n0r, p0r)
    upper_row(cell, n1, p1)
    rail_crossings(cell, p0l, p0r, p1)


def lower_row(cell, n0l, p0l, n0r, p0r):
    for nmos, pmos in ((n0l, p0l), (n0r, p0r)):
        for low, high in zip(nmos.gates, pmos.gates):
            column(cell, low.x, low.y1, high.y0)

    # A and B bars under the NMOS
    b_outer, a_inner, a_second, b_second = (gate.x for gate in n0l.gates)
    b_nor = n0r.gate("MN1").x
    for left, right in ((a_inner, a_second), (b_second, b_nor)):
        jog(cell, left, right, CHANNEL_Y)

    # P1 and N3 pairs
    p1_nodes = (p0l.node("P1", 0), p0l.node("P1", 1))
    n3_nodes = (n0l.node("N3", 0), n0l.node("N3", 1))
    for node in p1_nodes:
        leg(cell, node.x - PAD, node.x + PAD, P1_Y - TRACK, node.pad()[1])
    track(cell, P1_Y, p1_nodes[0].x - PAD, p1_nodes[1].x + PAD)
    for node in n3_nodes:
        leg(cell, node.x - PAD, node.x + PAD, node.pad()[3], N3_Y + TRACK)
    track(cell, N3_Y, n3_nodes[0].x - PAD, n3_nodes[1].x + PAD)

    # N1: the PMOS drains reach the riser over CO_N, and the NMOS drain
    # below it through a poly hop
    for node in (p0l.node("N1", 0), p0l.node("N1", 1)):
        leg(cell, node.x - PAD, node.x + PAD, N1_Y - TRACK, node.pad()[1])
    cut(cell, N1_CUT, N1_Y)
    cut(cell, HOP_X, N1_Y)
    track(cell, N1_Y, N1_CUT - PAD, HOP_X + PAD)
    column(cell, HOP_X, HOP_Y, N1_Y)
    cut(cell, HOP_X, HOP_Y, "y")
    drain = n0r.node("N1")
    left, right = inner_leg(drain)
    track(cell, HOP_Y, HOP_X - TRACK, right)
    leg(cell, left, right, drain.pad()[3], HOP_Y + TRACK)
    cell.text("N1", (N1_CUT + p0l.node("N1", 0).x) / 2, N1_Y)

    # CO_N loop round the NAND pull-down, out to the PMOS drain and the
    # inverter gate. Its NMOS legs hug the outer edges of their pads to make
    # room for the B link inside and the N1 hop outside.
    first, last = n0l.node("CO_N", 0), n0l.node("CO_N", 1)
    leg(cell, *inner_leg(first), first.pad()[3], CO_N_Y)
    leg(cell, *outer_leg(last), last.pad()[3], CO_N_Y)
    drain = p0r.node("CO_N")
    leg(cell, drain.x - PAD, drain.x + PAD, CO_N_Y, drain.pad()[1])
    inverter_cut = p0r.gate("MP7").x - 0.09
    cut(cell, inverter_cut, CO_N_Y)
    track(cell, CO_N_Y, first.x - PAD, inverter_cut + PAD)
    cell.text("CO_N", (drain.x + inverter_cut) / 2, CO_N_Y)

    # B link inside the CO_N loop
    left_cut, right_cut = b_outer + 0.085, b_second - 0.085
    cut(cell, left_cut, B0_Y)
    cut(cell, right_cut, B0_Y)
    track(cell, B0_Y, left_cut - PAD, right_cut + PAD)

    # A pin beside the NAND's A column
    a_cut = n0r.gate("MN0").x + 0.115
    pin_cut(cell, a_cut, HOP_Y)
    cell.pin("A", A_PIN - LANDING[1], 1.0, a_cut + 0.08, 1.45)

    # CO strap and pin
    co_n, co_p = n0r.node("CO"), p0r.node("CO")
    left, right = outer_leg(co_n)
    cell.metal(left, co_n.pad()[1], right, co_p.pad()[3])
    cell.pin("CO", CO_PIN - LANDING[1], 2.20, right, 2.50)


def upper_row(cell, n1, p1):
    for low, high in zip(p1.gates, n1.gates):
        column(cell, low.x, low.y1, high.y0)
    stub = p1.gates[-1]
    column(cell, stub.x, stub.y1, N1_UP_Y)

    # P2 comb and N2 pair
    p2 = [node for node in p1.nodes if node.net == "P2"]
    for node in p2:
        leg(cell, node.x - PAD, node.x + PAD, node.pad()[3], P2_Y + TRACK)
    track(cell, P2_Y, p2[0].x - PAD, p2[-1].x + PAD)
    n2 = [node for node in n1.nodes if node.net == "N2"]
    for node in n2:
        leg(cell, node.x - PAD, node.x + PAD, N2_Y - TRACK, node.pad()[1])
    track(cell, N2_Y, n2[0].x - PAD, n2[-1].x + PAD)

    # N1 from the MN4 column to the right MP4 gate
    left_cut, right_cut = p1.gates[0].x + 0.09, stub.x - 0.085
    cut(cell, left_cut, N1_UP_Y)
    cut(cell, right_cut, N1_UP_Y)
    track(cell, N1_UP_Y, left_cut - PAD, right_cut + PAD)
    cell.text("N1", (left_cut + right_cut) / 2, N1_UP_Y)

    # S: both PMOS ends and both NMOS drains on one track, each leg on the
    # outer edge of its pad
    s_left, s_right = p1.nodes[0], p1.nodes[-1]
    s_first, s_last = [node for node in n1.nodes if node.net == "S"]
    leg(cell, *inner_leg(s_left), s_left.pad()[3], S_Y + TRACK)
    leg(cell, *outer_leg(s_right), s_right.pad()[3], S_Y + TRACK)
    leg(cell, *inner_leg(s_first), S_Y - TRACK, s_first.pad()[1])
    leg(cell, *outer_leg(s_last), S_Y - TRACK, s_last.pad()[1])
    track(cell, S_Y, s_left.x - PAD, s_right.x + PAD)
    cell.pin("S", outer_leg(s_right)[0], S_Y - 0.13, S_PIN + LANDING[0], S_Y + 0.13)

    # B link between the MN3 columns, and out under the S leg to its pin
    b_left, b_right = n1.gate("MN3").x, n1.gates[-1].x
    left_cut, right_cut = b_left + 0.085, b_right - 0.085
    cut(cell, left_cut, B1_Y)
    cut(cell, right_cut, B1_Y)
    track(cell, B1_Y, left_cut - PAD, right_cut + PAD)
    cell.poly(b_right - HALF, B_EXIT_Y - HALF, B_PIN + 0.15, B_EXIT_Y + HALF)
    pin_cut(cell, B_PIN, B_PIN_Y)
    cell.pin("B", B_PIN - LANDING[0], B_PIN_Y - 0.14, B_PIN + LANDING[0], B_PIN_Y + 0.19)


def rail_crossings(cell, p0l, p0r, p1):
    """N1, B and A into the upper row, in poly under the middle rail."""
    top, bottom = p0l.gates[0].y1, p1.gates[0].y0

    # N1 riser left of the lower PMOS onto MP4
    column(cell, N1_RISER, N1_Y, N1_JOG_Y + HALF)
    jog(cell, N1_RISER, p1.gates[0].x, N1_JOG_Y)

    # B from the outer MP1 onto MP3
    b_low, b_high = p0l.gates[0].x, p1.gates[1].x
    column(cell, b_low, top, JOG_Y + HALF)
    jog(cell, b_low, b_high, JOG_Y)
    column(cell, b_high, JOG_Y - HALF, bottom)

    # A bar from the inner MP0 to MP5, feeding both MP2
    a_low, a_nand = p0l.gates[2].x, p0r.gate("MP5").x
    column(cell, a_low, top, JOG_Y + HALF)
    column(cell, a_nand, top, JOG_Y + HALF)
    a_gates = (p1.gates[2].x, p1.gates[3].x)
    jog(cell, a_gates[0], a_nand, JOG_Y)
    for x in a_gates:
        column(cell, x, JOG_Y - HALF, bottom)

    # One opening from the left side to past the A bar: the n-tap right of
    # it is the only one left, and it ties the well.
    edge = a_nand + HALF + 0.07
    cell.tap_gap(edge / 2, edge / 2)
