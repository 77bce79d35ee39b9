# 20 ns is faster than a tester reads the states, each of which needs 30 ns to settle
create_clock -name tck -period 20 [get_ports tck]
set_clock_uncertainty -setup 0.2 [get_clocks tck]
set_clock_uncertainty -hold 0.05 [get_clocks tck]

# functional code, 100 MS/s from the modulator's own clock
create_clock -name code_clock -period 10

# tck is ignored while the code pins are in use
set_clock_groups -asynchronous -group tck -group code_clock

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]

# the kit's Liberty sets no fanout limit
set_max_fanout 10 [current_design]

# tester inputs move 1 to 5 ns after the rising tck
set_input_delay -clock tck -max 5 [get_ports {tm pd}]
set_input_delay -clock tck -min 1 [get_ports {tm pd}]

set_output_delay -clock tck -max 10 [get_ports {code[*] step}]
set_output_delay -clock tck -min 0 [get_ports {code[*] step}]

set_input_delay -clock code_clock 0 [get_ports {code_pin[*]}]
set_output_delay -clock code_clock 0 [get_ports {code[*]}] -add_delay

# the DAC takes 8 of the 10 ns that a code lasts to settle
set_max_delay 2 -from [get_ports {code_pin[*]}] -to [get_clocks code_clock]
