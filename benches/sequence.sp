walkphase divider stepped in test mode through the sequencer
.include $ROOT/spice/walkphase.spice

.param vdd=1.8

* supply
vdd vdd 0 DC {vdd}
vload vload 0 DC {vdd}

* the whole top level, stepped by tck through the sequencer
rload_p out_p vload 50
rload_n out_n vload 50
cload_p out_p 0 0.3p
cload_n out_n 0 0.3p
xdut lo_p lo_n code5 code4 code3 code2 code1 code0 tm tck pd out_p out_n vdd 0 walkphase

* lo at rest
vlo_p lo_src_p 0 DC 0
vlo_n lo_src_n 0 DC 0
rlo_p lo_src_p lo_board_p 50
rlo_n lo_src_n lo_board_n 50
clo_p lo_board_p lo_p 20p
clo_n lo_board_n lo_n 20p


* tm rises at 2 ns. Ten rising tck edges follow, 30 ns apart from 30 ns. The
* first two release the clear, the next eight step the divider through all
* four states of code 0 and of code 1 and into code 2. pd is then high from 331
* to 361 ns with tm still high, just after the eleventh edge and across the
* twelfth, and six more edges restart the test: two release edges and four
* steps into code 1. tm falls after the last reading, so that the LO pair's
* return is timed too.
vtm tm_src 0 PWL(0 0 2n 0 2.2n {vdd} 572n {vdd} 572.2n 0)
rtm tm_src tm 100
vtck tck_src 0 PULSE(0 {vdd} 29.9n 200p 200p 14.8n 30n 18)
rtck tck_src tck 100
vpd pd_src 0 PWL(0 0 331n 0 331.2n {vdd} 361n {vdd} 361.2n 0)
rpd pd_src pd 100

* code pins at 42, which test mode must ignore
vcode5 code5_src 0 DC {vdd}
rcode5 code5_src code5 100
vcode4 code4_src 0 DC 0
rcode4 code4_src code4 100
vcode3 code3_src 0 DC {vdd}
rcode3 code3_src code3 100
vcode2 code2_src 0 DC 0
rcode2 code2_src code2 100
vcode1 code1_src 0 DC {vdd}
rcode1 code1_src code1 100
vcode0 code0_src 0 DC 0
rcode0 code0_src code0 100

* the divider starts in (+, +), which holds with step low. The seed is held by
* .ic without uic and lies beyond the latch swing, so its release cannot flip it.
.ic v(xdut.xcore.i_p)={vdd} v(xdut.xcore.i_n)={vdd-1} v(xdut.xcore.q_p)={vdd} v(xdut.xcore.q_n)={vdd-1}
.options method=gear klu

.control
set num_threads=1
save v(tm) v(pd) v(xdut.xcore.clk_p) v(xdut.xcore.clk_n) v(tck) v(xdut.seq5) v(xdut.seq4) v(xdut.seq3) v(xdut.seq2) v(xdut.seq1) v(xdut.seq0)
+ v(xdut.xcore.i_p) v(xdut.xcore.i_n) v(xdut.xcore.q_p) v(xdut.xcore.q_n)
tran 20p 603n 0 100p
write steps.raw
rusage time trantime tranpoints traniter
quit
.endc

.end
