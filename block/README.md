# sprat_block

sprat_block is a small registered datapath that places and routes every row
cell of the library beside kit cells, so that sign-off can judge the cells in
a real block. Eight sg13g2_dfrbpq_1 register the inputs, a three-bit ripple
adder of sprat_fa_mirror_1, sprat_fa_hyb_1 and sprat_fa_mirror_1 adds them,
sprat_ha_1, sprat_xnor2_hyb_1 and sprat_mux2_tg_1 sit beside the adder, and
six more flip-flops register the results. sg13g2_buf_1 buffers the clock and
the reset, and two sg13g2_inv_1 restore the hybrid adder's carry before the
next bit.

## 1. Files

The block is built by `make block` into `build/block/`, and `make` includes
it. Nothing routed is committed.

| File | Content |
|------|---------|
| `sprat_block.v` | gate-level Verilog, written by hand |
| `sprat_block.sdc` | one 100 MHz clock on `clk`, 2 ns input and output delays |
| `sprat_block.tcl` | OpenROAD: floorplan, tracks, pins, power grid, placement, fill, routing, antenna check |
| `stream.py` | KLayout: the block's GDS from the routed DEF and the cell GDS files |

The floorplan uses `initialize_floorplan -site CoreSite -additional_sites
sprat_site`, so the double-height sprat cells share the kit's rows. The tracks
come from the pitches of the kit's technology LEF (`make_tracks` with no
arguments), and the platform's `pdn.tcl` builds the power grid unchanged.
Fill uses sg13g2_fill cells only. The router runs on one thread, so its
iterations repeat from run to run.

## 2. Pass-through rules

sprat_mux2_tg_1, sprat_xnor2_hyb_1 and sprat_fa_hyb_1 drive an output through
a transmission gate from an input pin, so they are placed by hand here and
never by synthesis. Each of their pass-through inputs is driven by a
restoring output (a flip-flop, sprat_fa_mirror_1 or sprat_ha_1), so no more
than one pass stage stands between two restoring stages.

The block check, `python -m sprat.block NETLIST`, holds this. It reads the
netlist and the cell records, and fails when a row cell is not instantiated,
when a pass-through input is driven by a pass-through output, by a constant
or by nothing, when a net has two drivers, and on a netlist that it cannot
read. `make block` runs it on the hand-written netlist before placement and on
the routed netlist after. The block's input ports count as restoring, because
its surroundings drive them from flip-flops.

The block's timing is not signed off by Liberty alone. The sprat Liberty
files hold functions and areas only, and a pass-through stage is slower
behind a real driver than its Liberty delay says (review case DR-9), so the
SDC is read but no timing figure of this block is claimed.

## 3. Results

The figures below are from `make block` at commit 71323ea.

| Figure | Value |
|--------|-------|
| die | 100.80 um by 98.28 um |
| core | 66.24 um by 60.48 um, 138 sites by 16 CoreSite rows |
| instances | 24 placed by the design, 282 with fill |
| cell area | 911 um2, 23 % of the core |
| wirelength | 1437 um (Metal2 1028 um, Metal3 403 um, Metal4 4 um) |
| antennas | `check_antennas`: no net and no pin violation |

The detailed router's violation count after each iteration was as listed
below.

| Iteration | Violations |
|-----------|------------|
| 0 | 8 |
| 1 | 4 |
| 2 | 14 |
| 3 (guide tiles) | 0 |

`signoff run signoff/sprat.toml` streams nothing of its own: its `routed`
item reads `build/block/sprat_block.odb` and `build/block/sprat_block.gds`,
and at commit 71323ea it found every row cell as now drawn, no violation in
the kit's DRC decks, and all 568 devices matched in LVS.
