# sprat_ha_1

sprat_ha_1 is a half adder with restoring outputs. S comes from a NOR of the
inputs and an AOI21 stage, S = !(A & B | !(A | B)), and CO from a NAND and an
inverter. It has 16 transistors. Only the schematic exists so far; the layout
is the next step of the plan.

The sizing search gave the cell this static circuit, because none of the
candidates built on the hybrid XNOR reached the delay of the kit's
sg13g2_xor2_1 beside sg13g2_and2_1. At that delay the cell spends more energy
than the two kit cells (`doc/study.rst`), which is a row of `signoff/pending`.

## 1. Function

The outputs follow the truth table below.

| A | B | S | CO |
|---|---|---|----|
| 0 | 0 | 0 | 0 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |

## 2. Ports

The ports are listed in the order of the schematic.

| Port | Direction | Note |
|------|-----------|------|
| A | input | |
| B | input | |
| S | output | restored |
| CO | output | restored |
| VDD | supply | |
| VSS | ground | |

## 3. Circuit

The device widths of each stage are listed below; every device is at
L = 0.13 um.

| Stage | Devices | NMOS W (um) | PMOS W (um) |
|-------|---------|-------------|-------------|
| N1 = NOR(A, B) | MN0, MN1, MP0, MP1 | 0.55 | 1.68 |
| S = AOI21 | MN2 to MN4, MP2 to MP4 | 1.10 in series, 0.55 | 1.68 |
| CO_N = NAND(A, B) | MN5, MN6, MP5, MP6 | 1.10 | 0.84 |
| CO inverter | MN7, MP7 | 0.55 | 0.84 |

These are the sizes of candidate ha16s-ff of the sizing search.
