# Decap cells before detailed routing, towards the Activ density minimum of
# 35 %: decap_4 carries 49 % Activ against the wide fillers' 34..37 %. Placed
# after routing they break M1.b; here the router sees their Metal1.
set block [ord::get_db_block]
filler_placement {sg13g2_decap_4 sg13g2_fill_2 sg13g2_fill_1}

# Decaps in every other row only: each adds 18 contacts and 6 pieces of
# source and drain, which the kit's latch-up rules grow step by step (most of
# its extra-rules deck's time). The rows without them and the narrow gaps stay
# open for the antenna repair's diodes; the fillers go in after routing.
set rows {}
foreach row [$block getRows] { lappend rows [[$row getBBox] yMin] }
set rows [lsort -integer -unique $rows]
set decaps 0
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if {$master eq "sg13g2_decap_4"} {
    set row [lsearch -exact -integer $rows [[$inst getBBox] yMin]]
    if {$row % 2 == 0} {
      # Locked: the detailed placer moves no decap under the routes
      $inst setPlacementStatus LOCKED
      incr decaps
      continue
    }
  } elseif {$master ni {sg13g2_fill_2 sg13g2_fill_1}} {
    continue
  }
  odb::dbInst_destroy $inst
}
puts "decaps placed: $decaps"
