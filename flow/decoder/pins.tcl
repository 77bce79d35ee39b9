set i_controls {}
set q_controls {}
foreach name {ph nh p0 n0 d0 p1 n1 d1 p2 n2 d2 p3 n3 d3} {
  lappend i_controls i_$name
  lappend q_controls q_$name
}

# each DAC on its own side, the folds towards ref_weighting, and the code from
# the sequencer below
set_io_pin_constraint -pin_names $i_controls -region left:*
set_io_pin_constraint -pin_names $q_controls -region right:*
set_io_pin_constraint -pin_names {fold2_n fold1_n fold0_n} -region top:*
set_io_pin_constraint -pin_names {code5 code4 code3 code2 code1 code0 pd} -region bottom:*
