# Metal fill over the whole die: density_fill alone fills only the core, which
# left the 17.5 um margin at 2 % Metal2 (11 % of the die)
density_fill -rules $::env(FILL_CONFIG) -area [ord::get_die_area]

# Fill clear of the ports: density_fill keeps its spacing from wires but not
# from the ports' shapes at the die's edge (M2Fil.c). Spacing as in FILL_CONFIG
set block [ord::get_db_block]
set die [$block getDieArea]
set keepouts [dict create]
set reach [dict create]
foreach bterm [$block getBTerms] {
  foreach bpin [$bterm getBPins] {
    foreach box [$bpin getBoxes] {
      set layer [[$box getTechLayer] getName]
      set space [expr {[string match TopMetal* $layer] ? 4900 : 420}]
      dict lappend keepouts $layer [list [expr {[$box xMin] - $space}] [expr {[$box yMin] - $space}] \
                                      [expr {[$box xMax] + $space}] [expr {[$box yMax] + $space}]]
      # Reach into the die from the nearest edge
      set depth [expr {min([$box xMax] - [$die xMin], [$box yMax] - [$die yMin],
                           [$die xMax] - [$box xMin], [$die yMax] - [$box yMin]) + $space}]
      if {![dict exists $reach $layer] || $depth > [dict get $reach $layer]} { dict set reach $layer $depth }
    }
  }
}
set removed 0
foreach fill [$block getFills] {
  set layer [[$fill getTechLayer] getName]
  if {![dict exists $keepouts $layer]} { continue }
  # Ports lie at the edge: fill further in stays
  set rect [$fill getRect]
  set edge [dict get $reach $layer]
  if {[$rect xMin] > [$die xMin] + $edge && [$rect yMin] > [$die yMin] + $edge
      && [$rect xMax] < [$die xMax] - $edge && [$rect yMax] < [$die yMax] - $edge} {
    continue
  }
  foreach keepout [dict get $keepouts $layer] {
    lassign $keepout x0 y0 x1 y1
    if {[$rect xMin] < $x1 && [$rect xMax] > $x0 && [$rect yMin] < $y1 && [$rect yMax] > $y0} {
      odb::dbFill_destroy $fill
      incr removed
      break
    }
  }
}
puts "fill shapes removed beside the ports: $removed"
orfs_write_db $::env(RESULTS_DIR)/6_1_fill.odb
