# ==============================================================================
# post_cts.tcl   Select gates fed straight from the ph2 port
# ==============================================================================

# The tree builder gives the four select gates a tree of their own, two
# buffers deep (0.85 ns at the slow corner), which the 2.0 ns select budget
# cannot carry. Remove those buffers so the gates take ph2 from the port. The
# registers keep their own tree.
set selects [get_ports {sel1 sel0 selb1 selb0}]
set clocked [lmap cell [get_fanout -from [get_ports ph2] -only_cells] {get_name $cell}]
set gate_tree {}
foreach cell [get_fanin -to $selects -only_cells] {
  if { [get_property $cell is_buffer] && [get_name $cell] in $clocked } {
    lappend gate_tree $cell
  }
}

# Called with no instances, remove_buffers removes every buffer in the design.
if { [llength $gate_tree] == 0 } {
  error "no clock buffers ahead of the select gates"
}
remove_buffers {*}$gate_tree

# The tree's balancing load is left on the port
eliminate_dead_logic

# Timing repair of the stock step, after the change
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
