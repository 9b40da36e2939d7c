# ------------------------------------------------------------------------------
# sprat_fa_mirror_1.py: placement recipe of the 28T mirror adder
# ------------------------------------------------------------------------------
from sprat import strip
from sprat.cells.wiring import HALF, TRACK, column, jog, track

NAME = "sprat_fa_mirror_1"

PAD       = 0.13           # half a contact pad
OFFSET    = 0.085          # poly pad flush with one side of its column
SPACE     = 0.18           # Metal1 space
POLY_GAP  = 0.07           # poly over field to Activ
ASIDE     = 0.09           # series gates stepping clear of the B pad

# Strip starts. The lower PMOS starts 0.15 to the right so that its CI gate
# lines up with the NMOS one; its shorter pitch leaves the other columns to
# jog inside their poly pads.
N0_X      = 0.15
P0_X      = 0.30
ROW1_X    = 0.15

# lower row levels
N1_Y      = 1.02
B0_Y      = 1.40
A0_Y      = 1.84
CO_N_P_Y  = 2.40
P1_Y      = 2.76
CO_N_CUT  = 1.12
CO_PIN_Y  = 1.60

# upper row levels
P3_Y      = 4.80
S_N_Y     = 5.20
CI1_Y     = 5.14
B1_Y      = 5.60
A1_Y      = 6.06
N3_Y      = 6.54
S_N_RISER = 3.38
CI_JOG    = 6.015
A_JOG     = 5.065

# poly jogs under the middle rail
RAIL_Y    = 3.78

# Metal2 grid lines of the pins
A_PIN, B_PIN, CI_PIN, CO_PIN, S_PIN = 0.96, 1.92, 2.40, 3.84, 4.32
LANDING = (0.145, 0.105)   # half a Via1 landing


def drop(cell, node, y):
    """Metal1 from a node's contacts to a track at y."""
    ys = node.contacts + [y]
    cell.metal(node.x - TRACK, min(ys), node.x + TRACK, max(ys))


def join_pair(cell, band, net, y):
    """The two contacted nodes of net in a strip, dropped onto one track at y."""
    first, second = band.node(net, 0), band.node(net, 1)
    drop(cell, first, y)
    drop(cell, second, y)
    track(cell, y, first.x - TRACK, second.x + TRACK)


def cut(cell, x, y, along="x"):
    """Poly contact whose Metal1 pad is stretched only along one axis."""
    cell.poly_contact(x, y, metal=(0.05, 0) if along == "x" else (0, 0.05))


def to_rail(cell, node, rail_y):
    x0, y0, x1, y1 = node.pad()
    cell.metal(x0, min(y0, rail_y), x1, max(y1, rail_y))


def gate_x(band, device):
    return band.gate(device).x


# ------------------------------------------------------------------------------
# Recipe
# ------------------------------------------------------------------------------

def draw(cell):
    place = strip.Placer(cell)

    # carry stage and CO inverter in the lower row
    n0 = place.strip("n0", N0_X, ["N1", "MN0", "VSS", "MN1", "N1", "MN2", "CO_N", "MN4", "~N2",
                                  "MN3", "VSS", "MN12", "CO"])
    p0 = place.strip("p0", P0_X, ["P1", "MP0", "VDD", "MP1", "P1", "MP2", "CO_N", "MP4", "~P2",
                                  "MP3", "VDD", "MP12", "CO"])

    # sum stage and S inverter in the upper row
    n1 = place.strip("n1", ROW1_X, ["VSS", "MN5", "N3", "MN6", "VSS", "MN7", "N3", "MN8", "S_N",
                                    "MN11", "~N5", "MN10", "~N4", "MN9", "VSS", "MN13", "S"])
    p1 = place.strip("p1", ROW1_X, ["VDD", "MP5", "P3", "MP6", "VDD", "MP7", "P3", "MP8", "S_N",
                                    "MP11", "~P5", "MP10", "~P4", "MP9", "VDD", "MP13", "S"])
    place.check_all_placed()

    # supply contacts onto the rails
    rail = cell.table["vdd_rail_y"]
    for band, rail_y in ((n0, 0.0), (p0, rail), (p1, rail), (n1, cell.height)):
        for node in band.nodes:
            if node.contacted and node.net in ("VSS", "VDD"):
                to_rail(cell, node, rail_y)

    lower_row(cell, n0, p0)
    upper_row(cell, n1, p1)
    rail_crossings(cell, p0, p1)


def lower_row(cell, n0, p0):
    top, bottom = n0.gate("MN0").y1, p0.gate("MP0").y0

    # N1 and P1 pairs
    join_pair(cell, n0, "N1", N1_Y)
    join_pair(cell, p0, "P1", P1_Y)

    # CO_N from both drains onto the inverter gate
    inverter_n, inverter_p = gate_x(n0, "MN12"), gate_x(p0, "MP12")
    inverter_cut = (inverter_n + inverter_p) / 2
    drain_n, drain_p = n0.node("CO_N"), p0.node("CO_N")
    drop(cell, drain_n, N1_Y)
    track(cell, N1_Y, drain_n.x - TRACK, inverter_n + TRACK)
    cut(cell, inverter_n, CO_N_CUT, "y")
    drop(cell, drain_p, CO_N_P_Y)
    track(cell, CO_N_P_Y, drain_p.x - TRACK, inverter_cut)
    cut(cell, inverter_cut, CO_N_P_Y)
    column(cell, inverter_n, n0.gate("MN12").y1, CO_N_P_Y)
    column(cell, inverter_p, CO_N_P_Y, p0.gate("MP12").y0)
    cell.text("CO_N", (drain_n.x + inverter_n) / 2, N1_Y)

    # A and B gates, each column jogging from its NMOS to its PMOS place
    # inside its poly pad; the pads of the series pair stand outward
    x = {device: gate_x(n0 if device.startswith("MN") else p0, device)
         for device in ("MN0", "MP0", "MN1", "MP1", "MN3", "MP3", "MN4", "MP4")}
    cuts = {"MN0": (x["MN0"] + x["MP0"]) / 2, "MN1": (x["MN1"] + x["MP1"]) / 2,
            "MN3": x["MP3"] + OFFSET, "MN4": x["MN4"] - OFFSET}
    for nmos, y in (("MN0", A0_Y), ("MN1", B0_Y), ("MN3", A0_Y), ("MN4", B0_Y)):
        column(cell, x[nmos], top, y)
        column(cell, x[nmos.replace("MN", "MP")], y, bottom)
        cut(cell, cuts[nmos], y)
    track(cell, A0_Y, cuts["MN0"] - PAD, cuts["MN3"] + PAD)
    track(cell, B0_Y, cuts["MN1"] - PAD, cuts["MN4"] + PAD)
    cell.pin("A", A_PIN - LANDING[0], A0_Y - TRACK, A_PIN + LANDING[0], A0_Y - TRACK + 2 * LANDING[1])
    cell.pin("B", B_PIN - LANDING[0], B0_Y - TRACK, B_PIN + LANDING[0], B0_Y - TRACK + 2 * LANDING[1])

    # CI straight through
    column(cell, gate_x(n0, "MN2"), top, bottom)

    # CO between the inverter drains, clear of the gate contacts
    co_n, co_p = n0.node("CO"), p0.node("CO")
    left = max(inverter_n + TRACK, inverter_cut + PAD) + SPACE
    right = max(co_n.pad()[2], co_p.pad()[2], left + SPACE)
    cell.metal(left, co_n.pad()[1], right, co_p.pad()[3])
    cell.pin("CO", left, CO_PIN_Y, CO_PIN + LANDING[0], CO_PIN_Y + 2 * LANDING[1])


def upper_row(cell, n1, p1):
    bottom, top = p1.gate("MP5").y1, n1.gate("MN5").y0

    # N3 and P3 pairs
    join_pair(cell, n1, "N3", N3_Y)
    join_pair(cell, p1, "P3", P3_Y)

    # S_N from both drains onto the inverter gate. The PMOS side climbs over
    # the tall VDD pad of the inverter, and the two sides meet over the gate,
    # where a second contact would crowd the A pad.
    inverter = gate_x(p1, "MP13")
    drain_n, drain_p = n1.node("S_N"), p1.node("S_N")
    drop(cell, drain_n, N3_Y)
    track(cell, N3_Y, drain_n.x - TRACK, inverter + TRACK)
    drop(cell, drain_p, P3_Y)
    track(cell, P3_Y, drain_p.x - TRACK, S_N_RISER + TRACK)
    cell.metal(S_N_RISER - TRACK, P3_Y - TRACK, S_N_RISER + TRACK, S_N_Y + TRACK)
    track(cell, S_N_Y, S_N_RISER - TRACK, inverter + TRACK)
    cut(cell, inverter, S_N_Y, "y")
    column(cell, inverter, p1.gate("MP13").y1, n1.gate("MN13").y0)
    cell.metal(inverter - TRACK, S_N_Y, inverter + TRACK, N3_Y)
    cell.text("S_N", (drain_n.x + inverter) / 2, N3_Y)

    # full columns of A, B and CI
    cuts = {}
    for device, y in (("MP5", A1_Y), ("MP6", B1_Y), ("MP7", CI1_Y), ("MP8", None)):
        x = gate_x(p1, device)
        column(cell, x, bottom, top)
        if y is not None:
            cut(cell, x, y)
            cuts[device] = x

    # series CI, B, A: the B contact sits between the other two, which step
    # aside around it
    ci, b, a = gate_x(p1, "MP11"), gate_x(p1, "MP10"), gate_x(p1, "MP9")
    ci_aside, a_aside = ci - ASIDE, a + ASIDE
    column(cell, ci, bottom, CI1_Y)
    cut(cell, ci - OFFSET, CI1_Y)
    column(cell, ci_aside, CI1_Y, CI_JOG)
    jog(cell, ci_aside, ci, CI_JOG)
    column(cell, ci, CI_JOG, top)

    column(cell, b, bottom, top)
    cut(cell, b, B1_Y)

    column(cell, a, bottom, A_JOG)
    jog(cell, a, a_aside, A_JOG)
    column(cell, a_aside, A_JOG, A1_Y)
    cut(cell, a + OFFSET, A1_Y)
    column(cell, a, A1_Y, top)

    track(cell, A1_Y, cuts["MP5"] - PAD, a + OFFSET + PAD)
    track(cell, B1_Y, cuts["MP6"] - PAD, b + PAD)
    track(cell, CI1_Y, cuts["MP7"] - PAD, ci - OFFSET + PAD)
    cell.pin("CI", CI_PIN - LANDING[0], CI1_Y - TRACK, CI_PIN + LANDING[0], CI1_Y - TRACK + 2 * LANDING[1])

    # S between the inverter drains, pin on the NMOS drain pad
    s_n, s_p = n1.node("S"), p1.node("S")
    left = inverter + TRACK + SPACE
    right = max(left + 2 * TRACK, S_PIN + LANDING[0])
    cell.metal(left, s_p.pad()[1], left + 2 * TRACK, s_n.pad()[3])
    cell.pin("S", s_n.pad()[0], s_n.pad()[1], right, s_n.pad()[3])


def rail_crossings(cell, p0, p1):
    """A, B, CI and CO_N through the middle rail in poly, jogging under it."""
    y0, y1 = p0.gate("MP0").y1, p1.gate("MP5").y0
    for lower, upper in (("MP0", "MP5"), ("MP1", "MP6"), ("MP2", "MP7"), ("MP12", "MP8")):
        x0, x1 = gate_x(p0, lower), gate_x(p1, upper)
        column(cell, x0, y0, RAIL_Y)
        column(cell, x1, RAIL_Y, y1)
        if abs(x0 - x1) > 1e-6:
            jog(cell, x0, x1, RAIL_Y)
        cell.tap_gap((x0 + x1) / 2, abs(x1 - x0) / 2 + HALF + POLY_GAP)
