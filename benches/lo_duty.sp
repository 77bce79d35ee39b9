walkphase lo buffer alone, clock duty cycle from the lo
.include $ROOT/spice/lo.spice
.param vdd=1.8

vdd vdd 0 DC {vdd}
xdut lo_p lo_n tm step 0 ibias clk_p clk_n vdd 0 lo_buffer

* master reference share into the diode
ibias vdd ibias DC 50u

* functional mode
vtm tm_src 0 DC 0
rtm tm_src tm 100
vstep step_src 0 DC 0
rstep step_src step 100

* lo, each side starting at its mean
vlo_p lo_src_p 0 PWL(0 0 {lo_edge / 2} 0.5 {lo_period / 2 - lo_edge / 2} 0.5 {lo_period / 2 + lo_edge / 2} -0.5
+ {lo_period - lo_edge / 2} -0.5 {lo_period + lo_edge / 2} 0.5) r={lo_edge / 2}
vlo_n lo_src_n 0 PWL(0 0 {lo_edge / 2} -0.5 {lo_period / 2 - lo_edge / 2} -0.5 {lo_period / 2 + lo_edge / 2} 0.5
+ {lo_period - lo_edge / 2} 0.5 {lo_period + lo_edge / 2} -0.5) r={lo_edge / 2}
rlo_p lo_src_p lo_board_p 50
rlo_n lo_src_n lo_board_n 50
clo_p lo_board_p lo_p 20p
clo_n lo_board_n lo_n 20p

* divider clock inputs, two lvt W 20 L 0.15 gates and the wire a side
cclk_p clk_p 0 60f
cclk_n clk_n 0 60f

.options method=gear

.control
set num_threads=1
save v(clk_p) v(clk_n) v(lo_p) v(lo_n)
tran 2p 25n 0 2p
write lo_duty.raw v(clk_p) v(clk_n) v(lo_p) v(lo_n)
quit
.endc

.end
