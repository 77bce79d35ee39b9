walkphase master reference start-up from its zero-current state
.include $ROOT/spice/walkphase.spice

vdd vdd 0 DC {vdd}
vload vload 0 DC {vdd}
rload_p out_p vload 50
rload_n out_n vload 50
cload_p out_p 0 0.3p
cload_n out_n 0 0.3p
* the blocks below the sequencer, because the deck runs an operating point and a
* transient and the sequencer's Icarus run cannot be started twice
xdut lo_p lo_n code5 code4 code3 code2 code1 code0 tm step pd out_p out_n vdd vss walkphase_core

* the chip's ground return, whose current in power-down is the supply current
vss vss 0 DC 0

* code 0, step low, tm low but for the power-down's second half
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
vtm_control tm_control 0 PULSE(0 0 1.1u 1n 1n 10u 20u)
etm tm_src 0 tm_control 0 {vdd}
rtm tm_src tm 100
vstep step_src 0 DC 0
rstep step_src step 100

* pd low for the plain start. For the start from power-down, pd is high until
* 2.1 us with tm high from 1.1 to 2.09 us, and the current of each state is read
* over 100 ns from 1.0 and from 1.98 us.
vpd_control pd_control 0 PULSE(0 0 2.1u 1n 1n 10u 20u)
epd pd_src 0 pd_control 0 {vdd}
rpd pd_src pd 100

* lo sources at rest, still 50 ohm per side through the board capacitors
vlo_p lo_src_p 0 DC 0
vlo_n lo_src_n 0 DC 0
rlo_p lo_src_p lo_board_p 50
rlo_n lo_src_n lo_board_n 50
clo_p lo_board_p lo_p 20p
clo_n lo_board_n lo_n 20p

* zero-current state, held during the transient's operating point only
.ic v(xdut.xweight.core_gate)=0 v(xdut.xweight.vbp_core)={vdd}

.options method=gear

.control
set num_threads=1
save v(xdut.xweight.core_source) v(xdut.xweight.vbp_core) v(xdut.xweight.start) v(pd) v(tm) i(vss)

* normal current: a plain operating point, which does not apply .ic
op
write bias_normal.raw v(xdut.xweight.core_source) v(xdut.xweight.vbp_core) v(xdut.xweight.start)

tran 1n 1u
write bias_start.raw v(xdut.xweight.core_source) v(xdut.xweight.vbp_core) v(xdut.xweight.start)

* from power-down: its switches alone hold the zero-current state, and only the
* start-up branch's pull-up can leave it after the release
alter @vpd_control[pulse] = [ 1 0 2.1u 1n 1n 10u 20u ]
alter @vtm_control[pulse] = [ 0 1 1.1u 1n 1n 0.99u 20u ]
tran 1n 3.1u
write bias_power_down.raw v(xdut.xweight.core_source) v(xdut.xweight.vbp_core) v(xdut.xweight.start) v(pd) v(tm) i(vss)
rusage time traniter tranpoints trantime
.endc
.end
