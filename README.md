# sprat

sprat is a library of low-energy full-adder leaf cells for IHP SG13G2 at
1.2 V. Every cell is drawn double-height (7.56 um, VSS at the bottom and top
edges and VDD along the middle) on a site of its own, `sprat_site`, so that it
sits in any pair of OpenROAD CoreSite rows beside the kit's cells. Layouts are
generated from source: Magic draws each transistor with the kit's device
generators, and Python places and wires the devices with `klayout.db` on a
frame taken from the kit's own LEF and GDS. The first cells are the two leaves
of the hybrid adder, a transmission-gate mux and a hybrid XNOR.

## 1. Use

The library is built and tested with two commands.

| Command | Result |
|---------|--------|
| `make` | device cells, layouts (`build/gds`), LEF (`build/lef`), Liberty (`build/lib`) and the study at tt (`build/study`) |
| `make test` | the unit tests, then `signoff run signoff/sprat.toml` |

`make update-views` copies the built LEF and Liberty over the committed copies
in `lef/` and `lib/`, and sign-off compares the two. `make template`
regenerates `tech/template.csv` from the kit. `make review` runs the review
benches in `benches/review`. `make study CORNER=ss` runs the adder study at
the slow corner, `make sizing` runs the search that sized the adders (it takes
about 40 minutes on 8 cores and is not part of CI), and `make deck` writes the
study's sign-off deck again.

## 2. Cells

The cells built so far are listed below; each folder under `cells/` holds the
schematic and the datasheet. The figures are from `signoff run
signoff/sprat.toml` at commit b05dc25.

| Cell | Function | Transistors | Width (sites) | Area (um2) | Kit cell beside it |
|------|----------|-------------|---------------|------------|--------------------|
| sprat_mux2_tg_1 | Y = S ? D1 : D0 | 6 | 5 | 18.14 | sg13g2_mux2_1, 18.1 um2 |
| sprat_xnor2_hyb_1 | Y = A xnor B | 8 | 7 | 25.40 | sg13g2_xnor2_1, 14.5 um2 |

The three central adders, sprat_fa_hyb_1 (22 transistors), sprat_fa_mirror_1
(28) and sprat_ha_1 (16), have sized schematics so far, and no layout. Their
sizes come from the search of the adder study (`doc/study.rst`), which also
compares every cell with the kit cells it replaces.

The cells and checks of the plan that are not built yet are rows of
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
| Magic 8.3 | transistors from the kit's `sg13g2::sg13_lv_nmos_draw` and `sg13_lv_pmos_draw` |
| KLayout 0.30 (Python module `klayout`) | placement, wiring, LEF writing, checks |
| ngspice 45 | review benches, and sign-off's simulations |
| netgen | LVS inside sign-off |
| Yosys 0.69 | the kit composite adder of the study, in a unit test |
| OpenROAD | the routed block, once it is built |
| Python 3.11 with pytest | build scripts and unit tests |

The Python packages come from `pyproject.toml` (`klayout`, and `pytest` for the
tests). The plan names no other package, so none is replaced.

The LEF abstracts are written by `sprat/lef.py` rather than by Magic's
`lef write`, because Magic's abstract of these cells puts GatPoly into the pin
geometry and writes `CLASS BLOCK` with no site.
