# ------------------------------------------------------------------------------
# wiring.py: poly columns, jogs and Metal1 tracks of the recipes
# ------------------------------------------------------------------------------
HALF  = 0.065          # half a gate
TRACK = 0.08           # half a Metal1 track


def column(cell, x, y0, y1):
    cell.poly(x - HALF, min(y0, y1), x + HALF, max(y0, y1))


def jog(cell, x0, x1, y):
    cell.poly(min(x0, x1) - HALF, y - HALF, max(x0, x1) + HALF, y + HALF)


def track(cell, y, x0, x1):
    cell.metal(min(x0, x1), y - TRACK, max(x0, x1), y + TRACK)
