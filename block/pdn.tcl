# =============================================================================
# block/pdn.tcl    supply grid of the bus block
# =============================================================================
#
# Metal1 rails along the rows, joined by vertical Metal4 straps that are the
# block's supply pins. The platform's grid puts a TopMetal ring around the
# core, which wants a core far larger than this block.

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.2} -pitch {15.36} -offset {4.32} \
  -spacing {6.48}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
