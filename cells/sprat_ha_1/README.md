# sprat_ha_1

sprat_ha_1 is a half adder with restoring outputs. S comes from a NOR of the
inputs and an AOI21 stage, S = !(A & B | !(A | B)), and CO from a NAND and an
inverter. It has 16 transistors in 10 sites.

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

## 4. Layout

The cell is 10 sites wide (4.80 um by 7.56 um, 36.288 um2), 2.27 um2 a
transistor, against 23.587 um2 for sg13g2_xor2_1 beside sg13g2_and2_1. The
PMOS of 1.68 um and the series NMOS of 1.10 um are wider than their bands, so
each is drawn as two equal fingers, which LVS joins. The strips are listed
below, left to right; `/2` marks a finger.

| Row | Band | Strips |
|-----|------|--------|
| lower | PMOS | MP1/2, MP0/2, MP0/2, MP1/2; MP6, MP5, MP7 |
| lower | NMOS | MN6/2, MN5/2, MN5/2, MN6/2; MN1, MN0, MN7 |
| upper | PMOS | MP4/2, MP3/2, MP2/2, MP2/2, MP3/2, MP4/2 |
| upper | NMOS | MN4, MN3/2, MN2/2, MN2/2, MN3/2 |

The NOR, the NAND and the CO inverter fill the lower row and the AOI21 the
upper row. A, B and N1 reach the AOI21 in poly under the middle rail, through
openings in the n-tap. Every node that joins two fingers is contacted,
because LVS joins parallel devices but not series ones. The wiring is Metal1
and poly only, and the inner gate nets N1 and CO_N carry text labels.

The pins are placed as listed below, with the antenna figures that the LEF
carries.

| Pin | Metal2 track x (um) | Gate area (um2) | Diffusion area (um2) |
|-----|---------------------|-----------------|----------------------|
| A | 3.84 | 0.9035 | |
| B | 3.84 | 0.9035 | |
| S | 3.84 | | 0.9672 |
| CO | 4.32 | | 0.4726 |

## 5. Energy and delay

After extraction, at tt, the cell spends 2171 fJ over the twelve vector pairs
and nine patterns with the drivers' share, against 1699 fJ for
sg13g2_xor2_1 beside sg13g2_and2_1 (28 % more), with worst delays of 146 ps
on S and 114 ps on CO against 133 ps and 115 ps (`make study` at commit 71323ea;
`doc/study.rst`). It is larger and spends more than the kit cells it
replaces, which is a row of `signoff/pending`.
