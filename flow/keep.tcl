# SYNTHESIS CHECK
# The flow's own synthesis must give the cells of rtl/sequencer.tcl.
foreach {master count} {
  sky130_fd_sc_hd__clkdlybuf4s18_1 92
  sky130_fd_sc_hd__dlrtn_1 21
  sky130_fd_sc_hd__dlrtn_2 2
  sky130_fd_sc_hd__dfrtn_1 1
  sky130_fd_sc_hd__dfrtp_1 1
  sky130_fd_sc_hd__nand2_4 1
  sky130_fd_sc_hd__clkinv_16 1
  sky130_fd_sc_hd__nor2b_2 1
  sky130_fd_sc_hd__buf_2 2
} {
  set found [llength [get_cells -filter "ref_name == $master"]]
  if { $found != $count } {
    error "synthesis gave $found $master, expected $count"
  }
}

# HAND-PLACED CELLS
# The delay chains and the qualifier gates are sized by the transistor
# benches. Without dont_touch, remove_buffers takes out all 92 delay buffers
# and hold repair puts dlygate4sd3_1 cells in their place.
set hand_placed [get_cells {delay* ce_latch we_latch write_gate write_buffer read_gate read_buffer bias_buffer}]
if { [llength $hand_placed] != 99 } {
  error "expected 99 hand-placed cells, found [llength $hand_placed]"
}
set_dont_touch $hand_placed
