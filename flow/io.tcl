# ==============================================================================
# io.tcl              the top's register port, clocks and reset, in the middle gap
# ==============================================================================
# IO_CONSTRAINTS of flow/config.mk. The register block sits in the middle of the band between
# the two rows of lanes, so its port enters through the gap between lanes 3 and 4 (top edge) and
# lanes 11 and 12 (bottom edge), 1062 to 1112 um: the combinational read from reg_address_i to
# reg_read_data_o then crosses a quarter of the die rather than half of it each way, and the
# clock trees start in the middle. Each lane's own ports face it from the die's long edges.

set_io_pin_constraint -region top:1062-1112 -pin_names {
  clk_i tx_clk_i rst_ni reg_write_i reg_address_i* reg_write_data_i*
}
set_io_pin_constraint -region bottom:1062-1112 -pin_names {
  reg_read_data_o*
}
