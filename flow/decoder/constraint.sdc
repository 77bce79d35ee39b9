# a virtual clock of the 1 ns budget, because synthesis maps to the clock's period
# and ignores the max delay below
create_clock -name code_clock -period 1

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the sequencer's own timing carries the load of the decoder's inputs, so no
# fanout limit is set here
set_input_transition 0.2 [all_inputs]
set_input_delay -clock code_clock 0 [all_inputs]
set_output_delay -clock code_clock 0 [all_outputs]

# code to every output within 1 ns at the slow corner, so that with the
# sequencer's pass-through the code pins settle the DACs within 2 ns
set_max_delay 1 -from [all_inputs] -to [all_outputs]

# DAC switch gates at 2 fF/um of width with 15 fF of bus to the DAC, and on each
# dump control the other DAC's weighting branch switches with 10 fF of wire
set_load 0.0165 [get_ports {i_ph i_nh q_ph q_nh}]
set_load 0.018 [get_ports {i_p0 i_n0 q_p0 q_n0}]
set_load 0.021 [get_ports {i_p1 i_n1 q_p1 q_n1}]
set_load 0.027 [get_ports {i_p2 i_n2 q_p2 q_n2}]
set_load 0.039 [get_ports {i_p3 i_n3 q_p3 q_n3}]
set_load 0.044 [get_ports {i_d0 q_d0}]
set_load 0.049 [get_ports {i_d1 q_d1}]
set_load 0.063 [get_ports {i_d2 q_d2}]
set_load 0.087 [get_ports {i_d3 q_d3}]
set_load 0.022 [get_ports {fold2_n fold1_n fold0_n}]
