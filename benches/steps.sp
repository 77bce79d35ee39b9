walkphase divider stepped directly in test mode
.include $ROOT/spice/walkphase.spice

.param vdd=1.8

* supply
vdd vdd 0 DC {vdd}
vload vload 0 DC {vdd}

* the blocks below the sequencer, stepped directly through codes that the
* sequencer reaches only after hundreds of edges
rdirect_load_p direct_out_p vload 50
rdirect_load_n direct_out_n vload 50
cdirect_load_p direct_out_p 0 0.3p
cdirect_load_n direct_out_n 0 0.3p
xdirect direct_lo_p direct_lo_n direct_code5 direct_code4 direct_code3 direct_code2 direct_code1
+ direct_code0 direct_tm step direct_pd direct_out_p direct_out_n vdd 0 walkphase_core

* lo at rest
vdirect_lo_p direct_lo_src_p 0 DC 0
vdirect_lo_n direct_lo_src_n 0 DC 0
rdirect_lo_p direct_lo_src_p direct_lo_board_p 50
rdirect_lo_n direct_lo_src_n direct_lo_board_n 50
cdirect_lo_p direct_lo_board_p direct_lo_p 20p
cdirect_lo_n direct_lo_board_n direct_lo_n 20p

* step toggles every 30 ns from 30 ns, twenty edges
vstep step_src 0 PWL(0 0 29.9n 0 30.1n {vdd} 59.9n {vdd} 60.1n 0 89.9n 0 90.1n {vdd} 119.9n {vdd}
+ 120.1n 0 149.9n 0 150.1n {vdd} 179.9n {vdd} 180.1n 0 209.9n 0 210.1n {vdd} 239.9n {vdd} 240.1n 0
+ 269.9n 0 270.1n {vdd} 299.9n {vdd} 300.1n 0 329.9n 0 330.1n {vdd} 359.9n {vdd} 360.1n 0 389.9n 0
+ 390.1n {vdd} 419.9n {vdd} 420.1n 0 449.9n 0 450.1n {vdd} 479.9n {vdd} 480.1n 0 509.9n 0
+ 510.1n {vdd} 539.9n {vdd} 540.1n 0 569.9n 0 570.1n {vdd} 599.9n {vdd} 600.1n 0)
rstep step_src step 100

* codes 48, 63, 0, 15 and back to 48, each change on every fifth step edge. With
* five edges a code, the code changes land in each of the four divider states,
* as they can in silicon, where the start state is unknown. The change from 63
* to 0 comes with the falling edge into (-, -), the hardest edge at slow_cold.
vdirect_code5 direct_code5_src 0 PWL(0 {vdd} 299.9n {vdd} 300.1n 0 599.9n 0 600.1n {vdd})
rdirect_code5 direct_code5_src direct_code5 100
vdirect_code4 direct_code4_src 0 PWL(0 {vdd} 299.9n {vdd} 300.1n 0 599.9n 0 600.1n {vdd})
rdirect_code4 direct_code4_src direct_code4 100
vdirect_code3 direct_code3_src 0 PWL(0 0 149.9n 0 150.1n {vdd} 299.9n {vdd} 300.1n 0 449.9n 0 450.1n {vdd}
+ 599.9n {vdd} 600.1n 0)
rdirect_code3 direct_code3_src direct_code3 100
vdirect_code2 direct_code2_src 0 PWL(0 0 149.9n 0 150.1n {vdd} 299.9n {vdd} 300.1n 0 449.9n 0 450.1n {vdd}
+ 599.9n {vdd} 600.1n 0)
rdirect_code2 direct_code2_src direct_code2 100
vdirect_code1 direct_code1_src 0 PWL(0 0 149.9n 0 150.1n {vdd} 299.9n {vdd} 300.1n 0 449.9n 0 450.1n {vdd}
+ 599.9n {vdd} 600.1n 0)
rdirect_code1 direct_code1_src direct_code1 100
vdirect_code0 direct_code0_src 0 PWL(0 0 149.9n 0 150.1n {vdd} 299.9n {vdd} 300.1n 0 449.9n 0 450.1n {vdd}
+ 599.9n {vdd} 600.1n 0)
rdirect_code0 direct_code0_src direct_code0 100
vdirect_tm direct_tm_src 0 DC {vdd}
rdirect_tm direct_tm_src direct_tm 100
vdirect_pd direct_pd_src 0 DC 0
rdirect_pd direct_pd_src direct_pd 100

* the divider starts in (+, +), which holds with step low. The seed is held by
* .ic without uic and lies beyond the latch swing, so its release cannot flip it.
.ic v(xdirect.i_p)={vdd} v(xdirect.i_n)={vdd-1} v(xdirect.q_p)={vdd} v(xdirect.q_n)={vdd-1}
.options method=gear klu

.control
set num_threads=1
save v(step) v(direct_code5) v(direct_code4) v(direct_code3) v(direct_code2) v(direct_code1) v(direct_code0)
+ v(xdirect.i_p) v(xdirect.i_n) v(xdirect.q_p) v(xdirect.q_n)
tran 20p 630n 0 100p
write steps.raw
rusage time trantime tranpoints traniter
quit
.endc

.end
