# ------------------------------------------------------------------------------
# tg.py: shared transmission-gate pair and upper-row inverter
# ------------------------------------------------------------------------------
from sprat import cdl, records
from sprat.devices import Device

PITCH = 0.255
N_Y, P_Y = 0.85, 2.56
P_INV_Y, N_INV_Y = 4.92, 6.805

# gate stubs in the lower row, between NMOS and PMOS
LOW = (1.40, 1.55)
HIGH = (1.73, 1.88)


def sized(name):
    """Device cell of each transistor of the cell's schematic, by instance name."""
    _, transistors = cdl.read(records.CELLS_DIR / name / f"{name}.cdl", name)
    return {instance: Device(mos.kind, mos.w, mos.l) for instance, mos in transistors.items()}


def tg_pair(cell, devices, columns, c1, c2, d0, d1, y, pins=("D0", "D1"), landing=0.48):
    """Two transmission gates in the lower row: Y [c1] D0 and D1 [c2] Y.

    columns names the NMOS and PMOS of the c1 and c2 columns. Y sits on the
    outer contacts and joins under the middle rail. The PMOS gates are the c1
    and c2 columns from the upper row; the NMOS gates are stubs that the
    recipe wires.
    """
    x_yl, x_d0 = c1 - PITCH, c1 + PITCH
    x_d1, x_yr = c2 - PITCH, c2 + PITCH
    for x, (nmos, pmos) in zip((c1, c2), columns):
        cell.place(devices[nmos], x, N_Y)
        cell.place(devices[pmos], x, P_Y)

    # output
    cell.metal(x_yl - 0.13, 0.55, x_yl + 0.13, 3.34)
    cell.metal(x_yr - 0.13, 0.55, x_yr + 0.13, 3.34)
    cell.pin(y, x_yl - 0.13, 3.17, x_yr + 0.13, 3.34)
    cell.pin(y, landing - 0.145, 3.13, landing + 0.145, 3.34)

    # data
    for net, x in ((d0, x_d0), (d1, x_d1)):
        if net in pins:
            cell.pin(net, x - 0.13, 0.55, x + 0.13, 2.99)
        else:
            cell.metal(x - 0.13, 0.55, x + 0.13, 2.99)
    return x_d0, x_d1


def stub_to_riser(cell, column, riser):
    """NMOS gate of a column out along the low track to a riser."""
    left, right = sorted((column, riser))
    cell.poly(left - 0.065, LOW[0], right + 0.065, LOW[1])


def gate_cross(cell, c1, c2):
    """The c1 PMOS gate net down into the c2 NMOS gate, clear of the c2 PMOS gate."""
    x = c2 - 0.32
    cell.poly(c1 - 0.065, HIGH[0], x + 0.075, HIGH[1])
    cell.poly(x - 0.075, LOW[0], x + 0.075, HIGH[1])
    cell.poly(x - 0.075, LOW[0], c2 + 0.065, LOW[1])


def bridge(cell, c1, c2):
    """Crossed NMOS gates without a riser: c1 NMOS takes the c2 column's net.

    The c1 PMOS gate net runs in poly through a Z into the c2 NMOS gate, and
    the c1 NMOS gate reaches the c2 column through a Metal1 bridge over it.
    """
    x = c1 + PITCH
    cell.poly(c1 - 0.065, LOW[0], x + 0.59, LOW[1])
    cell.poly(x + 0.77, LOW[0], c2 + 0.065, LOW[1])
    cell.poly(c1 - 0.065, HIGH[0], x + 0.92, HIGH[1])
    cell.poly(x + 0.77, LOW[0], x + 0.92, HIGH[1])
    cell.poly(x + 1.10, HIGH[0], c2 + 0.065, HIGH[1])

    # bridge pads; the right one also takes the net from above
    cell.poly(x + 0.29, 1.25, x + 0.59, 1.55)
    cell.poly(x + 1.10, 1.73, x + 1.40, 2.21)
    cell.poly_contact(x + 0.44, 1.40)
    cell.poly_contact(x + 1.25, 1.88)
    cell.metal(x + 0.31, 1.37, x + 1.38, 1.53)
    cell.metal(x + 1.12, 1.37, x + 1.38, 2.01)


def inverter(cell, devices, pair, x):
    """Upper-row inverter of the NMOS and PMOS in pair on column x: supplies on the right, output on the left."""
    nmos, pmos = pair
    cell.place(devices[pmos], x, P_INV_Y)
    cell.place(devices[nmos], x, N_INV_Y)
    cell.poly(x - 0.065, 5.52, x + 0.065, 6.35)
    cell.metal(x + PITCH - 0.13, 3.9, x + PITCH + 0.13, 5.27)
    cell.metal(x + PITCH - 0.13, 6.60, x + PITCH + 0.13, 7.56)
    cell.metal(x - PITCH - 0.13, 4.57, x - PITCH + 0.13, 7.01)
    return x - PITCH


def gate_pin(cell, x, net, right, top):
    """Input pin on the upper-row gate at x, with its tab out to right and up to top."""
    cell.poly(x - 0.065, 5.43, x + 0.35, 5.73)
    cell.poly_contact(x + 0.2, 5.58)
    cell.pin(net, x + 0.07, 5.45, right, top)


def column(cell, x, y0, y1):
    """Poly column across the middle rail."""
    cell.poly(x - 0.065, y0, x + 0.065, y1)
    cell.tap_gap(x)
