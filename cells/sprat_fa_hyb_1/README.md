# sprat_fa_hyb_1

sprat_fa_hyb_1 is the hybrid full adder of the paper "Hybrid Logic
Circuit-based one-bit Full-Adder for Energy-Efficient DSP Applications"
(section II), sized for SG13G2 by the adder study. It computes H = A xnor B
with the circuit of sprat_xnor2_hyb_1, selects the sum with a
transmission-gate mux into an output inverter, and passes the carry through a
second transmission-gate mux, CO = H ? A : CI. It has 22 transistors. Only the
schematic exists so far; the layout is the next step of the plan.

## 1. Function

The outputs follow the truth table below.

| A | B | CI | S | CO |
|---|---|----|---|----|
| 0 | 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 1 | 0 |
| 0 | 1 | 0 | 1 | 0 |
| 0 | 1 | 1 | 0 | 1 |
| 1 | 0 | 0 | 1 | 0 |
| 1 | 0 | 1 | 0 | 1 |
| 1 | 1 | 0 | 0 | 1 |
| 1 | 1 | 1 | 1 | 1 |

## 2. Ports

The ports are listed in the order of the schematic.

| Port | Direction | Note |
|------|-----------|------|
| A | input | pass-through to H while B = 1 and to CO while H = 1 |
| B | input | drives the XNOR's gates and the B inverter |
| CI | input | pass-through to CO while H = 0; drives the sum mux and the CI inverter |
| S | output | restored by the S inverter |
| CO | output | pass-through from A or CI |
| VDD | supply | |
| VSS | ground | |

CO is a pass-through output, so the cell is not offered to synthesis once its
Liberty exists (`dont_use`), and a macro or block drives A and CI from
restoring outputs. Every body is tied to its rail.

## 3. Circuit

The circuit has five parts. The sum mux selects the complement, S_N = CI ?
H_N : H, and an inverter drives S, so the load on S never hangs on H or H_N,
which also select the carry mux (review case R-1).

| Part | Devices | Function |
|------|---------|----------|
| input inverters | MN0, MP0 and MN1, MP1 | A_N from A, B_N from B |
| XNOR | MN2, MP2, MN3, MP3 | H = B ? A : A_N |
| inverters | MN4, MP4 and MN5, MP5 | H_N from H, CI_N from CI |
| sum mux and S inverter | MN6 to MP7, MN8, MP8 | S_N = CI ? H_N : H, S = !S_N |
| carry mux | MN9, MP9, MN10, MP10 | CO = H ? A : CI |

Every device is at L = 0.13 um and W = 0.15 um, except the S inverter (MN8
0.42 um, MP8 0.64 um). These are the sizes of candidate hyb22-ae, the
least-energy candidate of the sizing search whose worst delays on S and CO
are no longer than the kit composite adder's. The study report
(`doc/study.rst`) gives the search, the figures and the delay matrices.
