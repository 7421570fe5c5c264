# make route-check (flow/route_check.py), ORFS POST_FLOORPLAN_TCL: places each instance under test
# where the block's plan says, before global placement, and fixes it there (FIRM: DEF FIXED; placement and the
# resizer leave it alone; detailed placement's check_placement checks it with the rest).
# Plan lines: <instance> <row> <site> <mirror>: row counted from the core's bottom row, site from
# the row's first site; mirror 1 flips the instance about its vertical axis in the row's own
# orientation (an N row gives FN, an FS row gives S). A line whose row has not the orientation
# family it names (N rows for N/FN, FS rows for FS/S: <family> as 5th word) stops the flow.
set block [ord::get_db_block]
set rows [lsort -integer -index 0 [lmap r [$block getRows] {list [lindex [$r getOrigin] 1] $r}]]
set rows [lmap r $rows {lindex $r 1}]
set f [open $::env(RC_PLAN)]
set plan [split [read $f] "\n"]
close $f
set placed 0
foreach line $plan {
  if {[llength $line] != 5} continue
  lassign $line name r s mirror family
  set inst [$block findInst $name]
  if {$inst == "NULL"} { utl::error FLW 9001 "route-check plan: no instance $name" }
  set row [lindex $rows $r]
  if {$row == ""} { utl::error FLW 9002 "route-check plan: $name on row $r, the core has [llength $rows]" }
  set orient [$row getOrient]
  if {[dict get {R0 N MX FS} $orient] != $family} {
    utl::error FLW 9003 "route-check plan: $name wants a $family row, row $r is $orient"
  }
  if {$mirror} { set orient [dict get {R0 MY MX R180} $orient] }
  if {$s < 0 || $s + [[$inst getMaster] getWidth] / [$row getSpacing] > [$row getSiteCount]} {
    utl::error FLW 9004 "route-check plan: $name at site $s leaves row $r"
  }
  lassign [$row getOrigin] x0 y0
  $inst setOrient $orient
  $inst setLocation [expr {$x0 + $s * [$row getSpacing]}] $y0
  $inst setPlacementStatus FIRM
  $inst setDoNotTouch 1
  incr placed
}
utl::info FLW 9005 "route-check: $placed instances placed and fixed from $::env(RC_PLAN)"
