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
| `make` | device cells, layouts (`build/gds`), LEF (`build/lef`), extracted netlists (`build/extracted`), characterisation at every locked corner (`build/characterise`), Liberty (`build/lib`), Verilog models (`build/verilog`) and the routed block (`build/block`) |
| `make test` | the unit tests, then `signoff run signoff/sprat.toml` |

`make update-views` copies the built LEF, Liberty and Verilog over the
committed copies in `lef/`, `lib/` and `verilog/`, which sign-off compares
with the built ones. `make datasheets` runs the pass-through bench and writes
the generated sections of the datasheets from the committed Liberty.
`make template` regenerates `tech/template.csv` from the kit and the
platform's power grid. `make review` runs the review benches in
`benches/review`. `make study` runs the adder
study at tt and `make study CORNER=ss` at the slow corner; CI runs the study
only as sign-off's bench. `make sizing` runs the layout-model search that sized the
full adders, every batch of `doc/study.rst` (about 30 minutes on 8 cores, not
part of CI); each candidate is drawn by its cell's recipe, its devices get
the diffusion that the strips give them and its nets the wiring table of the
floorplan (`cells/CELL/wiring.csv`, written by `python -m sprat.sizing
--wiring CANDIDATE`). `make deck` writes the study's sign-off deck again. `make block` places and routes the
block of `block/` beside kit cells with OpenROAD and streams its GDS
(`block/README.md`).

## 2. Cells

The cells built so far are listed below; each folder under `cells/` holds the
schematic, the cell record (`cell.toml`) and the datasheet. The areas are from
`signoff run signoff/sprat.toml` at commit d1b5a92.

| Cell | Function | Transistors | Width (sites) | Area (um2) | Kit cells beside it |
|------|----------|-------------|---------------|------------|---------------------|
| sprat_mux2_tg_1 | Y = S ? D1 : D0 | 6 | 5 | 18.144 | sg13g2_mux2_1, 18.1 um2 |
| sprat_xnor2_hyb_1 | Y = A xnor B | 8 | 7 | 25.402 | sg13g2_xnor2_1, 14.5 um2 |
| sprat_fa_hyb_1 | S = A ^ B ^ CI, CO = maj(A, B, CI) | 22 | 14 | 50.803 | kit composite adder, 50.8 um2 |
| sprat_fa_mirror_1 | as above | 28 | 10 | 36.288 | kit composite adder, 50.8 um2 |
| sprat_ha_1 | S = A ^ B, CO = A & B | 16 | 10 | 36.288 | sg13g2_xor2_1 and sg13g2_and2_1, 23.6 um2 |

The kit composite adder is sg13g2_xor2_1 twice beside sg13g2_and2_1 and
sg13g2_a21o_1, the mapping that Yosys gives for a one-bit sum. Y of the two
leaves and CO of sprat_fa_hyb_1 are pass-through outputs, driven through a
transmission gate from an input pin, so those three cells are `dont_use` in
Liberty. Every body is tied to its rail.

The full adders were sized by the adder study (`doc/study.rst`) on netlists
that carry their layouts' diffusion and wiring, against the extracted kit
composite, and the study compares every cell with the kit cells it
replaces. After extraction the mirror adder meets the kit composite's delay
at 0.66 of its energy, and the hybrid adder spends 1.07 times the mirror
adder's energy at 1.29 times the kit composite's delay (`make study` at
commit d1b5a92), so the library does not yet meet the target it is built
for. These misses, with their causes, and the cells and checks of the plan
that are not built yet, are rows of `signoff/pending`, which CI prints.

## 3. Sign-off

The project needs the machine's `signoff` command, which judges DRC,
abutment, LVS, extraction, LEF, originality, logic, Liberty, timing arcs,
rebuilt views and planted faults. Its configuration is `signoff/sprat.toml`,
which includes the locked specification `signoff/sprat.limits.toml`. Only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure is a row of `signoff/pending`, so the library is not signed off while
that list holds a row.

## 4. Characterisation

The Liberty files `lib/sprat_tt_1p20V_25C.lib` and `lib/sprat_ss_1p08V_125C.lib`
are written by `python -m sprat.liberty` from ngspice runs of
`python -m sprat.characterise` on the netlists that `signoff extract` writes,
with the kit's PSP models at each corner of the locked limits file. The
header and thresholds come from the kit's own Liberty file of the same corner.
The index holds the kit's seven slews and seven loads and six points added at
middles of its steps, 38.1, 57.6 and 485.1 ps and 3.5, 7 and 12.2 fF, because
a pass-through output's delay bends below 10 fF and its transition below 60 ps
of input slew. A cell's record can add points to the tables of one arc
(`[[index]]` in `cell.toml`), inside the first and last index values.
sprat_fa_hyb_1 adds 951.9, 1574.1 and 1885.2 ps and 2.25, 86.4 and 144 fF to A
to CO, whose pass-through transition bends there, so those tables carry their
own 13 x 13 index and the Liberty a template of that size. Every ngspice run
has one thread and a run folder of its own, sweeps its points inside one
`.control` block and prints one tagged line a point. A point that prints no
line, or a line with a value missing, fails the run.

The method is summarised in the table below.

| Item | Method |
|------|--------|
| arcs | every input to every output that its function lets it change, with each side state that sensitises it |
| probe | every side state at both output edges, at three points on the grid's diagonal (first slew and load, middle slew and load, last slew and load), to size the stop time and time step of its sweep and to pick the `when` state |
| index | 10 x 10, the kit's 7 x 7 with the six added points; an arc's record may add more to its own tables |
| sweep | every side state at both output edges on its arc's full grid |
| table without `when` | at each point the delay of the slowest side state and the largest transition of any side state, which does not jump where the slowest state changes |
| table under `when` | the fastest side state's own sweep on the full grid, where that state is faster than the slowest by more than 5 % and 2 ps at some probe point (review case R-2) |
| timing sense | `non_unate` where the side states give both senses |
| input | straight ramp, 0 to 100 % in the slew over 0.6 |
| thresholds | 50 % for delay, 20 and 80 % for slew |
| stop time | the ramp plus 1.5 times the settling time that the probe saw at that load, counted from the start of its ramp, plus 0.1 ns |
| settled | the supply charge stays within 0.2 fC plus 1 % of its final value, before the last tenth of the window |
| time step | at most 1/30 of the output slew that the probe saw at that load, from 1 to 50 ps |
| pin capacitance | charge from the pin's source over VDD at the first slew, every output at the first load, each edge averaged over the side states |
| leakage | power from every source at the operating point of each input state |
| internal energy | energy from VDD less leakage over the window, and less C VDD^2 on a rising output where the supply energy grows with the load at least half as fast as C VDD^2 does |

The bench `side_states` (`python -m sprat.sidestates`), which `signoff run`
runs at tt and ss, checks the tables without `when` against every side state.
It simulates each state on the extracted netlist at the first, middle and last
index of both axes, and the row `side_states` holds each delay and transition
within 5 % or 2 ps of what the method table above defines.

The bench `between_points` (`python -m sprat.between`), which `signoff run`
also runs at tt and ss, checks every table, conditional ones included,
between its index points. It simulates the centres of the grid cells of the
first row, the first column and a diagonal from the first cell to the last,
and the row `between_points` holds each entry to the same bound. A table
under `when` is judged against the side states that its condition allows,
and a table without one against every side state, as in `side_states`.
With `--every` the bench takes the centre of every grid cell. On the Liberty
of commit 942d84b every delay held there at tt and ss, and transitions missed
at 34 and 36 of 7,182 points, where a table's transition bends along a line
that runs diagonally across the grid (`signoff/pending`).

The supply energy of a pass-through output hardly grows with its load,
because the input pin charges it, so no C VDD^2 is taken off there. The
Verilog models in `verilog/` take their `specify` delays from the tt Liberty
at the kit's middle slew (329.4 ps) and four sg13g2_inv_1 inputs of load
(11.47 fF).

The cost of a corner is given below. It is the sum of the seconds of every
ngspice run, which the characteriser keeps in its results, from `bash .ci/run`
in a clean clone at commit 5911c57 under `taskset -c 0,1`, where the stage
took 2348 s.

| Corner | ngspice runs | Transients | Core-minutes |
|--------|--------------|------------|--------------|
| tt | 226 | 11,032 | 46.3 |
| ss | 226 | 11,032 | 31.8 |

The full adders take most of it: sprat_fa_hyb_1 3,996 transients a corner,
of which its 13 x 13 tables of A to CO add 276, and sprat_fa_mirror_1 3,720
(17.7 and 21.3 core-minutes at tt). In the same CI run `signoff run` took
1138 s. From start to end, beside the other checks, the bench `side_states`
took 270 s at tt and 345 s at ss, and the bench `between_points` 728 s at tt
and 545 s at ss. The stages of the run took 3653 s, 53 s more than the plan's
60 minutes on 2 cores (`signoff/pending`).

## 5. Tools

The tools below are used where the machine has them.

| Tool | Use |
|------|-----|
| signoff | sign-off of the library |
| Magic 8.3 | the leaves' transistors from the kit's `sg13g2::sg13_lv_nmos_draw` and `sg13_lv_pmos_draw` |
| KLayout 0.30 (Python module `klayout`) | placement, wiring, LEF writing, checks |
| ngspice 45 | characterisation, review benches, the pass-through bench, and sign-off's simulations |
| netgen | LVS inside sign-off |
| Yosys 0.69 | the kit composite adder of the study, in a unit test |
| OpenROAD (with the flow scripts' ihp-sg13g2 power grid in `$FLOW_HOME`) | the routed block in `block/`, and the power grid from which the template table takes its Metal2 band |
| Icarus Verilog | compiles the generated Verilog models in a unit test |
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
`cells/CELL/cell.toml`. The build's cell list, the characteriser's arcs, the
Liberty pins and the Verilog models (`python -m sprat.verilog`) are made from
these records.

The adders' recipes draw their transistors themselves rather than with
Magic's generator, because a generated device carries its own contacts and
diffusion, so two devices cannot share an uncontacted series node or a
narrow contacted one. The label check (`python -m sprat.checks labels`)
extracts each layout with KLayout, compares it with the schematic and ties
every text label to the schematic net of its name.

The rail band check (`python -m sprat.checks rail-band`), which `make` runs
after the layouts, fails every Metal2 shape of a cell that reaches into the
open band around one of its three rails, at any x. The band's half-height is
the row `metal2_rail_band` of the template table (0.355 um), the half-height
of the Metal2 that the power grid's via stack lands on a rail plus the Metal2
spacing, because the grid drops that stack wherever a stripe crosses a rail.
