# =============================================================================
# block/bus4.sdc    constraints of the bus block
# =============================================================================
#
# The block has no clock of its own; a virtual clock times its ports.

create_clock -name vclk -period 2.0
set_input_delay  0.2 -clock vclk [all_inputs]
set_output_delay 0.2 -clock vclk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
