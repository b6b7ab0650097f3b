# control constraints

current_design control

# REF and the replica's completion
create_clock -name clk -period 200 -waveform {0 100} [get_ports clk]
create_clock -name fb -period 200 -waveform {0 100} [get_ports fb]
set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.1 [all_clocks]

# drivers and loads inside the macro
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk fb en trim[*] long_pulse}]
set_load 0.02 [get_ports {run hold acquire trim_n[*] lock}]

# EN, TRIM and LONG_PULSE may change at any time in REF's cycle.
set asynchronous_inputs [get_ports {en trim[*] long_pulse}]
set_input_delay -max 20 -clock clk $asynchronous_inputs
set_input_delay -min 0 -clock clk $asynchronous_inputs

# RUN and LOCK launch on REF, ACQUIRE on FB's fall
set_output_delay -max 20 -clock clk [get_ports {run lock}]
set_output_delay -min 0 -clock clk [get_ports {run lock}]
set_output_delay -max 20 -clock fb -clock_fall [get_ports acquire]
set_output_delay -min 0 -clock fb -clock_fall [get_ports acquire]

# HOLD and TRIM_N follow the asynchronous inputs alone, and the bound below times them.
set_output_delay 0 -clock clk [get_ports {hold trim_n[*]}]

# Bound the asynchronous inputs and drop their hold checks. The bound counts from REF's edge through the
# 20 ns input delay, which leaves 10 ns from each pin to the resets, HOLD and TRIM_N.
set_max_delay 30 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# FB's fall samples REF as data to tell an early completion from a late one, so the sample has no hold
# check and its setup is a short bound from the REF pin. The loop itself sets how near the two edges come.
set_max_delay 2 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks clk] -to [get_clocks fb]

# 5% on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05
