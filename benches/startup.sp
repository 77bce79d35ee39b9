walkphase start-up under a supply ramp with the LO running
.include $ROOT/spice/lo.spice
.include $ROOT/spice/walkphase.spice

* supply and load supply ramp from 0 to vdd in 100 ns
vdd vdd 0 PWL(0 0 100n {vdd})
vload vload 0 PWL(0 0 100n {vdd})
rload_p out_p vload 50
rload_n out_n vload 50
cload_p out_p 0 0.3p
cload_n out_n 0 0.3p
xdut lo_p lo_n code5 code4 code3 code2 code1 code0 tm tck pd out_p out_n vdd 0 walkphase

* code 0 with tm and tck low, so every cmos driver stays at ground through the ramp
vcode5 code5_src 0 DC 0
rcode5 code5_src code5 100
vcode4 code4_src 0 DC 0
rcode4 code4_src code4 100
vcode3 code3_src 0 DC 0
rcode3 code3_src code3 100
vcode2 code2_src 0 DC 0
rcode2 code2_src code2 100
vcode1 code1_src 0 DC 0
rcode1 code1_src code1 100
vcode0 code0_src 0 DC 0
rcode0 code0_src code0 100
vtm tm_src 0 DC 0
rtm tm_src tm 100
vtck tck_src 0 DC 0
rtck tck_src tck 100

* power-down from 400 to 450 ns, once the start-up has settled
vpd pd_src 0 PWL(0 0 400n 0 400.2n {vdd} 450n {vdd} 450.2n 0)
rpd pd_src pd 100

* lo from 50 ohm per side through the board capacitors, each side starting at its mean
vlo_p lo_src_p 0 PWL(0 0 {lo_edge / 2} 0.5 {lo_period / 2 - lo_edge / 2} 0.5 {lo_period / 2 + lo_edge / 2} -0.5
+ {lo_period - lo_edge / 2} -0.5 {lo_period + lo_edge / 2} 0.5) r={lo_edge / 2}
vlo_n lo_src_n 0 PWL(0 0 {lo_edge / 2} -0.5 {lo_period / 2 - lo_edge / 2} -0.5 {lo_period / 2 + lo_edge / 2} 0.5
+ {lo_period - lo_edge / 2} 0.5 {lo_period + lo_edge / 2} -0.5) r={lo_edge / 2}
rlo_p lo_src_p lo_board_p 50
rlo_n lo_src_n lo_board_n 50
clo_p lo_board_p lo_p 20p
clo_n lo_board_n lo_n 20p

* klu gave the same time points and figures as the default solver at slow_cold, in 479 s against 566 s
.options method=gear klu

.control
set num_threads=1
* the start-up is judged up to 400 ns, 300 ns after the ramp, against a 500 ns
* limit. A start-up still moving in the last 100 ns fails the drift check rather
* than reading short. The release from power-down is judged from 450 ns.
save v(lo_p) v(lo_n) v(xdut.xcore.i_p) v(xdut.xcore.i_n) v(out_p) v(out_n) v(xdut.xcore.xweight.core_source) v(pd)
tran 5p 700n 0 10p
write startup.raw v(lo_p) v(lo_n) v(xdut.xcore.i_p) v(xdut.xcore.i_n) v(out_p) v(out_n) v(xdut.xcore.xweight.core_source) v(pd)
rusage time traniter tranpoints trantime
.endc
.end
