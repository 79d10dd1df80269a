# CLOCK
create_clock -name CLK -period 31250 [get_ports CLK]
set_clock_uncertainty -setup 312.5 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set data_inputs [get_ports {A[*] B[*] OP[*]}]
set always_on_inputs [get_ports {SAVE NRESTORE SLEEP}]
set_driving_cell -lib_cell buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# PORT BUDGETS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]
set_input_delay {*}$outside -max 3125 $data_inputs
set_input_delay {*}$outside -min 0 $data_inputs
set_output_delay {*}$outside -max 3125 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# ALWAYS-ON CONTROLS
# SAVE, NRESTORE and SLEEP come from always-on logic outside the domain and move only while CLK is
# stopped, so they have no clock. Each keeps the data ports' budget of a tenth of the period as a bound.
set_max_delay 3125 -ignore_clock_latency -from $always_on_inputs
# no hold check on the always-on controls, which never move next to a clock edge
set_false_path -hold -from $always_on_inputs
