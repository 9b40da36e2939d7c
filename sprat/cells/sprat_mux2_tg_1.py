# ------------------------------------------------------------------------------
# sprat_mux2_tg_1.py: placement recipe of the transmission-gate mux
# ------------------------------------------------------------------------------
from sprat.cells import tg

NAME = "sprat_mux2_tg_1"
SIZED = tg.sized(NAME)
DEVICES = list(SIZED.values())
C1, C2 = 0.695, 1.715
S_N_RISER = 0.155
GAP_Y = 5.97


def draw(cell):
    tg.tg_pair(cell, SIZED, (("MN1", "MP1"), ("MN2", "MP2")), C1, C2, "D0", "D1", "Y")

    # NMOS gates: S_N from C1 to the riser, S from the C1 PMOS gate into C2
    tg.stub_to_riser(cell, C1, S_N_RISER)
    tg.gate_cross(cell, C1, C2)

    # select inverter in the upper row, gate on the C1 column
    s_n = tg.inverter(cell, SIZED, ("MN0", "MP0"), C1)
    cell.text("S_N", s_n, 5.5)
    tg.column(cell, C1, 3.24, 4.32)

    # S_N onto the riser and the C2 column
    tg.column(cell, S_N_RISER, 1.40, GAP_Y)
    cell.poly(S_N_RISER - 0.065, GAP_Y - 0.15, S_N_RISER + 0.235, GAP_Y + 0.15)
    cell.poly_contact(S_N_RISER + 0.085, GAP_Y)
    tg.column(cell, C2, 3.24, GAP_Y)
    cell.poly_contact(C2, GAP_Y)
    cell.metal(s_n - 0.13, GAP_Y - 0.08, C2 + 0.13, GAP_Y + 0.08)

    # S pin on the C1 column
    tg.gate_pin(cell, C1, "S", 1.13, 5.71)

