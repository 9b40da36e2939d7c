# ------------------------------------------------------------------------------
# sprat_block.tcl: floorplan, place and route of the block
# ------------------------------------------------------------------------------
set kit      $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set out      $::env(BLOCK_OUT)

# one thread, so that the router's iterations repeat from run to run
set_thread_count 1

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
read_lef lef/sprat_site.lef
foreach lef [lsort [glob lef/sprat_*.lef]] {
  if {[file tail $lef] ne "sprat_site.lef"} { read_lef $lef }
}
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty lib/sprat_tt_1p20V_25C.lib
read_verilog $out/sprat_block_in.v
link_design sprat_block
read_sdc block/sprat_block.sdc

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# 138 sites by 16 CoreSite rows inside a 17 um margin, the least core that
# the platform's power grid takes
initialize_floorplan -site CoreSite -additional_sites sprat_site \
  -die_area {0 0 100.80 98.28} -core_area {17.28 18.90 83.52 79.38}
make_tracks
place_pins -hor_layers Metal3 -ver_layers Metal2
source $platform/pdn.tcl
pdngen

# ------------------------------------------------------------------------------
# Stripe instances
# ------------------------------------------------------------------------------
# Each cell that carries Metal2 comes twice in the netlist, as
# stripe_vss_CELL and stripe_vdd_CELL. Each is centred on a vertical stripe
# of its net and fixed before placement, so that the grid's via stacks land
# on its rails.
set block [ord::get_db_block]
set core  [$block getCoreArea]
set site  [[lindex [$block getRows] 0] getSite]

proc stripe_centre {block core net} {
  foreach swire [[$block findNet $net] getSWires] {
    foreach wire [$swire getWires] {
      if {[$wire isVia] || [$wire getWireShapeType] ne "STRIPE" || [$wire getDY] <= [$wire getDX]} { continue }
      set centre [expr {([$wire xMin] + [$wire xMax]) / 2}]
      if {$centre > [$core xMin] && $centre < [$core xMax]} { return $centre }
    }
  }
  error "no vertical $net stripe inside the core"
}

set stripes 0
set micron [$block getDbUnitsPerMicron]
foreach net {VSS VDD} {
  set y [$core yMin]
  foreach inst [$block getInsts] {
    set name [$inst getName]
    if {![string match "stripe_[string tolower $net]_*" $name]} { continue }
    set centre [stripe_centre $block $core $net]
    set width  [[$inst getMaster] getWidth]
    set height [[$inst getMaster] getHeight]
    set step   [$site getWidth]
    set x [expr {[$core xMin] + round(($centre - $width / 2.0 - [$core xMin]) / double($step)) * $step}]
    if {$x < [$core xMin] || $x + $width > [$core xMax] || $y + $height > [$core yMax]} {
      error "$name does not fit under the $net stripe inside the core"
    }

    # odb's FIRM is written as FIXED in the DEF
    $inst setOrient R0
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
    puts [format "stripe instance %s: (%.2f, %.2f) under the %s stripe at x = %.2f" \
      $name [expr {double($x) / $micron}] [expr {double($y) / $micron}] $net [expr {double($centre) / $micron}]]
    set y [expr {$y + $height}]
    incr stripes
  }
}
if {$stripes == 0} { puts "stripe instances: none, no cell carries Metal2" }

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
global_placement -density 0.45 -skip_io
detailed_placement
check_placement -verbose
filler_placement {sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8}
check_placement -verbose

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -output_drc $out/route_drc.rpt -verbose 1
check_antennas -report_file $out/antenna.rpt

report_design_area
write_db $out/sprat_block.odb
write_def $out/sprat_block.def
write_verilog $out/sprat_block.v
