# sprat_xnor2_hyb_1

sprat_xnor2_hyb_1 is the hybrid XNOR of the paper "Hybrid Logic Circuit-based
one-bit Full-Adder for Energy-Efficient DSP Applications" (section II and
Table II), drawn for SG13G2. It makes Y = B ? A : A_N, which is A xnor B, with
a strong level at the output in all four input states. Y is a pass-through
output from A while B is high, so the Liberty files mark the cell `dont_use`.

## 1. Function

The output follows Table II of the paper.

| B | A | Y |
|---|---|---|
| 0 | 0 | 1 |
| 0 | 1 | 0 |
| 1 | 0 | 0 |
| 1 | 1 | 1 |

## 2. Ports

The ports are listed in the order of the schematic.

| Port | Direction | Row | Note |
|------|-----------|-----|------|
| A | input | lower | pass-through to Y while B = 1; also drives the A inverter |
| B | input | upper | drives the GDI cell, its complements through B_N, and the B inverter |
| Y | output | lower | pass-through from A while B = 1, restored from A_N while B = 0 |
| VDD | supply | middle rail | |
| VSS | ground | outer rails | the two rails are joined by the row above |

## 3. Circuit

The text copy of the paper has no figures, so the circuit is chosen here from
its description and Table II. It has three parts.

| Part | Devices | Function |
|------|---------|----------|
| static CMOS | MN0, MP0 and MN1, MP1 | A_N from A, B_N from B |
| GDI cell | MN2, MP2, both gates on B | NMOS passes A to Y at B = 1, PMOS passes A_N to Y at B = 0 |
| transmission-gate complements | MP3, MN3, both gates on B_N | close MN2 and MP2 into transmission gates |

A GDI cell alone gives a weak level in two of the four states. MN2 passes a
high A only up to a threshold below VDD, and MP2 passes a low A_N only down to
a threshold above VSS. The GDI technique usually moves those thresholds by
tying each body to its own input, but the twin wells of this process cannot
follow the inputs, so every body is tied to its rail and the body effect makes
the lost level larger. MP3 in parallel with MN2, and MN3 in parallel with MP2,
turn each GDI device into a transmission gate, which passes both levels fully.
Y is therefore strong in all four states while every body stays on its rail.

All eight devices are at L = 0.13 um.

| Device | Gate | Source side | Body | W (um) |
|--------|------|-------------|------|--------|
| MN0, MP0 | A | VSS, VDD | VSS, VDD | 0.55, 0.84 |
| MN1, MP1 | B | VSS, VDD | VSS, VDD | 0.55, 0.84 |
| MN2 (GDI) | B | A | VSS | 0.74 |
| MP2 (GDI) | B | A_N | VDD | 1.00 |
| MP3 | B_N | A | VDD | 1.00 |
| MN3 | B_N | A_N | VSS | 0.74 |

## 4. Layout

The cell is 7 sites wide (3.36 um by 7.56 um, 25.40 um2), against 14.5 um2 for
the kit's single-height sg13g2_xnor2_1. The four pass devices share the lower
row, with Y on the outer contacts. The two inverters stand in the upper row;
A_N and B_N come down to the lower row on poly risers through openings in the
n-tap, and the A gate jogs above the rail to clear the B_N riser. The B_N
NMOS gate crosses the B poly on a Metal1 bridge. The inner nets A_N and B_N
carry text labels, so benches can probe them in the extracted netlist.

Every signal pin holds a Via1 landing centred on the 0.48 um Metal2 grid
(`tests/test_checks.py`). The area is from `signoff run signoff/sprat.toml` at
commit b05dc25.
