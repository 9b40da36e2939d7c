# ------------------------------------------------------------------------------
# sprat_mux2_tg_1.py: placement recipe of the transmission-gate mux
# ------------------------------------------------------------------------------
from sprat.cells import tg

NAME = "sprat_mux2_tg_1"
SITES = 7
DEVICES = tg.DEVICES
C1, C2 = tg.C1, 2.75


def draw(cell):
    tg.tg_pair(cell, C2, "D0", "D1", "S", "S_N", "Y")

    # select inverter in the upper row, gate on the C1 column
    s_n = tg.inverter(cell, C1)
    cell.text("S_N", s_n, 5.5)
    tg.column(cell, C1, 3.24, 4.32)

    # S_N onto the C2 column
    tg.column(cell, C2, 3.24, 6.26)
    cell.poly_contact(C2, 6.26)
    cell.metal(s_n - 0.13, 6.17, C2 + 0.13, 6.35)

    # S pin on the C1 column
    cell.poly(C1, 5.69, C1 + 0.35, 5.99)
    cell.poly_contact(C1 + 0.2, 5.84)
    cell.pin("S", C1 + 0.07, 5.71, 1.13, 5.97)

FUNCTIONS = {"Y": "(S & D1) | (!S & D0)"}
