# POST_PDN_TCL of the block (config.mk): puts one flop under a TopMetal1 stripe of VDD and one
# under a TopMetal1 stripe of VSS, before placement, and marks both FIRM so that no placer moves
# them. The platform's grid drops a via stack Via1..TopVia1 on every Metal1 rail under every
# stripe; the block must show that the flop survives it (issue 5). The position is computed from
# the grid itself (no coordinate is written here), so a change of floorplan or grid keeps a flop
# under each stripe, and a grid without such a stripe stops the flow with an error.
#
# SKAFF_FLOP_CELL (config.mk) names the flop master. The flops, sorted by name, take the stripes
# in the order VDD, VSS; each flop is centred on its stripe (snapped to its site grid) in the
# middle row of its site's rows.

set block [ord::get_db_block]
set flop_cell $::env(SKAFF_FLOP_CELL)

set flops {}
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getName] == $flop_cell } {
    lappend flops [$inst getName]
  }
}
set flops [lsort $flops]
if { [llength $flops] < 2 } {
  error "flops_under_stripes: [llength $flops] instance(s) of $flop_cell, need 2"
}

# The first TopMetal1 stripe of a supply net inside the core, as {xmin xmax}.
proc skaff_stripe_in_core { block net_name } {
  set core [$block getCoreArea]
  set net [$block findNet $net_name]
  if { $net == "NULL" } {
    error "flops_under_stripes: no net $net_name"
  }
  set found {}
  foreach swire [$net getSWires] {
    foreach box [$swire getWires] {
      if { [$box isVia] || [$box getWireShapeType] != "STRIPE" } { continue }
      if { [[$box getTechLayer] getName] != "TopMetal1" } { continue }
      if { [$box xMin] < [$core xMin] || [$box xMax] > [$core xMax] } { continue }
      lappend found [list [$box xMin] [$box xMax]]
    }
  }
  if { [llength $found] == 0 } {
    error "flops_under_stripes: no TopMetal1 stripe of $net_name inside the core"
  }
  return [lindex [lsort -integer -index 0 $found] 0]
}

# The middle row of the flop's site, sorted by y.
set master [[$block findInst [lindex $flops 0]] getMaster]
set site_name [[$master getSite] getName]
set rows {}
foreach row [$block getRows] {
  if { [[$row getSite] getName] == $site_name } {
    lappend rows [list [lindex [$row getOrigin] 1] $row]
  }
}
if { [llength $rows] == 0 } {
  error "flops_under_stripes: no row of site $site_name"
}
set rows [lsort -integer -index 0 $rows]
set row [lindex [lindex $rows [expr { [llength $rows] / 2 }]] 1]
set row_x [lindex [$row getOrigin] 0]
set row_y [lindex [$row getOrigin] 1]
set site_w [$row getSpacing]
set row_end [expr { $row_x + [$row getSiteCount] * $site_w }]
set width [$master getWidth]

foreach flop [lrange $flops 0 1] net_name {VDD VSS} {
  lassign [skaff_stripe_in_core $block $net_name] sx0 sx1
  # Centre on the stripe, on the site grid, inside the row.
  set sites [expr { round((($sx0 + $sx1) / 2.0 - $width / 2.0 - $row_x) / $site_w) }]
  set x [expr { $row_x + $sites * $site_w }]
  if { $x < $row_x || $x + $width > $row_end } {
    error "flops_under_stripes: $flop centred on the $net_name stripe leaves the row"
  }
  set inst [$block findInst $flop]
  $inst setOrient [$row getOrient]
  $inst setLocation $x $row_y
  $inst setPlacementStatus FIRM
  puts "flops_under_stripes: $flop at ($x, $row_y) [$row getOrient] under the $net_name stripe $sx0..$sx1"
}
