walkphase adder alone, both quads switched fully toward out_n
vdd vdd 0 DC {vdd}
xdut i_p i_n q_p q_n tail_ip tail_in tail_qp tail_qn dump tm 0 out_p out_n vdd 0 adder

* divider levels, common mode 0.3 V under vdd and 0.4 V apart
vi_p i_p 0 DC {vdd - 0.1}
vi_n i_n 0 DC {vdd - 0.5}
vq_p q_p 0 DC {vdd - 0.1}
vq_n q_n 0 DC {vdd - 0.5}
vtm tm 0 DC 0

* dac tails, 1 mA on the positive side of each quad, the negative sides idle
itail_ip tail_ip 0 DC 1m
itail_in tail_in 0 DC 10u
itail_qp tail_qp 0 DC 1m
itail_qn tail_qn 0 DC 10u
idump dump 0 DC 200u

.control
set num_threads=1
op
let swing_mv = 1000 * (v(out_n) - v(out_p))
let common_mode_mv = 500 * (v(out_n) + v(out_p))
print swing_mv common_mode_mv
.endc
.end
