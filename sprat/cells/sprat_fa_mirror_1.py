# ------------------------------------------------------------------------------
# sprat_fa_mirror_1.py: placement recipe of the 28T mirror adder
# ------------------------------------------------------------------------------
import math

from sprat import strip
from sprat.cells.wiring import HALF, TRACK, column, jog, track

NAME = "sprat_fa_mirror_1"

PAD        = 0.13          # half a contact pad
POLY_PAD   = 0.15          # half a poly contact pad
OFFSET     = 0.085         # poly pad flush with one side of its column
SPACE      = 0.18          # Metal1 space
PITCH      = 0.34          # Metal1 track to track
POLY_SPACE = 0.18          # GatPoly space
POLY_GAP   = 0.07          # poly over field to Activ
CLEAR      = 0.22          # poly contact centre to Activ
ASIDE      = 0.17          # CI column stepping clear of the series B pad
EDGE_X     = 0.15          # left Activ edge of both rows
STEP       = 0.01          # widening of a node, two drawing grid steps

# poly jogs under the middle rail
RAIL_Y     = 3.78

# Metal2 grid lines of the pins
A_PIN, B_PIN, CI_PIN, CO_PIN, S_PIN = 0.96, 1.92, 2.40, 3.84, 4.32
LANDING    = (0.145, 0.105)  # half a Via1 landing
CO_PIN_Y   = 1.60

# strips of each row, and the supply node before the inverter with the gate
# of the series B pad left of it
LOWER = {
    "n0": ["N1", "MN0", "VSS", "MN1", "N1", "MN2", "CO_N", "MN4", "~N2", "MN3", "VSS", "MN12", "CO"],
    "p0": ["P1", "MP0", "VDD", "MP1", "P1", "MP2", "CO_N", "MP4", "~P2", "MP3", "VDD", "MP12", "CO"],
}
UPPER = {
    "p1": ["VDD", "MP5", "P3", "MP6", "VDD", "MP7", "P3", "MP8", "S_N", "MP11", "~P5", "MP10", "~P4",
           "MP9", "VDD", "MP13", "S"],
    "n1": ["VSS", "MN5", "N3", "MN6", "VSS", "MN7", "N3", "MN8", "S_N", "MN11", "~N5", "MN10", "~N4",
           "MN9", "VSS", "MN13", "S"],
}
LOWER_SLOT = (5, 3)
UPPER_SLOT = (7, 5)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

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


def riser(cell, x, y0, y1):
    cell.metal(x - TRACK, min(y0, y1) - TRACK, x + TRACK, max(y0, y1) + TRACK)


def cut(cell, x, y, along="x"):
    """Poly contact whose Metal1 pad is stretched only along one axis."""
    cell.poly_contact(x, y, metal=(0.05, 0) if along == "x" else (0, 0.05))


def to_rail(cell, node, rail_y):
    x0, y0, x1, y1 = node.pad()
    cell.metal(x0, min(y0, rail_y), x1, max(y1, rail_y))


def gate_x(band, device):
    return band.gate(device).x


def activ(band, indices):
    """Activ edge of the given nodes farthest from the band edge."""
    _, edge, direction = strip.BANDS[band.band]
    return edge + direction * max(band.nodes[index].height for index in indices)


def pad_edge(band, indices):
    """Contact pad edge of the given nodes farthest from the band edge."""
    _, _, direction = strip.BANDS[band.band]
    pads = [band.nodes[index].pad() for index in indices]
    return max(pad[3] for pad in pads) if direction > 0 else min(pad[1] for pad in pads)


def fits(cell, what, low, high):
    if low > high + 1e-6:
        raise strip.StripError(f"{cell.name}: {what} needs {low:.3f} um against a limit of {high:.3f} um")


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def spec(items, extras):
    return [f"{item}@{extras[index // 2]:.3f}" if index % 2 == 0 and extras[index // 2] > 0 else item
            for index, item in enumerate(items)]


def row(cell, place, strips, slot):
    """Both strips of a row with every gate in line with its partner."""
    bands = list(strips)
    extras = {band: [0.0] * (len(items) // 2 + 1) for band, items in strips.items()}
    node, gate = slot

    # supply node widened until a riser passes the series B pad
    for band, items in strips.items():
        nodes, gates = place.plan(band, 0.0, spec(items, extras[band]))
        reach = gates[gate].x - OFFSET + 2 * (PAD + SPACE + TRACK) - nodes[node].x
        extras[band][node] = max(0.0, 2 * reach)
    widest = math.ceil(max(extras[band][node] for band in bands) / STEP - 1e-6) * STEP
    for band in bands:
        extras[band][node] = round(widest, 3)

    # the shorter gap between two gates widened to the longer
    xs = {band: [gate.x for gate in place.plan(band, 0.0, spec(items, extras[band]))[1]]
          for band, items in strips.items()}
    for index in range(1, len(extras[bands[0]]) - 1):
        gaps = {band: xs[band][index] - xs[band][index - 1] for band in bands}
        short, long = sorted(bands, key=gaps.get)
        extras[short][index] = round(extras[short][index] + gaps[long] - gaps[short], 3)

    first = max(xs[band][0] for band in bands)
    placed = [place.strip(band, EDGE_X + first - xs[band][0], spec(items, extras[band]))
              for band, items in strips.items()]
    for one, other in zip(placed[0].gates, placed[1].gates):
        if abs(one.x - other.x) > 1e-6:
            raise strip.StripError(f"{cell.name}: {one.device} is not in line with {other.device}")
    return placed


# ------------------------------------------------------------------------------
# Recipe
# ------------------------------------------------------------------------------

def draw(cell):
    place = strip.Placer(cell)

    # carry stage and CO inverter below, sum stage and S inverter above
    n0, p0 = row(cell, place, LOWER, LOWER_SLOT)
    p1, n1 = row(cell, place, UPPER, UPPER_SLOT)
    place.check_all_placed()

    # supply contacts onto the rails
    rail = cell.table["vdd_rail_y"]
    for band, rail_y in ((n0, 0.0), (p0, rail), (p1, rail), (n1, cell.height)):
        for node in band.nodes:
            if node.contacted and node.net in ("VSS", "VDD"):
                to_rail(cell, node, rail_y)

    lower_row(cell, n0, p0)
    upper_row(cell, p1, n1)
    rail_crossings(cell, p0, p1)


def lower_row(cell, n0, p0):
    top, bottom = n0.gate("MN0").y1, p0.gate("MP0").y0
    carry_n, carry_p = activ(n0, range(5)), activ(p0, range(5))
    inverter_n, inverter_p = activ(n0, (5, 6)), activ(p0, (5, 6))

    # track heights, B below A, each clear of the pads it crosses
    n1_y = pad_edge(n0, [1]) + SPACE + TRACK
    p1_y = pad_edge(p0, [1]) - SPACE - TRACK
    co_n_y = pad_edge(n0, [5]) + SPACE + TRACK
    co_p_y = pad_edge(p0, [5]) - SPACE - TRACK
    b_y = max(n1_y + PITCH, carry_n + CLEAR)
    a_y = max(b_y + PITCH, co_n_y + PITCH, inverter_n + CLEAR)
    a_pin = a_y - TRACK + 2 * LANDING[1]
    fits(cell, "the A cut below the carry PMOS", a_y, min(carry_p, inverter_p) - CLEAR)
    fits(cell, "CO_N between the A track and the CO inverter's VDD pad", a_y + PITCH, co_p_y)
    fits(cell, "P1 above the A pin", a_pin + SPACE + TRACK, p1_y)

    # N1 and P1 pairs
    join_pair(cell, n0, "N1", n1_y)
    join_pair(cell, p0, "P1", p1_y)

    # A, B and CI columns; the pads of the series pair stand outward
    x = {device: gate_x(n0, device) for device in ("MN0", "MN1", "MN2", "MN3", "MN4", "MN12")}
    cuts = {"MN0": (x["MN0"], a_y), "MN1": (x["MN1"], b_y),
            "MN3": (x["MN3"] + OFFSET, a_y), "MN4": (x["MN4"] - OFFSET, b_y)}
    for device in ("MN0", "MN1", "MN2", "MN3", "MN4"):
        column(cell, x[device], top, bottom)
    for cut_x, cut_y in cuts.values():
        cut(cell, cut_x, cut_y)
    track(cell, a_y, cuts["MN0"][0] - PAD, cuts["MN3"][0] + PAD)
    track(cell, b_y, cuts["MN1"][0] - PAD, cuts["MN4"][0] + PAD)
    cell.pin("A", A_PIN - LANDING[0], a_y - TRACK, A_PIN + LANDING[0], a_pin)
    cell.pin("B", B_PIN - LANDING[0], b_y + TRACK - 2 * LANDING[1], B_PIN + LANDING[0], b_y + TRACK)

    # CO_N from the NMOS drain along its contact, up beside the B pad and
    # over the inverter's VSS pad; from the PMOS drain under its VDD pad
    inverter = x["MN12"]
    riser_x = cuts["MN4"][0] + PAD + SPACE + TRACK
    fits(cell, "the CO_N riser beside the B pad", riser_x + TRACK + SPACE, n0.nodes[5].pad()[0])
    drain_n, drain_p = n0.node("CO_N"), p0.node("CO_N")
    low = drain_n.contacts[0]
    track(cell, low, drain_n.x - TRACK, riser_x + TRACK)
    riser(cell, riser_x, low, co_n_y)
    track(cell, co_n_y, riser_x - TRACK, inverter + TRACK)
    drop(cell, drain_p, co_p_y)
    track(cell, co_p_y, drain_p.x - TRACK, inverter + TRACK)
    cell.text("CO_N", (riser_x + inverter) / 2, co_n_y)

    # CO_N cuts on the inverter gate, clear of its Activ and pads; two cuts
    # too close for their pads share one
    lowest = max(inverter_n + CLEAR, pad_edge(n0, (5, 6)) + SPACE + PAD)
    highest = min(inverter_p - CLEAR, pad_edge(p0, (5, 6)) - SPACE - PAD)
    fits(cell, "the CO_N cut between the CO inverter's pads", lowest, highest)
    cut_n, cut_p = min(max(lowest, co_n_y), highest), max(min(highest, co_p_y), lowest)
    column(cell, inverter, n0.gate("MN12").y1, p0.gate("MP12").y0)
    riser(cell, inverter, cut_n, co_n_y)
    riser(cell, inverter, cut_p, co_p_y)
    cut(cell, inverter, cut_n, "y")
    if cut_p - cut_n < 2 * PAD + SPACE:
        riser(cell, inverter, cut_n, cut_p)
    else:
        cut(cell, inverter, cut_p, "y")

    # CO between the inverter drains
    co_n, co_p = n0.node("CO"), p0.node("CO")
    left = inverter + TRACK + SPACE
    right = max(co_n.pad()[2], co_p.pad()[2], left + 2 * TRACK)
    cell.metal(left, co_n.pad()[1], right, co_p.pad()[3])
    cell.pin("CO", left, CO_PIN_Y, CO_PIN + LANDING[0], CO_PIN_Y + 2 * LANDING[1])


def upper_row(cell, p1, n1):
    bottom, top = p1.gate("MP5").y1, n1.gate("MN5").y0
    sum_p, sum_n = activ(p1, range(7)), activ(n1, range(7))
    inverter_p, inverter_n = activ(p1, (7, 8)), activ(n1, (7, 8))

    # Track heights, CI below A below B. A is the only cut between S_N's
    # crossings of the inverter's pads, since its column stands beside them.
    p3_y = pad_edge(p1, [2]) + SPACE + TRACK
    n3_y = pad_edge(n1, [2]) - SPACE - TRACK
    s_n_p_y = pad_edge(p1, [7]) + SPACE + TRACK
    ci_y = max(p3_y + PITCH, sum_p + CLEAR)
    a_y = max(ci_y + PITCH, s_n_p_y + PITCH, inverter_p + CLEAR)
    b_y = a_y + PITCH
    s_n_n_y = a_y + PITCH
    fits(cell, "the A cut above the S inverter's NMOS", a_y, inverter_n - CLEAR)
    fits(cell, "the B cut below the sum NMOS", b_y, sum_n - CLEAR)
    fits(cell, "N3 above the B track", b_y + PITCH, n3_y)
    fits(cell, "S_N under the S inverter's VSS pad", s_n_n_y, pad_edge(n1, [7]) - SPACE - TRACK)

    # N3 and P3 pairs
    join_pair(cell, n1, "N3", n3_y)
    join_pair(cell, p1, "P3", p3_y)

    # full columns of A, B, CI and CO_N
    x = {device: gate_x(p1, device) for device in ("MP5", "MP6", "MP7", "MP8", "MP9", "MP10", "MP11", "MP13")}
    for device, y in (("MP5", a_y), ("MP6", b_y), ("MP7", ci_y), ("MP8", None)):
        column(cell, x[device], bottom, top)
        if y is not None:
            cut(cell, x[device], y)

    # series CI, B, A: the B pad stands left, and the CI column steps aside
    # around it and comes back above it
    ci, b, a = x["MP11"], x["MP10"], x["MP9"]
    aside = ci - ASIDE
    back = b_y + POLY_PAD + POLY_SPACE + HALF
    fits(cell, "the CI column aside of the CO_N column", x["MP8"] + HALF + POLY_SPACE, aside - HALF)
    fits(cell, "the CI column back below the sum NMOS", back + HALF + POLY_GAP, sum_n)
    column(cell, ci, bottom, ci_y)
    cut(cell, ci - OFFSET, ci_y)
    column(cell, aside, ci_y, back)
    jog(cell, aside, ci, back)
    column(cell, ci, back, top)
    column(cell, b, bottom, top)
    cut(cell, b - OFFSET, b_y)
    column(cell, a, bottom, top)
    cut(cell, a + OFFSET, a_y)

    track(cell, ci_y, x["MP7"] - PAD, ci - OFFSET + PAD)
    track(cell, a_y, x["MP5"] - PAD, a + OFFSET + PAD)
    track(cell, b_y, x["MP6"] - PAD, b - OFFSET + PAD)
    cell.pin("CI", CI_PIN - LANDING[0], ci_y + TRACK - 2 * LANDING[1], CI_PIN + LANDING[0], ci_y + TRACK)

    # S_N from both drains along their contacts to risers beside the B pad,
    # then over the inverter's pads to its gate
    inverter = x["MP13"]
    riser_x = b - OFFSET + PAD + SPACE + TRACK
    fits(cell, "the S_N riser beside the B pad", riser_x + TRACK + SPACE,
         min(p1.nodes[7].pad()[0], n1.nodes[7].pad()[0]))
    drain_p, drain_n = p1.node("S_N"), n1.node("S_N")
    low, high = drain_p.contacts[0], drain_n.contacts[0]
    track(cell, low, drain_p.x - TRACK, riser_x + TRACK)
    riser(cell, riser_x, low, s_n_p_y)
    track(cell, high, drain_n.x - TRACK, riser_x + TRACK)
    riser(cell, riser_x, s_n_n_y, high)
    track(cell, s_n_p_y, riser_x - TRACK, inverter + TRACK)
    track(cell, s_n_n_y, riser_x - TRACK, inverter + TRACK)
    cell.text("S_N", (riser_x + inverter) / 2, s_n_p_y)

    # S_N cut on the inverter gate, clear of its Activ and pads
    lowest = max(inverter_p + CLEAR, pad_edge(p1, (7, 8)) + SPACE + PAD)
    highest = min(inverter_n - CLEAR, pad_edge(n1, (7, 8)) - SPACE - PAD)
    fits(cell, "the S_N cut between the S inverter's pads", lowest, highest)
    cut_y = min(max(lowest, s_n_p_y), highest)
    column(cell, inverter, p1.gate("MP13").y1, n1.gate("MN13").y0)
    cut(cell, inverter, cut_y, "y")
    riser(cell, inverter, min(cut_y, s_n_p_y), max(cut_y, s_n_n_y))

    # S between the inverter drains, pin on the NMOS drain pad, where a
    # landing across the grid line clears the inverter's VSS pad
    s_p, s_n = p1.node("S"), n1.node("S")
    left = inverter + TRACK + SPACE
    cell.metal(left, s_p.pad()[1], left + 2 * TRACK, s_n.pad()[3])
    x0, y0, x1, y1 = s_n.pad()
    cell.pin("S", min(x0, S_PIN - LANDING[1]), min(y0, y1 - 2 * LANDING[0]),
             max(x1, left + 2 * TRACK, S_PIN + LANDING[1]), y1)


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
