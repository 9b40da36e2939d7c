# sprat_fa_hyb_1

sprat_fa_hyb_1 is the hybrid full adder of the paper "Hybrid Logic
Circuit-based one-bit Full-Adder for Energy-Efficient DSP Applications"
(section II), sized for SG13G2 by the adder study. It computes H = A xnor B
with the circuit of sprat_xnor2_hyb_1, selects the sum with a
transmission-gate mux into an output inverter, and passes the carry through a
second transmission-gate mux, CO = H ? A : CI. It has 22 transistors in
14 sites.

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

The device widths of each part are listed below; every device is at
L = 0.13 um.

| Part | NMOS W (um) | PMOS W (um) |
|------|-------------|-------------|
| A, B and CI inverters | 0.30 | 0.42 |
| XNOR | 0.30 | 0.30 |
| H_N inverter | 0.30 | 0.42 |
| sum mux | 0.15 | 0.15 |
| carry mux | 0.30 | 0.30 |
| S inverter | 0.42 | 0.64 |

These are the sizes of candidate hyb22-dcdace of the layout-model search.
No candidate of that search reached the delay of the extracted kit composite
adder, and this is the fastest of those that spend less energy than it. The
study report (`doc/study.rst`, sections 3 and 4) gives the search, its
frontier and the cause of the miss.

## 4. Layout

The cell is 14 sites wide (6.72 um by 7.56 um, 50.803 um2), 2.31 um2 a
transistor, equal to the 50.8032 um2 bound of the kit composite adder,
sg13g2_xor2_1 twice beside sg13g2_and2_1 and sg13g2_a21o_1. The diffusion
strips are listed below, left to right; devices are named as in the
schematic, and neighbours on one net share their contacted node.

| Row | Band | Strips |
|-----|------|--------|
| lower | NMOS | MN6, MN7, MN4 on one strip; MN1 |
| lower | PMOS | MP6, MP7, MP4 on one strip; MP1 |
| upper | PMOS | MP8, MP5 on one strip; MP10, MP9, MP2, MP3, MP0 on one strip |
| upper | NMOS | MN8, MN5 on one strip; MN10, MN9, MN2, MN3, MN0 on one strip |

The upper row holds the S and CI inverters, then the carry mux and the XNOR
sharing the A node, with the A inverter beside the XNOR's A_N node. The lower
row holds the sum mux sharing its H_N node with the H_N inverter, and the B
inverter. Each pair of transmission gates stands NMOS over PMOS on two gate
columns. The select nets cross between the columns, one in poly and one in
Metal1, and the middle node (H, S_N or CO) crosses them on a short poly
jumper, so that node is drawn wider at gate width. Each pair takes its
selects through the VDD rail in poly, straight from the inverter in the
other row that makes them: the H_N inverter's gate is the carry mux's H
column, the B inverter's gate the XNOR's B column and the CI inverter's gate
the sum mux's CI column, and H_N, B_N and CI_N rise beside them. H leaves
the XNOR in poly into the carry mux, and S_N leaves the sum mux in poly to
the S inverter. Metal2 is used twice, each time inside one row and clear of
the rail bands: H over the sum mux to its data node, and A over the XNOR to
the A inverter's gate. The LEF covers it with an obstruction, and the block
places the cell under a VSS and a VDD stripe. The recipe draws transmission
gates up to 0.30 um and the inverters beside them up to 0.42 um of PMOS in
the same 14 sites. The inner gate nets A_N, B_N, H, H_N, CI_N and S_N carry
text labels on their Metal1.

The pins are placed as listed below, with the antenna figures that the LEF
carries.

| Pin | Metal2 track x (um) | Gate area (um2) | Diffusion area (um2) |
|-----|---------------------|-----------------|----------------------|
| A | 4.32 | 0.0936 | 0.390 |
| B | 5.76 | 0.1716 | |
| CI | 2.40 | 0.1326 | 0.204 |
| S | 0.48 | | 0.3604 |
| CO | 3.36 | | 0.396 |

## 5. Energy and delay

After extraction the cell spends more energy than the mirror adder, and it is
slower than the kit composite, so it misses the specification's energy and
delay rows. The figures below are from `make study` at commit d1b5a92 (tt,
every cell extracted, nine patterns with the drivers' share);
`doc/study.rst` gives the bench, the matrices and the slow corner.

| Cell | Total energy (fJ) | Worst S, CO (ps) | Glitches S, CO |
|------|-------------------|------------------|----------------|
| sprat_fa_hyb_1 | 2023 | 347, 332 | 3, 6 |
| sprat_fa_mirror_1 | 1885 | 264, 180 | 0, 0 |
| kit composite | 2847 | 270, 259 | 14, 4 |

The ratio to the mirror adder is 1.073 and the delay figure 1.287. The
drivers of A and CI deliver 965 fJ through the open gates, against 596 fJ
for the mirror adder, and CO waits on two transmission gates in series
behind the A driver on its worst step.

CO is a pass-through output, so the Liberty files mark the cell `dont_use`,
and a block drives A and CI from restoring outputs.

<!-- generated by python -m sprat.datasheet: begin -->
## 6. Characterisation

The figures below are read from the Liberty files sprat_tt_1p20V_25C (1.20 V, 25 C) and sprat_ss_1p08V_125C (1.08 V, 125 C), called tt and ss in the tables. `make` wrote them with `python -m sprat.characterise` from the extracted netlists at commit 942d84b.

The input capacitance of each pin is listed below.

| Pin | tt (fF) | ss (fF) |
|-----|---------|---------|
| A | 8.91 | 8.90 |
| B | 3.27 | 3.20 |
| CI | 4.94 | 4.93 |

The leakage power at each input state is listed below.

| A | B | CI | tt (pW) | ss (pW) |
|---|---|----|---------|---------|
| 0 | 0 | 0 | 149.5 | 875.2 |
| 0 | 0 | 1 | 162.8 | 905.0 |
| 0 | 1 | 0 | 125.7 | 753.2 |
| 0 | 1 | 1 | 189.2 | 1086.5 |
| 1 | 0 | 0 | 147.2 | 836.2 |
| 1 | 0 | 1 | 167.8 | 943.8 |
| 1 | 1 | 0 | 204.9 | 1155.2 |
| 1 | 1 | 1 | 175.3 | 959.3 |

The delay and output transition of every arc are listed below at 329.4 ps input transition and 11.47 fF load (4 x sg13g2_inv_1 pin A). Each figure is read from the arc's table without a when condition, which holds the delay of its slowest side state and the largest transition of any.

| Arc | Output edge | tt delay (ps) | tt transition (ps) | ss delay (ps) | ss transition (ps) |
|-----|-------------|---------------|--------------------|---------------|--------------------|
| A to S | rise | 463.3 | 106.9 | 710.1 | 167.3 |
| A to S | fall | 477.9 | 124.9 | 745.2 | 200.6 |
| B to S | rise | 460.9 | 106.4 | 697.2 | 167.3 |
| B to S | fall | 469.8 | 125.2 | 732.7 | 200.6 |
| CI to S | rise | 293.7 | 102.9 | 443.6 | 164.8 |
| CI to S | fall | 312.8 | 109.6 | 474.6 | 181.7 |
| A to CO | rise | 367.4 | 420.5 | 518.8 | 489.2 |
| A to CO | fall | 384.8 | 414.6 | 566.2 | 514.1 |
| B to CO | rise | 377.8 | 185.7 | 580.8 | 298.6 |
| B to CO | fall | 380.9 | 138.0 | 593.8 | 227.0 |
| CI to CO | rise | 186.8 | 433.1 | 253.8 | 507.6 |
| CI to CO | fall | 170.6 | 326.1 | 230.6 | 344.7 |

Liberty does not model a pass-through input together with the cell that drives it. The delay through each pass-through input was therefore simulated on the extracted netlists behind one sg13g2_inv_1, whose input ramps in 329.4 ps, with 10, 100 and 300 fF on the output (tt, `python -m sprat.passthrough --corner tt` at commit 942d84b). The other inputs were held at the side state that gave the greatest ratio of real to summed delay. The summed delay is the inverter's Liberty delay into the pin's Liberty capacitance plus this cell's Liberty delay at the inverter's output transition and the load. A design that drives these pins must allow for the ratio below.

| Pin | Side state | Output edge | Load (fF) | Real (ps) | Summed (ps) | Real / summed |
|-----|------------|-------------|-----------|-----------|-------------|---------------|
| A | B=1 CI=0 | rise | 10 | 437.1 | 366.4 | 1.19 |
| A | B=1 CI=0 | rise | 100 | 1336.2 | 951.8 | 1.40 |
| A | B=1 CI=0 | rise | 300 | 3330.3 | 2249.4 | 1.48 |
| A | B=0 CI=1 | fall | 10 | 375.4 | 389.0 | 0.96 |
| A | B=0 CI=1 | fall | 100 | 948.1 | 834.2 | 1.14 |
| A | B=0 CI=1 | fall | 300 | 2171.4 | 1755.7 | 1.24 |
| CI | A=1 B=0 | rise | 10 | 239.5 | 186.0 | 1.29 |
| CI | A=1 B=0 | rise | 100 | 1040.7 | 783.2 | 1.33 |
| CI | A=1 B=0 | rise | 300 | 2760.3 | 2079.5 | 1.33 |
| CI | A=1 B=0 | fall | 10 | 208.3 | 166.8 | 1.25 |
| CI | A=1 B=0 | fall | 100 | 779.3 | 592.4 | 1.32 |
| CI | A=1 B=0 | fall | 300 | 2005.1 | 1514.9 | 1.32 |
<!-- generated by python -m sprat.datasheet: end -->
