# ==============================================================================
# macros.tcl          the sixteen lanes: two rows of eight around the register band
# ==============================================================================
# MACRO_PLACEMENT_TCL of flow/config.mk. Lanes 0 to 7 sit upright above the band and 8 to 15
# mirrored below it, so that each lane's north edge, with the top's ports, faces the die's edge
# and its south edge, with the register and clock pins, faces the band (flow/lane/io.tcl).
# Steps are whole sites (0.46 um) and rows (2.72 um); the middle gap is 40.02 um wider than the
# others, for the ports that flow/io.tcl puts there.

set placed 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getName] ne "lane"} continue
  if {![regexp {g_lane\\?\[([0-9]+)\\?\]} [$inst getName] -> l]} {
    error "macros.tcl: lane instance [$inst getName] has no lane number"
  }
  set x [expr {39.56 + 259.44 * ($l % 8) + ($l % 8 >= 4 ? 40.02 : 0.0)}]
  if {$l < 8} {
    place_macro -macro_name [$inst getName] -location [list $x 429.76] -orientation R0
  } else {
    place_macro -macro_name [$inst getName] -location [list $x 40.8] -orientation MX
  }
  incr placed
}
if {$placed != 16} {
  error "macros.tcl: placed $placed lanes, not 16"
}
