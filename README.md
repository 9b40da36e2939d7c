# sprat

sprat is a library of low-energy full-adder leaf cells for IHP SG13G2 at
1.2 V. Every cell is drawn double-height (7.56 um, VSS at the bottom and top
edges and VDD along the middle) on a site of its own, `sprat_site`, so that it
sits in any pair of OpenROAD CoreSite rows beside the kit's cells. Layouts are
generated from source by Python recipes on `klayout.db`, on a frame taken from
the kit's own LEF and GDS. The adders are drawn as diffusion strips, in which
neighbouring devices on one net share a node, and each recipe places devices
by their instance names in the schematic, with W, L and kind read from it.
The two leaves of the hybrid adder, a transmission-gate mux and a hybrid
XNOR, place one device cell a transistor, drawn by Magic with the kit's
device generators.

## 1. Use

The library is built and tested with two commands.

| Command | Result |
|---------|--------|
| `make` | device cells, layouts (`build/gds`), LEF (`build/lef`), Liberty (`build/lib`), the study at tt (`build/study`) and the routed block (`build/block`) |
| `make test` | the unit tests, then `signoff run signoff/sprat.toml` |

`make update-views` copies the built LEF and Liberty over the committed copies
in `lef/` and `lib/`, which sign-off compares with the built ones, and writes
the Verilog models in `verilog/` again from the cell records. `make template`
regenerates `tech/template.csv` from the kit. `make review` runs the review
benches in `benches/review`. `make study CORNER=ss` runs the adder study at
the slow corner, `make sizing` runs the search that sized the adders (it takes
about 40 minutes on 8 cores and is not part of CI), and `make deck` writes the
study's sign-off deck again. `make block` places and routes the block of `block/`
beside kit cells with OpenROAD and streams its GDS (`block/README.md`).

## 2. Cells

The cells built so far are listed below; each folder under `cells/` holds the
schematic, the cell record (`cell.toml`) and the datasheet. The areas are from
`signoff run signoff/sprat.toml` at commit 71323ea.

| Cell | Function | Transistors | Width (sites) | Area (um2) | Kit cells beside it |
|------|----------|-------------|---------------|------------|---------------------|
| sprat_mux2_tg_1 | Y = S ? D1 : D0 | 6 | 5 | 18.144 | sg13g2_mux2_1, 18.1 um2 |
| sprat_xnor2_hyb_1 | Y = A xnor B | 8 | 7 | 25.402 | sg13g2_xnor2_1, 14.5 um2 |
| sprat_fa_hyb_1 | S = A ^ B ^ CI, CO = maj(A, B, CI) | 22 | 13 | 47.174 | kit composite adder, 50.8 um2 |
| sprat_fa_mirror_1 | as above | 28 | 10 | 36.288 | kit composite adder, 50.8 um2 |
| sprat_ha_1 | S = A ^ B, CO = A & B | 16 | 10 | 36.288 | sg13g2_xor2_1 and sg13g2_and2_1, 23.6 um2 |

The kit composite adder is sg13g2_xor2_1 twice beside sg13g2_and2_1 and
sg13g2_a21o_1, the mapping that Yosys gives for a one-bit sum. Y of the two
leaves and CO of sprat_fa_hyb_1 are pass-through outputs, driven through a
transmission gate from an input pin, so those three cells are `dont_use` in
Liberty. Every body is tied to its rail.

The adders were sized on their schematics by the adder study
(`doc/study.rst`), which also compares every cell with the kit cells it
replaces. After extraction the hybrid adder spends 1.33 times the mirror
adder's energy, and both full adders are slower than the kit composite
(`make study` at commit 71323ea), so the library does not yet meet the target it
is built for. These misses, and
the cells and checks of the plan that are not built yet, are rows of
`signoff/pending`, which CI prints.

## 3. Sign-off

The project needs the machine's `signoff` command, which judges DRC,
abutment, LVS, extraction, LEF, originality, logic, Liberty, timing arcs,
rebuilt views and planted faults. Its configuration is `signoff/sprat.toml`,
which includes the locked specification `signoff/sprat.limits.toml`. Only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure is a row of `signoff/pending`, so the library is not signed off while
that list holds a row.

## 4. Tools

The tools below are used where the machine has them.

| Tool | Use |
|------|-----|
| signoff | sign-off of the library |
| Magic 8.3 | the leaves' transistors from the kit's `sg13g2::sg13_lv_nmos_draw` and `sg13_lv_pmos_draw` |
| KLayout 0.30 (Python module `klayout`) | placement, wiring, LEF writing, checks |
| ngspice 45 | review benches, and sign-off's simulations |
| netgen | LVS inside sign-off |
| Yosys 0.69 | the kit composite adder of the study, in a unit test |
| OpenROAD (with the flow scripts' ihp-sg13g2 power grid in `$FLOW_HOME`) | the routed block in `block/` |
| Python 3.11 with pytest | build scripts and unit tests |

The Python packages come from `pyproject.toml` (`klayout`, and `pytest` for the
tests). The plan names no other package, so none is replaced.

The LEF abstracts are written by `sprat/lef.py` rather than by Magic's
`lef write`, because Magic's abstract of these cells puts GatPoly into the pin
geometry and writes `CLASS BLOCK` with no site. The writer covers every piece
of Metal1 and Metal2 that is not a pin with an obstruction, and gives each
signal pin the gate and diffusion areas that it reaches, as the kit's LEF
does.

Each cell's function, ports, pass-through pins and width are written once, in
`cells/CELL/cell.toml`. The build's cell list, the Verilog models
(`python -m sprat.verilog`) and the Liberty files are made from these records.

The adders' recipes draw their transistors themselves rather than with
Magic's generator, because a generated device carries its own contacts and
diffusion, so two devices cannot share an uncontacted series node or a
narrow contacted one. The label check (`python -m sprat.checks labels`)
extracts each layout with KLayout, compares it with the schematic and ties
every text label to the schematic net of its name.
