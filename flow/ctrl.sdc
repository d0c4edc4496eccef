# Constraints of misquad_ctrl
current_design misquad_ctrl

# The outputs move bias enables, clamps and R2 taps that settle over
# microseconds, so a 10 ns virtual clock is already a wide margin for this logic.
set period 10.0
create_clock -name ctrl_clock -period $period

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_input_delay -clock ctrl_clock -max [expr {0.2 * $period}] [all_inputs]
set_input_delay -clock ctrl_clock -min 0 [all_inputs]
set_output_delay -clock ctrl_clock -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock ctrl_clock -min 0 [all_outputs]

# Each sel output drives two W=96 tap switch gates, about 0.25 pF, and the
# enables and the clamp are given the same load.
set_load 0.25 [all_outputs]
