walkphase decoder alone, every code with pd low and high, read at the end of each step
vdd vdd 0 DC {vdd}

* the inputs count through 100 ohm with 200 ps edges, code0 fastest and pd last
vcode0 code0_source 0 PULSE(0 {vdd} 5n 200p 200p 4.8n 10n)
rcode0 code0_source code0 100
vcode1 code1_source 0 PULSE(0 {vdd} 10n 200p 200p 9.8n 20n)
rcode1 code1_source code1 100
vcode2 code2_source 0 PULSE(0 {vdd} 20n 200p 200p 19.8n 40n)
rcode2 code2_source code2 100
vcode3 code3_source 0 PULSE(0 {vdd} 40n 200p 200p 39.8n 80n)
rcode3 code3_source code3 100
vcode4 code4_source 0 PULSE(0 {vdd} 80n 200p 200p 79.8n 160n)
rcode4 code4_source code4 100
vcode5 code5_source 0 PULSE(0 {vdd} 160n 200p 200p 159.8n 320n)
rcode5 code5_source code5 100
vpd pd_source 0 PULSE(0 {vdd} 320n 200p 200p 319.8n 640n)
rpd pd_source pd 100

* each output loaded as in the flow's constraints, a dump control with the
* other DAC's weighting branch switches too
cph_i i_ph 0 16.5f
cnh_i i_nh 0 16.5f
cph_q q_ph 0 16.5f
cnh_q q_nh 0 16.5f
cp0_i i_p0 0 18f
cn0_i i_n0 0 18f
cd0_i i_d0 0 44f
cp0_q q_p0 0 18f
cn0_q q_n0 0 18f
cd0_q q_d0 0 44f
cp1_i i_p1 0 21f
cn1_i i_n1 0 21f
cd1_i i_d1 0 49f
cp1_q q_p1 0 21f
cn1_q q_n1 0 21f
cd1_q q_d1 0 49f
cp2_i i_p2 0 27f
cn2_i i_n2 0 27f
cd2_i i_d2 0 63f
cp2_q q_p2 0 27f
cn2_q q_n2 0 27f
cd2_q q_d2 0 63f
cp3_i i_p3 0 39f
cn3_i i_n3 0 39f
cd3_i i_d3 0 87f
cp3_q q_p3 0 39f
cn3_q q_n3 0 39f
cd3_q q_d3 0 87f
cfold0 fold0_n 0 22f
cfold1 fold1_n 0 22f
cfold2 fold2_n 0 22f

xdut code5 code4 code3 code2 code1 code0 pd
+ i_ph i_nh i_p0 i_n0 i_d0 i_p1 i_n1 i_d1 i_p2 i_n2 i_d2 i_p3 i_n3 i_d3
+ q_ph q_nh q_p0 q_n0 q_d0 q_p1 q_n1 q_d1 q_p2 q_n2 q_d2 q_p3 q_n3 q_d3
+ fold2_n fold1_n fold0_n vdd 0 decoder

.control
set num_threads=1
save v(vdd) v(i_ph) v(i_nh) v(i_p0) v(i_n0) v(i_d0) v(i_p1) v(i_n1) v(i_d1) v(i_p2) v(i_n2) v(i_d2) v(i_p3) v(i_n3) v(i_d3) v(q_ph) v(q_nh) v(q_p0) v(q_n0) v(q_d0) v(q_p1) v(q_n1) v(q_d1) v(q_p2) v(q_n2) v(q_d2) v(q_p3) v(q_n3) v(q_d3) v(fold2_n) v(fold1_n) v(fold0_n)
tran 50p 640n
write decoder_table.raw v(vdd) v(i_ph) v(i_nh) v(i_p0) v(i_n0) v(i_d0) v(i_p1) v(i_n1) v(i_d1) v(i_p2) v(i_n2) v(i_d2) v(i_p3) v(i_n3) v(i_d3) v(q_ph) v(q_nh) v(q_p0) v(q_n0) v(q_d0) v(q_p1) v(q_n1) v(q_d1) v(q_p2) v(q_n2) v(q_d2) v(q_p3) v(q_n3) v(q_d3) v(fold2_n) v(fold1_n) v(fold0_n)
quit
.endc
.end
