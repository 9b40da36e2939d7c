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
| `sprat_block.tcl` | OpenROAD: floorplan, tracks, pins, power grid, stripe instances, placement, fill, routing, antenna check |
| `stream.py` | KLayout: the block's GDS from the routed DEF and the cell GDS files |

OpenROAD reads `build/block/sprat_block_in.v`, which is the hand-written
netlist with the stripe instances of section 3 added.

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
read. `make block` runs it on the netlist with the stripe instances before
placement and on the routed netlist after. The block's input ports count as restoring, because
its surroundings drive them from flip-flops.

The block's timing is not signed off by Liberty alone. The sprat Liberty
files hold functions and areas only, and a pass-through stage is slower
behind a real driver than its Liberty delay says (review case DR-9), so the
SDC is read but no timing figure of this block is claimed.

## 3. Stripe instances

The platform's power grid is built before placement, and it drops a via
stack from Via1 up to TopMetal1 onto every Metal1 follow-pin rail wherever a
TopMetal1 stripe of the rail's net crosses it, whatever cell sits there. The
stack lands 1.84 um by 0.29 um of Metal2 on the rail, so a cell's own Metal2
near a rail is shorted to the supply or breaks M2.b. Every cell is therefore
held to a clear band around its three rails by the rail band check
(`python -m sprat.checks rail-band`), which `make` runs after the layouts,
and the block places each cell that carries Metal2 under both kinds of
stripe, so that the DRC and LVS of the routed block see the stacks on its
rails.

The grid of this floorplan has the TopMetal1 stripes below.

| Net | Centre x (um) | Width (um) | Stacks land on |
|-----|---------------|------------|----------------|
| VSS | 30.88 | 2.2 | the bottom and top rails of a sprat cell |
| VDD | 68.68 | 2.2 | the middle rail of a sprat cell |

The cells that carry Metal2 are found from the built layouts: every row cell
whose `build/gds/CELL.gds` holds a Metal2 (10/0) shape. The steps are given
in the table below.

| Step | Command | Result |
|------|---------|--------|
| add | `python -m sprat.block block/sprat_block.v --stripes build/block/sprat_block_in.v` | `stripe_vss_CELL` and `stripe_vdd_CELL` for each such cell, with their inputs on flip-flop outputs in netlist order and their outputs open, then the block check of the whole netlist |
| place | `sprat_block.tcl`, after `pdngen` | each instance centred on a vertical stripe of its net on the site grid, from the bottom row of the core up, in R0, and fixed before global placement |
| confirm | `python -m sprat.block build/block/sprat_block.v --def build/block/sprat_block.def` | a via stack of the instance's net (Via1, Via2, Via3, Via4 and TopVia1 at one point) on each of its rails of that net, with its centre inside the instance |

The inputs come from flip-flops, so the stripe instances keep the
pass-through rules of section 2. A confirmation fails when an instance is
missing, unplaced, rotated or of another cell, or when the stack on one of
its rails is missing, incomplete or of the other net. When no cell carries
Metal2, no instance is added and both commands say so.

## 4. Results

The figures below are from `make block` at commit d1b5a92.

| Figure | Value |
|--------|-------|
| die | 100.80 um by 98.28 um |
| core | 66.24 um by 60.48 um, 138 sites by 16 CoreSite rows |
| instances | 26 placed by the design (the two stripe instances of sprat_fa_hyb_1 among them), 264 with fill |
| cell area | 1016 um2, 25 % of the core |
| wirelength | 1411 um (Metal2 875 um, Metal3 536 um) |
| antennas | `check_antennas`: no net and no pin violation |

The detailed router's violation count after each iteration was as listed
below.

| Iteration | Violations |
|-----------|------------|
| 0 | 9 |
| 1 | 0 |

`signoff run signoff/sprat.toml` streams nothing of its own: its `routed`
item reads `build/block/sprat_block.odb` and `build/block/sprat_block.gds`,
and at commit d1b5a92 (`--only routed`) it found every row cell as now
drawn, no violation in the kit's DRC decks, and all 612 devices matched in
LVS. The block check found the VSS stacks at x = 30.88 um on both outer rails
of `stripe_vss_sprat_fa_hyb_1` and the VDD stack at x = 68.68 um on the
middle rail of `stripe_vdd_sprat_fa_hyb_1`.
