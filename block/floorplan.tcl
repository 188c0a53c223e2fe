# =============================================================================
# block/floorplan.tcl    PRE_FLOORPLAN_TCL of the bus block
# =============================================================================
#
# The floorplan step's eliminate_dead_logic removes the extra drivers of a
# multi-driver net and the keepers as dead logic, so every cell and every
# signal net is set dont_touch. Dont-touch cells then miss the flow's global
# connections, so VDD and VSS are joined first; the supply nets themselves
# stay free, since the grid must add pins to them.

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch [get_cells *]
foreach net [get_nets *] {
  if { [get_full_name $net] ni {VDD VSS} } {
    set_dont_touch $net
  }
}
