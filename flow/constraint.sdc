source /opt/signoff/sdc.tcl

create_clock -name clk -period 390.625 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the clock and every input come through a kit buffer like the benches' clock buffer
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# outputs drive the switch gates of the macro and the chip's reader of valid
set_load 0.05 [all_outputs]

set outside [at_mean_arrival clk]

# bit moves after the falling edge of clk, once the retiming flip-flop and the
# level shifter have passed the decision on, so at least 2 ns and at most 60 ns
# after it (the comparator's own delay is not in this path)
set_input_delay {*}$outside -clock_fall -min 2.0 [get_ports bit_in]
set_input_delay {*}$outside -clock_fall -max 60.0 [get_ports bit_in]

# en and rst_n are asynchronous and reach only the flops' clears, which must all
# see them within 10 ns; the enable synchroniser takes care of their release
set_input_delay {*}$outside -min 0.0 [get_ports {en rst_n}]
set_input_delay {*}$outside -max 0.0 [get_ports {en rst_n}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]

# the chip reads valid and the macro's switches settle within 150 ns of the
# next rising edge of clk, which leaves it most of a half period
set_output_delay {*}$outside -max 150.0 [get_ports {pd rst_int chop valid clk_cmp}]
set_output_delay {*}$outside -min 0.0 [get_ports {pd rst_int chop valid clk_cmp}]
