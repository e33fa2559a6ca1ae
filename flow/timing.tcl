# ==============================================================================
# timing.tcl          bench flow's timing of the routed logic at one library corner
# ==============================================================================
# sta -no_init -exit flow/timing.tcl (OpenSTA, OpenROAD's timer), with HAYLINE_LIBS (the corner's
# Liberty), HAYLINE_RESULTS (the top's results folder), HAYLINE_LANE_RESULTS (the lane's),
# HAYLINE_SDC and HAYLINE_OUT (where the applied SDC goes). The top is timed whole: its routed
# netlist with each of the sixteen lanes' routed netlist in place, every instance with the
# parasitics that OpenRCX extracted in its own flow (6_final.spef), one corner a session, as
# signoff times them. The SDC is read with the tree built, so its clocks are propagated.

foreach library $::env(HAYLINE_LIBS) {
  read_liberty $library
}
read_verilog $::env(HAYLINE_LANE_RESULTS)/6_final.v
read_verilog $::env(HAYLINE_RESULTS)/6_final.v
link_design hayline_logic

proc read_parasitics {} {
  read_spef $::env(HAYLINE_RESULTS)/6_final.spef
  foreach lane [get_cells -filter "ref_name == lane" *] {
    read_spef -path [get_full_name $lane] $::env(HAYLINE_LANE_RESULTS)/6_final.spef
  }
}

read_parasitics
set ::clock_tree_built 1
read_sdc $::env(HAYLINE_SDC)
# set_load in the SDC is timed wrongly until the parasitics are read again ('signoff help timing')
read_parasitics

report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3
puts "lanes [llength [get_cells -filter "ref_name == lane" *]]"
puts "leaf cells [llength [get_cells -hierarchical -filter "is_hierarchical == false" *]]"
puts "registers [llength [all_registers]]"
write_sdc -no_timestamp $::env(HAYLINE_OUT)

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_checks -path_delay max -group_path_count 1 -format end -digits 3
report_checks -path_delay min -group_path_count 1 -format end -digits 3
