# sprat_fa_hyb_1

sprat_fa_hyb_1 is the hybrid full adder of the paper "Hybrid Logic
Circuit-based one-bit Full-Adder for Energy-Efficient DSP Applications"
(section II), sized for SG13G2 by the adder study. It computes H = A xnor B
with the circuit of sprat_xnor2_hyb_1, selects the sum with a
transmission-gate mux into an output inverter, and passes the carry through a
second transmission-gate mux, CO = H ? A : CI. It has 22 transistors in
13 sites.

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

CO is a pass-through output, so its Liberty marks the cell `dont_use` and it
is not offered to synthesis. A macro or block drives A and CI from restoring
outputs. Every body is tied to its rail.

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

## 4. Layout

The cell is 13 sites wide (6.24 um by 7.56 um, 47.174 um2), 2.14 um2 a
transistor. The specification bounds it by the 50.8032 um2 of the kit
composite adder, sg13g2_xor2_1 twice beside sg13g2_and2_1 and sg13g2_a21o_1.
The diffusion strips are listed below, left to right; devices are named as in
the schematic, and neighbours on one net share their contacted node.

| Row | Band | Strips |
|-----|------|--------|
| lower | NMOS | MN8; MN4, MN0, MN3, MN2 on one strip; MN1 |
| lower | PMOS | MP8; MP4, MP0, MP3, MP2 on one strip; MP1 |
| upper | PMOS | MP6, MP7; MP5; MP10, MP9 |
| upper | NMOS | MN6, MN7; MN5; MN10, MN9 |

The lower row holds the S inverter, the H and A inverters sharing their
drains with the XNOR, and the B inverter. The upper row holds the sum mux,
the CI inverter and the carry mux. Each pair of transmission gates stands
NMOS over PMOS on two gate columns. The select nets cross between the
columns, one in poly and one in Metal1, and the middle node (H, S_N or CO)
crosses them on a short poly jumper, so that node is drawn 0.22 um wider. S_N
reaches the S inverter on a poly column through the middle rail. H, H_N and A
run in Metal2 between the rows, and the LEF covers that Metal2 with an
obstruction. The inner gate nets A_N, B_N, H, H_N, CI_N and S_N carry text
labels on their Metal1.

The pins are placed as listed below, with the antenna figures that the LEF
carries.

| Pin | Metal2 track x (um) | Gate area (um2) | Diffusion area (um2) |
|-----|---------------------|-----------------|----------------------|
| A | 5.76 | 0.039 | 0.402 |
| B | 5.28 | 0.078 | |
| CI | 3.84 | 0.078 | 0.201 |
| S | 0.96 | | 0.3604 |
| CO | 4.80 | | 0.354 |

## 5. Energy and delay

After extraction the cell spends more energy than the mirror adder, so it
misses the specification's target. The figures below are from `make study`
at commit 71323ea (tt, every cell extracted, nine patterns with the drivers'
share); `doc/study.rst` gives the bench, the matrices and the slow corner.

| Cell | Total energy (fJ) | Worst S, CO (ps) | Glitches S, CO |
|------|-------------------|------------------|----------------|
| sprat_fa_hyb_1 | 2090 | 490, 426 | 8, 12 |
| sprat_fa_mirror_1 | 1569 | 369, 245 | 0, 0 |
| kit composite | 2847 | 270, 259 | 14, 4 |

The ratio to the mirror adder is 1.332, against 0.976 on the schematics. The
sizes were chosen on schematics, and in the layout H and H_N each carry about
4 fF of wiring, which the 0.15 um devices and the drivers of A and CI charge
through the open gates.

CO is a pass-through output, so the Liberty files mark the cell `dont_use`,
and a block drives A and CI from restoring outputs.

<!-- generated by python -m sprat.datasheet: begin -->
## 6. Characterisation

The figures below are read from the Liberty files sprat_tt_1p20V_25C (1.20 V, 25 C) and sprat_ss_1p08V_125C (1.08 V, 125 C), called tt and ss in the tables. `make` wrote them with `python -m sprat.characterise` from the extracted netlists at commit 9e1908c.

The input capacitance of each pin is listed below.

| Pin | tt (fF) | ss (fF) |
|-----|---------|---------|
| A | 10.11 | 10.11 |
| B | 1.99 | 1.96 |
| CI | 4.13 | 4.15 |

The leakage power at each input state is listed below.

| A | B | CI | tt (pW) | ss (pW) |
|---|---|----|---------|---------|
| 0 | 0 | 0 | 77.5 | 539.8 |
| 0 | 0 | 1 | 56.0 | 391.8 |
| 0 | 1 | 0 | 51.5 | 384.5 |
| 0 | 1 | 1 | 82.5 | 573.5 |
| 1 | 0 | 0 | 57.3 | 412.9 |
| 1 | 0 | 1 | 76.7 | 519.2 |
| 1 | 1 | 0 | 81.2 | 552.8 |
| 1 | 1 | 1 | 48.1 | 322.1 |

The delay and output transition of every arc are listed below at 329.4 ps input transition and 11.47 fF load (4 x sg13g2_inv_1 pin A). Each figure is read from the arc's table for its slowest side state, the one without a when condition.

| Arc | Output edge | tt delay (ps) | tt transition (ps) | ss delay (ps) | ss transition (ps) |
|-----|-------------|---------------|--------------------|---------------|--------------------|
| A to S | rise | 591.9 | 108.6 | 996.5 | 171.1 |
| A to S | fall | 582.8 | 133.5 | 1001.5 | 229.5 |
| B to S | rise | 574.4 | 108.5 | 966.4 | 171.0 |
| B to S | fall | 615.7 | 110.1 | 1051.8 | 189.2 |
| CI to S | rise | 339.6 | 109.2 | 521.9 | 174.0 |
| CI to S | fall | 325.7 | 114.0 | 519.9 | 185.0 |
| A to CO | rise | 436.2 | 247.7 | 713.1 | 453.0 |
| A to CO | fall | 466.5 | 178.5 | 771.1 | 310.1 |
| B to CO | rise | 473.2 | 247.7 | 807.7 | 453.2 |
| B to CO | fall | 545.4 | 169.5 | 922.4 | 293.7 |
| CI to CO | rise | 180.8 | 478.6 | 300.9 | 643.8 |
| CI to CO | fall | 157.6 | 333.6 | 240.2 | 378.1 |

Liberty does not model a pass-through input together with the cell that drives it. The delay through each pass-through input was therefore simulated on the extracted netlists behind one sg13g2_inv_1, whose input ramps in 329.4 ps, with 10, 100 and 300 fF on the output (tt, `python -m sprat.passthrough --corner tt` at commit 9e1908c). The other inputs were held at the side state that gave the greatest ratio of real to summed delay. The summed delay is the inverter's Liberty delay into the pin's Liberty capacitance plus this cell's Liberty delay at the inverter's output transition and the load. A design that drives these pins must allow for the ratio below.

| Pin | Side state | Output edge | Load (fF) | Real (ps) | Summed (ps) | Real / summed |
|-----|------------|-------------|-----------|-----------|-------------|---------------|
| A | B=1 CI=0 | rise | 10 | 524.1 | 455.4 | 1.15 |
| A | B=1 CI=0 | rise | 100 | 1565.3 | 1203.6 | 1.30 |
| A | B=1 CI=0 | rise | 300 | 3894.2 | 2878.5 | 1.35 |
| A | B=0 CI=1 | fall | 10 | 474.7 | 471.3 | 1.01 |
| A | B=0 CI=1 | fall | 100 | 1208.4 | 1120.9 | 1.08 |
| A | B=0 CI=1 | fall | 300 | 2726.6 | 2394.9 | 1.14 |
| CI | A=1 B=0 | rise | 10 | 250.3 | 209.2 | 1.20 |
| CI | A=1 B=0 | rise | 100 | 1228.9 | 1000.2 | 1.23 |
| CI | A=1 B=0 | rise | 300 | 3280.3 | 2672.8 | 1.23 |
| CI | A=1 B=0 | fall | 10 | 213.2 | 175.8 | 1.21 |
| CI | A=1 B=0 | fall | 100 | 913.6 | 760.7 | 1.20 |
| CI | A=1 B=0 | fall | 300 | 2435.4 | 2039.1 | 1.19 |
<!-- generated by python -m sprat.datasheet: end -->
