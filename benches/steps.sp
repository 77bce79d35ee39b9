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

* code 12, then code 45 from 22.5 ns, between the fourth and fifth tck edges
vcode5 code5_src 0 PWL(0 0 22.4n 0 22.6n {vdd})
rcode5 code5_src code5 100
vcode4 code4_src 0 DC 0
rcode4 code4_src code4 100
vcode3 code3_src 0 DC {vdd}
rcode3 code3_src code3 100
vcode2 code2_src 0 DC {vdd}
rcode2 code2_src code2 100
vcode1 code1_src 0 DC 0
rcode1 code1_src code1 100
vcode0 code0_src 0 PWL(0 0 22.4n 0 22.6n {vdd})
rcode0 code0_src code0 100

* test mode, tck toggling every 5 ns from 5 ns, eight edges
vtm tm_src 0 DC {vdd}
rtm tm_src tm 100
vtck tck_src 0 PWL(0 0 4.9n 0 5.1n {vdd} 9.9n {vdd} 10.1n 0 14.9n 0 15.1n {vdd} 19.9n {vdd} 20.1n 0
+ 24.9n 0 25.1n {vdd} 29.9n {vdd} 30.1n 0 34.9n 0 35.1n {vdd} 39.9n {vdd} 40.1n 0)
rtck tck_src tck 100

* the divider starts in (+, +), which is DC-stable with step low. The state is held
* by .ic without uic, because a .nodeset can leave the latch balanced.
.ic v(xdut.i_p)={vdd-0.05} v(xdut.i_n)={vdd-0.55} v(xdut.q_p)={vdd-0.05} v(xdut.q_n)={vdd-0.55}
.options method=gear

.control
set num_threads=1
save v(tck) v(xdut.i_p) v(xdut.i_n) v(xdut.q_p) v(xdut.q_n)
tran 20p 45n 0 100p
write steps.raw
rusage trantime tranpoints traniter
quit
.endc

.end
