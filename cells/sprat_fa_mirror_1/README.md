# sprat_fa_mirror_1

sprat_fa_mirror_1 is the 28-transistor mirror full adder, the baseline that
the hybrid adder is measured against. A mirrored carry stage makes CO_N, a
mirrored sum stage makes S_N from the inputs and CO_N, and two inverters
restore S and CO. Both outputs are restoring. Only the schematic exists so
far; the layout is the next step of the plan.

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
