walkphase divider stepped by tck in test mode
.include $ROOT/spice/walkphase.spice

.param vdd=1.8

* supply and load
vdd vdd 0 DC {vdd}
vload vload 0 DC {vdd}
rload_p out_p vload 50
rload_n out_n vload 50
cload_p out_p 0 0.3p
cload_n out_n 0 0.3p
xdut lo_p lo_n code5 code4 code3 code2 code1 code0 tm tck out_p out_n vdd 0 walkphase

* lo at rest
vlo_p lo_src_p 0 DC 0
vlo_n lo_src_n 0 DC 0
rlo_p lo_src_p lo_board_p 50
rlo_n lo_src_n lo_board_n 50
clo_p lo_board_p lo_p 20p
clo_n lo_board_n lo_n 20p

* tck toggles every 30 ns from 30 ns, twenty edges
vtck tck_src 0 PWL(0 0 29.9n 0 30.1n {vdd} 59.9n {vdd} 60.1n 0 89.9n 0 90.1n {vdd} 119.9n {vdd}
+ 120.1n 0 149.9n 0 150.1n {vdd} 179.9n {vdd} 180.1n 0 209.9n 0 210.1n {vdd} 239.9n {vdd} 240.1n 0
+ 269.9n 0 270.1n {vdd} 299.9n {vdd} 300.1n 0 329.9n 0 330.1n {vdd} 359.9n {vdd} 360.1n 0 389.9n 0
+ 390.1n {vdd} 419.9n {vdd} 420.1n 0 449.9n 0 450.1n {vdd} 479.9n {vdd} 480.1n 0 509.9n 0
+ 510.1n {vdd} 539.9n {vdd} 540.1n 0 569.9n 0 570.1n {vdd} 599.9n {vdd} 600.1n 0)
rtck tck_src tck 100

* codes 48, 63, 0, 15 and back to 48, each change on every fifth tck edge. With
* five edges a code, the code changes land in each of the four divider states,
* as they can in silicon, where the start state is unknown. The change from 63
* to 0 comes with the falling edge into (-, -), the hardest edge at slow_cold.
vcode5 code5_src 0 PWL(0 {vdd} 299.9n {vdd} 300.1n 0 599.9n 0 600.1n {vdd})
rcode5 code5_src code5 100
vcode4 code4_src 0 PWL(0 {vdd} 299.9n {vdd} 300.1n 0 599.9n 0 600.1n {vdd})
rcode4 code4_src code4 100
vcode3 code3_src 0 PWL(0 0 149.9n 0 150.1n {vdd} 299.9n {vdd} 300.1n 0 449.9n 0 450.1n {vdd}
+ 599.9n {vdd} 600.1n 0)
rcode3 code3_src code3 100
vcode2 code2_src 0 PWL(0 0 149.9n 0 150.1n {vdd} 299.9n {vdd} 300.1n 0 449.9n 0 450.1n {vdd}
+ 599.9n {vdd} 600.1n 0)
rcode2 code2_src code2 100
vcode1 code1_src 0 PWL(0 0 149.9n 0 150.1n {vdd} 299.9n {vdd} 300.1n 0 449.9n 0 450.1n {vdd}
+ 599.9n {vdd} 600.1n 0)
rcode1 code1_src code1 100
vcode0 code0_src 0 PWL(0 0 149.9n 0 150.1n {vdd} 299.9n {vdd} 300.1n 0 449.9n 0 450.1n {vdd}
+ 599.9n {vdd} 600.1n 0)
rcode0 code0_src code0 100

* test mode throughout
vtm tm_src 0 DC {vdd}
rtm tm_src tm 100

* the divider starts in (+, +), which holds with step low. The seed is held by .ic
* without uic and lies beyond the latch swing, so its release cannot flip it.
.ic v(xdut.i_p)={vdd} v(xdut.i_n)={vdd-1} v(xdut.q_p)={vdd} v(xdut.q_n)={vdd-1}
.options method=gear

.control
set num_threads=1
save v(tck) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.i_p) v(xdut.i_n) v(xdut.q_p) v(xdut.q_n)
tran 20p 630n 0 100p
write steps.raw
rusage time trantime tranpoints traniter
quit
.endc

.end
