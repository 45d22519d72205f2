# CLOCK
# The counter takes the rising CLK edge and CHOP the falling one, so the paths
# between them are half-cycle paths and are timed as such.
create_clock -name clk -period 500 -waveform {0 250} [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# CHOP drives the phase generator's inverter and its 8 um thick-oxide shifter
# gate, about 12 fF, taken as 20 fF with the wire.
set_load 0.02 [get_ports chop]

# PORT BUDGETS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Host's DIV register on the rising edge
set_input_delay {*}$outside -max 100 [get_ports {div[*]}]
set_input_delay {*}$outside -min 0 [get_ports {div[*]}]

# RST_N is asynchronous. Its assertion clears the synchroniser at once and its
# release is retimed by two flops, so it has no removal check against CLK, and
# its recovery check gives way to a 10 ns bound on the path from the pin.
set_input_delay {*}$outside 0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 10

# The phase generator is not clocked. CHOP gets half of its half period, so
# that the chopper edges settle 125 ns before the next rising edge.
set_output_delay {*}$outside -max 125 [get_ports chop]
set_output_delay {*}$outside -min 0 [get_ports chop]
