# ------------------------------------------------------------------------------
# sprat_xnor2_hyb_1.py: placement recipe of the hybrid XNOR
# ------------------------------------------------------------------------------
from sprat.cells import tg

NAME = "sprat_xnor2_hyb_1"
SIZED = tg.sized(NAME)
DEVICES = list(SIZED.values())
C1, C2 = 0.55, 2.85
A_PAD, A_COLUMN = 2.19, 2.49
A_N_RISER, B_N_RISER = 1.40, 1.795


def draw(cell):
    # GDI cell on B closed into transmission gates: Y = B ? A : A_N
    x_d0, x_d1 = tg.tg_pair(cell, SIZED, (("MN3", "MP2"), ("MN2", "MP3")), C1, C2, "A_N", "A", "Y",
                              pins=(), landing=1.44)
    tg.bridge(cell, C1, C2)
    cell.text("A_N", x_d0, 1.0)
    tg.column(cell, C1, 3.24, 4.32)

    # B inverter on the C1 column, B pin on its gate
    b_n = tg.inverter(cell, SIZED, ("MN1", "MP1"), C1)
    cell.text("B_N", b_n, 5.5)
    tg.gate_pin(cell, C1, "B", 1.105, 5.74)

    # B_N down to the bridge
    tg.column(cell, B_N_RISER, 2.06, 6.0)
    cell.poly(B_N_RISER - 0.065, 2.06, C1 + 1.655, 2.21)
    cell.poly_contact(B_N_RISER, 6.0)
    cell.metal(b_n - 0.13, 5.92, B_N_RISER + 0.13, 6.08)

    # A inverter, its gate jogging right above the rail to clear the B_N riser
    a_n = tg.inverter(cell, SIZED, ("MN0", "MP0"), A_COLUMN)
    tg.column(cell, A_PAD, 2.79, 4.25)
    cell.poly(A_PAD - 0.065, 4.10, A_COLUMN + 0.065, 4.25)
    cell.poly(A_COLUMN - 0.065, 4.10, A_COLUMN + 0.065, 4.32)
    cell.poly_contact(A_PAD, 2.79)
    cell.pin("A", A_PAD - 0.13, 2.66, x_d1 + 0.13, 2.92)

    # A_N down to D0
    tg.column(cell, A_N_RISER, 2.79, 6.5)
    cell.poly_contact(A_N_RISER, 2.79)
    cell.metal(x_d0, 2.66, A_N_RISER + 0.13, 2.92)
    cell.poly_contact(A_N_RISER, 6.5)
    cell.metal(A_N_RISER - 0.13, 6.42, a_n + 0.13, 6.58)
