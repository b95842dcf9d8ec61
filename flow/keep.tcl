# HAND-PLACED CELLS
# The delay chains and the qualifier gates are sized by the transistor
# benches. Without dont_touch, remove_buffers takes out all 88 delay buffers
# and hold repair puts dlygate4sd3_1 cells in their place.
set hand_placed [get_cells {delay* write_gate write_buffer read_gate bias_gate}]
if { [llength $hand_placed] != 92 } {
  error "expected 92 hand-placed cells, found [llength $hand_placed]"
}
set_dont_touch $hand_placed
