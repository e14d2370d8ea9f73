# Sequencer constraints, used by the flow and by the bench's own timing

# system clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The reset is released by the system's reset register on clk, so its
# recovery and removal are timed like any synchronous input.
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# req is asynchronous and ready_cycles is strapped. Both keep a setup bound
# of half a period to the first register, and hold is not checked because
# the synchronizer and the static pins make it meaningless.
set_input_delay -clock clk 0.0 [get_ports {req ready_cycles[*]}]
set_max_delay -ignore_clock_latency 5.0 -from [get_ports {req ready_cycles[*]}]
set_false_path -hold -from [get_ports {req ready_cycles[*]}]

# enables into the track-and-hold, registered
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
