# ==============================================================================
# timing.tcl          bench flow's timing of the routed logic at one library corner
# ==============================================================================
# openroad -exit flow/timing.tcl, with HAYLINE_LIBS (the corner's Liberty files: the kit's and,
# for the top, the lane's model at that corner), HAYLINE_RESULTS (the design's results folder),
# HAYLINE_SDC and HAYLINE_OUT (where the applied SDC goes). One corner a session, as signoff
# times them. The parasitics are OpenRCX's from the flow's final report (6_final.spef); the SDC
# is read with the tree built, so its clocks are propagated.

foreach library $::env(HAYLINE_LIBS) {
  read_liberty $library
}
read_db $::env(HAYLINE_RESULTS)/6_final.odb
read_spef $::env(HAYLINE_RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(HAYLINE_SDC)
# set_load in the SDC is timed wrongly until the parasitics are read again ('signoff help timing')
read_spef $::env(HAYLINE_RESULTS)/6_final.spef

report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3
report_design_area
puts "instances [llength [get_cells *]]"
puts "registers [llength [all_registers]]"
report_cell_usage
write_sdc -no_timestamp $::env(HAYLINE_OUT)

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
