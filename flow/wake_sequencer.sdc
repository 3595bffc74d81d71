# Wake sequencer constraints

source /opt/signoff/sdc.tcl

# Clock
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate 5%
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Ready output
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 2.0 [get_ports ready]
set_output_delay {*}$outside -min 0.0 [get_ports ready]

# Asynchronous resets
# pd and refok change at any time and the sync pair brings their release onto the clock, so they
# get a bound of one period from the port with no hold check, in place of recovery and removal.
set_max_delay -ignore_clock_latency 20 -from [get_ports {pd refok}]
set_false_path -hold -from [get_ports {pd refok}]
