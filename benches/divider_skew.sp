walkphase divider alone, quadrature skew at 800 MHz
.include $ROOT/spice/lo.spice
vdd vdd 0 DC {vdd}
xdut clk_p clk_n ibias i_p i_n q_p q_n vdd 0 divider

* master reference share into the diode
ibias vdd ibias DC 50u

* lo buffer outputs, 0.6 V under vdd and 0.6 V peak differential, behind its 250 ohm loads
vclk_p clk_src_p 0 PULSE({vdd - 0.3} {vdd - 0.9} 0 {lo_edge} {lo_edge} {lo_period / 2 - lo_edge} {lo_period})
vclk_n clk_src_n 0 PULSE({vdd - 0.9} {vdd - 0.3} 0 {lo_edge} {lo_edge} {lo_period / 2 - lo_edge} {lo_period})
rclk_p clk_src_p clk_p 250
rclk_n clk_src_n clk_n 250

* adder gates and wire
cload_ip i_p 0 40f
cload_in i_n 0 40f
cload_qp q_p 0 40f
cload_qn q_n 0 40f

* one quadrature state, seeded beyond the latch swing so that its release cannot flip it
.ic v(i_p)={vdd} v(i_n)={vdd - 1} v(q_p)={vdd} v(q_n)={vdd - 1}
.options method=gear

.control
set num_threads=1
save v(clk_p) v(clk_n) v(i_p) v(i_n) v(q_p) v(q_n)
tran 5p 20n 0 5p
write divider_skew.raw v(clk_p) v(clk_n) v(i_p) v(i_n) v(q_p) v(q_n)
quit
.endc
.end
