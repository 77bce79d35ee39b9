# the stock floorplan step resizes for timing without the flow's dont-use list
set_dont_use $::env(DONT_USE_CELLS)

# synthesis buffers fanout as if a buf_1 drove every input, so its buffers go
# before the gates are set below
remove_buffers

proc driver {net} {
  get_cells -of_objects [get_pins -of_objects [get_nets $net] -filter "direction == output"]
}

# Synthesis takes each bit of code_i as an inverter after code_q's XNOR, which
# then drives four inputs and is the slowest gate of the decoder. Each polarity
# gets a gate of its own from the pins instead.
foreach bit {0 1 2 3} {
  foreach {polarity master output} {i xor2_1 X q xnor2_1 Y} {
    set net code_$polarity\[$bit\]
    set gate code_${polarity}_gate$bit
    delete_instance [driver $net]
    make_instance $gate sky130_fd_sc_hd__$master
    connect_pin [get_nets code$bit] $gate/A
    connect_pin [get_nets code4] $gate/B
    connect_pin [get_nets $net] $gate/$output
  }
}

# gates of drive 1, then the output drivers by load (the SDC's set_load)
foreach cell [get_cells *] {
  set master [get_name [get_lib_cells -of_objects $cell]]
  regsub {_[0-9]+$} $master _1 smallest
  if {$master ne $smallest} {
    replace_cell $cell $smallest
  }
}
foreach port {i_ph i_nh q_ph q_nh i_p2 i_n2 q_p2 q_n2 i_p3 i_n3 q_p3 q_n3 i_d0 q_d0 i_d1 q_d1} {
  replace_cell [driver $port] sky130_fd_sc_hd__inv_2
}

# the size ban is lifted for these drivers alone: the two largest dump
# controls, and the power-down inverter, which feeds 15 NAND inputs
foreach port {i_d2 q_d2 i_d3 q_d3} {
  replace_cell [driver $port] sky130_fd_sc_hd__inv_4
}
replace_cell [get_cells -of_objects [get_pins -of_objects [get_nets pd] -filter "direction == input"]] sky130_fd_sc_hd__inv_4
