walkphase settling after code steps
.include $ROOT/spice/lo.spice
.include $ROOT/spice/walkphase.spice

.param vdd=1.8

* supply and load
vdd vdd 0 DC {vdd}
vload vload 0 DC {vdd}
rload_p out_p vload 50
rload_n out_n vload 50
cload_p out_p 0 0.3p
cload_n out_n 0 0.3p
xdut lo_p lo_n code5 code4 code3 code2 code1 code0 tm tck pd out_p out_n vdd 0 walkphase

* lo, each side starting at its mean
vlo_p lo_src_p 0 PWL(0 0 {lo_edge / 2} 0.5 {lo_period / 2 - lo_edge / 2} 0.5 {lo_period / 2 + lo_edge / 2} -0.5
+ {lo_period - lo_edge / 2} -0.5 {lo_period + lo_edge / 2} 0.5) r={lo_edge / 2}
vlo_n lo_src_n 0 PWL(0 0 {lo_edge / 2} -0.5 {lo_period / 2 - lo_edge / 2} -0.5 {lo_period / 2 + lo_edge / 2} 0.5
+ {lo_period - lo_edge / 2} 0.5 {lo_period + lo_edge / 2} -0.5) r={lo_edge / 2}
rlo_p lo_src_p lo_board_p 50
rlo_n lo_src_n lo_board_n 50
clo_p lo_board_p lo_p 20p
clo_n lo_board_n lo_n 20p

* code chain 0 15 16 6 0 32 7 8 48 38 48 57 47 25, edges at 5 ns and every 15 ns after
vcode5 code5_src 0 PWL(0 0 64.9n 0 65.1n {vdd} 79.9n {vdd} 80.1n 0 109.9n 0 110.1n {vdd} 184.9n {vdd} 185.1n 0)
rcode5 code5_src code5 100
vcode4 code4_src 0 PWL(0 0 19.9n 0 20.1n {vdd} 34.9n {vdd} 35.1n 0 109.9n 0 110.1n {vdd} 124.9n {vdd}
+ 125.1n 0 139.9n 0 140.1n {vdd} 169.9n {vdd} 170.1n 0 184.9n 0 185.1n {vdd})
rcode4 code4_src code4 100
vcode3 code3_src 0 PWL(0 0 4.9n 0 5.1n {vdd} 19.9n {vdd} 20.1n 0 94.9n 0 95.1n {vdd} 109.9n {vdd} 110.1n 0
+ 154.9n 0 155.1n {vdd})
rcode3 code3_src code3 100
vcode2 code2_src 0 PWL(0 0 4.9n 0 5.1n {vdd} 19.9n {vdd} 20.1n 0 34.9n 0 35.1n {vdd} 49.9n {vdd} 50.1n 0
+ 79.9n 0 80.1n {vdd} 94.9n {vdd} 95.1n 0 124.9n 0 125.1n {vdd} 139.9n {vdd} 140.1n 0 169.9n 0 170.1n {vdd}
+ 184.9n {vdd} 185.1n 0)
rcode2 code2_src code2 100
vcode1 code1_src 0 PWL(0 0 4.9n 0 5.1n {vdd} 19.9n {vdd} 20.1n 0 34.9n 0 35.1n {vdd} 49.9n {vdd} 50.1n 0
+ 79.9n 0 80.1n {vdd} 94.9n {vdd} 95.1n 0 124.9n 0 125.1n {vdd} 139.9n {vdd} 140.1n 0 169.9n 0 170.1n {vdd}
+ 184.9n {vdd} 185.1n 0)
rcode1 code1_src code1 100
vcode0 code0_src 0 PWL(0 0 4.9n 0 5.1n {vdd} 19.9n {vdd} 20.1n 0 79.9n 0 80.1n {vdd} 94.9n {vdd} 95.1n 0
+ 154.9n 0 155.1n {vdd})
rcode0 code0_src code0 100

* functional mode
vtm tm_src 0 DC 0
rtm tm_src tm 100
vpd pd_src 0 DC 0
rpd pd_src pd 100
vtck tck_src 0 DC 0
rtck tck_src tck 100

* .ic without uic holds the divider in one state through the operating point, because
* a .nodeset can let it settle on the balanced latch
.ic v(xdut.xcore.i_p)={vdd-0.05} v(xdut.xcore.i_n)={vdd-0.55} v(xdut.xcore.q_p)={vdd-0.55} v(xdut.xcore.q_n)={vdd-0.05}
* klu gave the same time points and figures as the default solver at slow_cold, in 235 s against 290 s
.options method=gear klu

.control
set num_threads=1
save v(lo_p) v(lo_n) v(xdut.xcore.i_p) v(xdut.xcore.i_n) v(out_p) v(out_n) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 5p 200.25n 0 10p
write settling.raw
rusage trantime tranpoints traniter
quit
.endc

.end
