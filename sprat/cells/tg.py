# ------------------------------------------------------------------------------
# tg.py: shared transmission-gate pair and upper-row inverter
# ------------------------------------------------------------------------------
from sprat.devices import Device

N_TG = Device("nmos", 0.74)
P_TG = Device("pmos", 1.0)
N_INV = Device("nmos", 0.55)
P_INV = Device("pmos", 0.84)
DEVICES = [N_TG, P_TG, N_INV, P_INV]

PITCH = 0.255
N_Y, P_Y = 0.85, 2.56
P_INV_Y, N_INV_Y = 4.92, 6.805
C1 = 0.55


def tg_pair(cell, c2, d0, d1, s, s_n, y, pins=("D0", "D1")):
    """Two transmission gates in the lower row: Y [C1] D0 and D1 [c2] Y.

    The C1 column carries s into the D0 PMOS gate and the c2 column carries
    s_n into the D1 PMOS gate. The NMOS gates need the opposite nets, so
    their stubs cross between D0 and D1: s in poly, s_n through a Metal1
    bridge whose right pad also takes s_n from above.
    """
    x_yl, x_d0 = C1 - PITCH, C1 + PITCH
    x_d1, x_yr = c2 - PITCH, c2 + PITCH
    for x in (C1, c2):
        cell.place(N_TG, x, N_Y)
        cell.place(P_TG, x, P_Y)

    # output: both outer verticals and the strap under the rail
    cell.metal(x_yl - 0.13, 0.55, x_yl + 0.13, 3.34)
    cell.metal(x_yr - 0.13, 0.55, x_yr + 0.13, 3.34)
    cell.pin(y, x_yl - 0.13, 3.17, x_yr + 0.13, 3.34)
    cell.pin(y, 1.295, 3.13, 1.585, 3.34)

    # data verticals, with tabs onto the Metal2 grid where they are pins
    cell.metal(x_d0 - 0.13, 0.55, x_d0 + 0.13, 2.99)
    cell.metal(x_d1 - 0.13, 0.55, x_d1 + 0.13, 2.99)
    if d0 in pins:
        cell.pin(d0, x_d0 - 0.13, 2.3, 1.105, 2.6)
    if d1 in pins:
        grid = round((x_d1 - 0.2) / 0.48) * 0.48
        cell.pin(d1, grid - 0.105, 2.3, x_d1 + 0.13, 2.6)

    # NMOS gate stubs: s_n low from C1, s low into c2
    cell.poly(C1 - 0.065, 1.40, 1.395, 1.55)
    cell.poly(1.575, 1.40, c2 + 0.065, 1.55)

    # PMOS gate stubs: s high from C1 down through the Z, s_n high from c2
    cell.poly(C1 - 0.065, 1.73, 1.725, 1.88)
    cell.poly(1.575, 1.40, 1.725, 1.88)
    cell.poly(1.905, 1.73, c2 + 0.065, 1.88)

    # s_n bridge over the s poly
    cell.poly(1.095, 1.25, 1.395, 1.55)
    cell.poly(1.905, 1.73, 2.205, 2.21)
    cell.poly_contact(1.245, 1.40)
    cell.poly_contact(2.055, 1.88)
    cell.metal(1.115, 1.37, 2.185, 1.53)
    cell.metal(1.925, 1.37, 2.185, 2.01)
    return x_d0, x_d1


def inverter(cell, x, vertical_to=7.01):
    """Upper-row inverter on column x: supplies on the right, output on the left."""
    cell.place(P_INV, x, P_INV_Y)
    cell.place(N_INV, x, N_INV_Y)
    cell.poly(x - 0.065, 5.52, x + 0.065, 6.35)
    cell.metal(x + PITCH - 0.13, 3.9, x + PITCH + 0.13, 5.27)
    cell.metal(x + PITCH - 0.13, 6.60, x + PITCH + 0.13, 7.56)
    cell.metal(x - PITCH - 0.13, 4.57, x - PITCH + 0.13, vertical_to)
    return x - PITCH


def column(cell, x, y0, y1):
    """Poly column across the middle rail."""
    cell.poly(x - 0.065, y0, x + 0.065, y1)
    cell.tap_gap(x)
