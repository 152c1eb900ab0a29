current_design hrd_seq

create_clock -name clk -period 12500 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# rst_n is timed as if logic on clk released it. Released at any other phase, only q[0] has
# new data at the first edge, and either of its outcomes is a Johnson state.
set control_inputs [get_ports {rst_n test_en test_sel[*]}]
set_input_delay -clock clk -max 2.0 $control_inputs
set_input_delay -clock clk -min 0.1 $control_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# the lo and chop lines go to switch gates, not to registers, so the output delay only bounds
# clk to the outputs
set_output_delay -clock clk -max 0.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
# a lo line carries two quad switches of W 1.68 and L 7 (92 fF each with the gate at vdd, from
# an AC run at tt) and 50 fF of wire
set_load 0.233 [get_ports {lo[*] lob[*]}]

# a chop line carries two commutator gates of W 4 and L 0.5 (34 fF when on) and a lo line's wire
set_load 0.085 [get_ports {chop chopb}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
