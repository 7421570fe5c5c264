# Pin access as OpenROAD's detailed router sees it (checks/drt_access.py writes the DEF).
# Reads the flow's technology and kit-cell LEFs, our LEF and a DEF of placed instances, gives every signal pin a
# net of its own, makes the ihp-sg13g2 flow's routing tracks and runs DRT's pin access. Prints
# one line per instance pin: "AP <instance> <pin> <number of preferred access points> <x...>",
# and "PAFAIL <message>" when pin access stops (DRT-0073: a pin without any access point).
read_lef $::env(CSR_TECH_LEF)
read_lef $::env(CSR_SC_LEF) ;# the kit's cells: SITE CoreSite
read_lef $::env(CSR_CELL_LEF)
read_def $::env(CSR_DEF)
set_thread_count 1
set block [ord::get_db_block]
set n 0
foreach inst [$block getInsts] {
  foreach it [$inst getITerms] {
    if {[[$it getMTerm] getSigType] != "SIGNAL"} continue
    $it connect [odb::dbNet_create $block "n[incr n]"]
  }
}
source $::env(CSR_TRACKS)
set_routing_layers -signal Metal2-Metal5
if {[catch {pin_access -verbose 0} err]} { puts "PAFAIL $err" }
foreach inst [$block getInsts] {
  foreach it [$inst getITerms] {
    set mt [$it getMTerm]
    if {[$mt getSigType] != "SIGNAL"} continue
    set xs {}
    foreach ap [$it getPrefAccessPoints] { lappend xs [lindex [$ap getPoint] 0] }
    puts "AP [$inst getName] [$mt getName] [llength $xs] $xs"
  }
}
