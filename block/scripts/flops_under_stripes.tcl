# POST_PDN_TCL of the block (config.mk): puts one flop of each flop cell under a TopMetal1 stripe
# of VDD and one under a TopMetal1 stripe of VSS, before placement, and marks them FIRM so that
# no placer moves them. The platform's grid drops a via stack Via1..TopVia1 on every Metal1 rail
# under every stripe; the block must show that each cell survives it under either supply
# (issue 5). The positions are computed from the grid itself (no coordinate is written here), so
# a change of floorplan or grid keeps a flop of each cell under each stripe, and a grid without
# such a stripe stops the flow with an error.
#
# SKAFF_FLOP_CELLS (config.mk, from cells.mk) lists the flop masters. For the cell at position i
# of the list, its instances sorted by name take the stripes in the order VDD, VSS; each is
# centred on its stripe (snapped to its site grid, and moved back inside the row if centring
# leaves it) in row middle + i of its site's rows, so that the cells under one stripe sit in rows
# of their own.

set block [ord::get_db_block]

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

# The instances of a master, sorted by name.
proc skaff_instances_of { block cell } {
  set names {}
  foreach inst [$block getInsts] {
    if { [[$inst getMaster] getName] == $cell } {
      lappend names [$inst getName]
    }
  }
  return [lsort $names]
}

# The rows of a site, sorted by y.
proc skaff_rows_of_site { block site_name } {
  set rows {}
  foreach row [$block getRows] {
    if { [[$row getSite] getName] == $site_name } {
      lappend rows [list [lindex [$row getOrigin] 1] $row]
    }
  }
  if { [llength $rows] == 0 } {
    error "flops_under_stripes: no row of site $site_name"
  }
  set out {}
  foreach r [lsort -integer -index 0 $rows] {
    lappend out [lindex $r 1]
  }
  return $out
}

set stripes [dict create]
foreach net_name {VDD VSS} {
  dict set stripes $net_name [skaff_stripe_in_core $block $net_name]
}

set cells $::env(SKAFF_FLOP_CELLS)
if { [llength $cells] == 0 } {
  error "flops_under_stripes: SKAFF_FLOP_CELLS is empty"
}
set cell_index 0
foreach flop_cell $cells {
  set flops [skaff_instances_of $block $flop_cell]
  if { [llength $flops] < 2 } {
    error "flops_under_stripes: [llength $flops] instance(s) of $flop_cell, need 2"
  }
  set master [[$block findInst [lindex $flops 0]] getMaster]
  set rows [skaff_rows_of_site $block [[$master getSite] getName]]
  set row_index [expr { [llength $rows] / 2 + $cell_index }]
  if { $row_index >= [llength $rows] } {
    error "flops_under_stripes: $flop_cell needs row $row_index of [llength $rows]"
  }
  set row [lindex $rows $row_index]
  set row_x [lindex [$row getOrigin] 0]
  set row_y [lindex [$row getOrigin] 1]
  set site_w [$row getSpacing]
  set row_end [expr { $row_x + [$row getSiteCount] * $site_w }]
  set width [$master getWidth]

  foreach flop [lrange $flops 0 1] net_name {VDD VSS} {
    lassign [dict get $stripes $net_name] sx0 sx1
    # Centre on the stripe, on the site grid, moved back inside the row where centring leaves it
    # (the kit's 12.96 um sg13g2_dfrbpq_1 centred on the VDD stripe ends past the core); it must
    # still overlap the stripe.
    set sites [expr { round((($sx0 + $sx1) / 2.0 - $width / 2.0 - $row_x) / $site_w) }]
    set last_site [expr { [$row getSiteCount] - int(ceil(double($width) / $site_w)) }]
    set sites [expr { max(0, min($sites, $last_site)) }]
    set x [expr { $row_x + $sites * $site_w }]
    if { $x + $width > $row_end || $x >= $sx1 || $x + $width <= $sx0 } {
      error "flops_under_stripes: $flop ($flop_cell, [expr { $width }] dbu wide) cannot sit under the $net_name stripe $sx0..$sx1 inside the row $row_x..$row_end"
    }
    set inst [$block findInst $flop]
    $inst setOrient [$row getOrient]
    $inst setLocation $x $row_y
    $inst setPlacementStatus FIRM
    puts "flops_under_stripes: $flop ($flop_cell) at ($x, $row_y) [$row getOrient] under the $net_name stripe $sx0..$sx1"
  }
  incr cell_index
}
