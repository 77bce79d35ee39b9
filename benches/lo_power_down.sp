walkphase lo buffer alone in power-down with the lo running
.include $ROOT/spice/lo.spice
.param vdd=1.8

vdd vdd 0 DC {vdd}
xdut lo_p lo_n tm step pd ibias clk_p clk_n vdd vss lo_buffer

* the buffer's ground return, whose current is its share of the supply current
vss vss 0 DC 0

* power-down from the start, with the mirror gate held at 0 V as the master
* reference's switch holds it, tm low to 50 ns and high after
vpd pd 0 DC {vdd}
vibias ibias 0 DC 0
vtm tm_src 0 PWL(0 0 50n 0 50.2n {vdd})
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

* the lo's displacement currents swing by about 1 mA, so their mean over whole
* cycles falls to some tens of nA only with tight tolerances
.options method=gear reltol=1e-5 abstol=1e-15

* mean ground current over 32 lo cycles before each tm edge and the end
.control
set num_threads=1
save i(vss) v(tm)
tran 5p 100n 0 5p
meas tran tm_low_level find v(tm) at=40n
meas tran tm_high_level find v(tm) at=90n
meas tran current_tm_low avg i(vss) from=30n to=50n
meas tran current_tm_high avg i(vss) from=80n to=100n
let pd_current_ua = current_tm_low * 1e6
let pd_current_test_ua = current_tm_high * 1e6
echo "tm low $&tm_low_level V, high $&tm_high_level V"
print pd_current_ua pd_current_test_ua
quit
.endc

.end
