# sprat_fa_mirror_1

sprat_fa_mirror_1 is the 28-transistor mirror full adder, the baseline that
the hybrid adder is measured against. A mirrored carry stage makes CO_N, a
mirrored sum stage makes S_N from the inputs and CO_N, and two inverters
restore S and CO. Both outputs are restoring. It has 28 transistors in 10
sites.

## 1. Function

The outputs are S = A ^ B ^ CI and CO = maj(A, B, CI), as in the truth table
of sprat_fa_hyb_1.

## 2. Ports

The ports are listed in the order of the schematic.

| Port | Direction | Note |
|------|-----------|------|
| A | input | drives eight gates |
| B | input | drives eight gates |
| CI | input | drives six gates |
| S | output | restored |
| CO | output | restored |
| VDD | supply | |
| VSS | ground | |

## 3. Circuit

The device widths of each stage are listed below; every device is at
L = 0.13 um.

| Stage | Devices | NMOS W (um) | PMOS W (um) |
|-------|---------|-------------|-------------|
| carry, CO_N | MN0 to MN4, MP0 to MP4 | 0.15 | 0.30 |
| sum, S_N | MN5 to MN11, MP5 to MP11 | 0.15 | 0.15 |
| output inverters | MN12, MP12 and MN13, MP13 | 0.42 | 0.64 |

These are the sizes of candidate mirror28-bae, the least-energy candidate of
the same sizing search as the hybrid adder's, so the two are compared at the
same delay bar. The study report (`doc/study.rst`) gives the search, the
figures and the delay matrices.

## 4. Layout

The cell is 10 sites wide (4.80 um by 7.56 um, 36.288 um2), 1.30 um2 a
transistor, against the 50.8032 um2 of the kit composite adder. The carry
stage and the CO inverter fill the lower row and the sum stage and the S
inverter the upper row, each stage on one diffusion strip a band, listed
below left to right. A `~` marks a series node left without a contact.

| Row | Band | Strip |
|-----|------|-------|
| lower | NMOS | MN0, MN1, MN2, MN4, ~N2, MN3, MN12 |
| lower | PMOS | MP0, MP1, MP2, MP4, ~P2, MP3, MP12 |
| upper | PMOS | MP5, MP6, MP7, MP8, MP11, ~P5, MP10, ~P4, MP9, MP13 |
| upper | NMOS | MN5, MN6, MN7, MN8, MN11, ~N5, MN10, ~N4, MN9, MN13 |

A, B and CI are gate columns that cross the middle rail in poly, through
openings in the n-tap, so each input drives both rows on one column. CO_N
reaches the sum stage on the CO inverter's gate, carried up and run under
the middle rail in poly. The wiring is Metal1 between the bands of each row.
The inner gate nets CO_N and S_N carry text labels.

The pins are placed as listed below, with the antenna figures that the LEF
carries.

| Pin | Metal2 track x (um) | Gate area (um2) | Diffusion area (um2) |
|-----|---------------------|-----------------|----------------------|
| A | 0.96 | 0.195 | |
| B | 1.92 | 0.195 | |
| CI | 2.40 | 0.1365 | |
| S | 4.32 | | 0.3604 |
| CO | 3.84 | | 0.3604 |

## 5. Energy and delay

After extraction, at tt, the cell spends 1569 fJ over the nine patterns with
the drivers' share (1288 fJ on the schematic), with worst delays of 369 ps
on S and 245 ps on CO and no glitch (`make study` at commit 71323ea;
`doc/study.rst`). The kit composite adder spends 2847 fJ but is faster, at
270 ps on S and 259 ps on CO.
