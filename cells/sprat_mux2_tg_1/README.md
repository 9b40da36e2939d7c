# sprat_mux2_tg_1

sprat_mux2_tg_1 is a 2:1 multiplexer built from two transmission gates and one
inverter that makes S_N from S. D0 passes to Y while S is low, and D1 while S
is high. Y is a pass-through output: it is driven through a transmission gate
from D0 or D1, not restored inside the cell.

## 1. Function

The output follows the truth table below.

| S | D0 | D1 | Y |
|---|----|----|---|
| 0 | 0 | x | 0 |
| 0 | 1 | x | 1 |
| 1 | x | 0 | 0 |
| 1 | x | 1 | 1 |

## 2. Ports

The ports are listed in the order of the schematic.

| Port | Direction | Row | Note |
|------|-----------|-----|------|
| D0 | input | lower | pass-through to Y while S = 0 |
| D1 | input | lower | pass-through to Y while S = 1 |
| S | input | upper | select, drives 3.13 um of gate |
| Y | output | lower | pass-through from D0 or D1 |
| VDD | supply | middle rail | |
| VSS | ground | outer rails | the two rails are joined by the row above |

## 3. Transistors

All six devices are `sg13_lv_nmos` or `sg13_lv_pmos` at L = 0.13 um, with every
body tied to its rail (NMOS to VSS, PMOS to VDD).

| Device | Role | Gate | W (um) |
|--------|------|------|--------|
| MN0, MP0 | S inverter | S | 0.55, 0.84 |
| MN1, MP1 | D0 gate | S_N, S | 0.74, 1.00 |
| MN2, MP2 | D1 gate | S, S_N | 0.74, 1.00 |

## 4. Layout

The cell is 5 sites wide (2.40 um by 7.56 um, 18.14 um2), against 18.1 um2 for
the kit's single-height sg13g2_mux2_1. The two transmission gates share the
lower row, with Y on the outer contacts and D0 and D1 on the inner ones; the
inverter stands alone in the upper row. The PMOS gates are poly columns from
the upper row through openings in the n-tap. The NMOS gates need the opposite
nets, so the D0 NMOS gate reaches S_N through a poly riser at the left edge,
and the D1 NMOS gate takes S from the D0 PMOS gate in poly below the PMOS.
The inner net S_N carries a text label, so benches can probe it in the
extracted netlist.

Every signal pin holds a Via1 landing centred on the 0.48 um Metal2 grid
(`tests/test_checks.py`). The area is from `signoff run signoff/sprat.toml` at
commit b05dc25.

## 5. Pass-through use

The delay from D0 or D1 to Y, and the charge drawn at those pins, depend on
the cell that drives them and on the load on Y. Muxes chained through their
data pins add up to more than their separate delays, because each driver sees
the rest of the chain through the open gates: four in a chain at tt took 1.6
to 1.9 times the sum of four single stages in the schematic review bench
(`python -m sprat.review --case case4_mux_chain`, commit b05dc25). The Liberty
files mark the cell `dont_use`, so synthesis never picks it. They carry no
timing yet, and the table of real over summed delay is an open row of
`signoff/pending`.
