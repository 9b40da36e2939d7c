# ------------------------------------------------------------------------------
# sprat_mux2_tg_1.py: placement recipe of the transmission-gate mux
# ------------------------------------------------------------------------------
from sprat.devices import Device

NAME = "sprat_mux2_tg_1"
SITES = 7

N_TG = Device("nmos", 0.74)
P_TG = Device("pmos", 1.0)
N_INV = Device("nmos", 0.55)
P_INV = Device("pmos", 0.84)
DEVICES = [N_TG, P_TG, N_INV, P_INV]

# column and row centres (um)
C1, C2 = 0.55, 2.75
PITCH = 0.255
N_Y, P_Y = 0.85, 2.56
P_INV_Y, N_INV_Y = 4.92, 6.805


def draw(cell):
    tg_core(cell, "D0", "D1", "S", "S_N", "Y")

    # select inverter in the upper row, gate on the C1 column
    cell.place(P_INV, C1, P_INV_Y)
    cell.place(N_INV, C1, N_INV_Y)
    cell.poly(C1 - 0.065, 5.52, C1 + 0.065, 6.35)
    cell.metal(C1 + PITCH - 0.13, 3.9, C1 + PITCH + 0.13, 5.27)
    cell.metal(C1 + PITCH - 0.13, 6.60, C1 + PITCH + 0.13, 7.56)
    cell.metal(C1 - PITCH - 0.13, 4.57, C1 - PITCH + 0.13, 7.01)
    cell.text("S_N", C1 - PITCH, 5.5)

    # S_N onto the C2 column
    cell.poly(C2 - 0.065, 3.24, C2 + 0.065, 6.26)
    cell.poly_contact(C2, 6.26)
    cell.metal(C1 - PITCH - 0.13, 6.17, C2 + 0.13, 6.35)

    # S pin on the C1 column
    cell.poly(C1 - 0.065, 4.32, C1 + 0.065, 5.52)
    cell.poly(C1, 5.69, C1 + 0.35, 5.99)
    cell.poly_contact(C1 + 0.2, 5.84)
    cell.pin("S", C1 + 0.07, 5.71, 1.13, 5.97)

    cell.tap_gap(C1)
    cell.tap_gap(C2)


def tg_core(cell, d0, d1, s, s_n, y):
    """Two transmission gates in the lower row: Y [C1] D0 and D1 [C2] Y.

    The C1 column carries s down from the upper row into the D0 PMOS gate and
    the C2 column carries s_n into the D1 PMOS gate. The NMOS gates need the
    opposite nets, so their stubs cross between D0 and D1: s in poly, s_n
    through a Metal1 bridge.
    """
    x_yl, x_d0 = C1 - PITCH, C1 + PITCH
    x_d1, x_yr = C2 - PITCH, C2 + PITCH
    for x in (C1, C2):
        cell.place(N_TG, x, N_Y)
        cell.place(P_TG, x, P_Y)
        cell.poly(x - 0.065, 3.24, x + 0.065, 4.32)

    # output: both outer verticals and the strap under the rail
    cell.metal(x_yl - 0.13, 0.55, x_yl + 0.13, 3.34)
    cell.metal(x_yr - 0.13, 0.55, x_yr + 0.13, 3.34)
    cell.pin(y, x_yl - 0.13, 3.17, x_yr + 0.13, 3.34)
    cell.pin(y, 1.295, 3.13, 1.585, 3.34)

    # data verticals, with tabs onto the Metal2 grid
    cell.metal(x_d0 - 0.13, 0.55, x_d0 + 0.13, 2.99)
    cell.metal(x_d1 - 0.13, 0.55, x_d1 + 0.13, 2.99)
    cell.pin(d0, x_d0 - 0.13, 2.3, 1.105, 2.6)
    cell.pin(d1, 2.29, 2.3, x_d1 + 0.13, 2.6)

    # NMOS gate stubs: s_n low from C1, s low into C2
    cell.poly(C1 - 0.065, 1.40, 1.395, 1.55)
    cell.poly(1.575, 1.40, C2 + 0.065, 1.55)

    # PMOS gate stubs: s high from C1 down through the Z, s_n high from C2
    cell.poly(C1 - 0.065, 1.73, 1.725, 1.88)
    cell.poly(1.575, 1.40, 1.725, 1.88)
    cell.poly(1.905, 1.73, C2 + 0.065, 1.88)

    # s_n bridge over the s poly
    cell.poly(1.095, 1.25, 1.395, 1.55)
    cell.poly(1.905, 1.73, 2.205, 2.03)
    cell.poly_contact(1.245, 1.40)
    cell.poly_contact(2.055, 1.88)
    cell.metal(1.115, 1.37, 2.185, 1.53)
    cell.metal(1.925, 1.37, 2.185, 2.01)
