v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -20 120 680 {}
L 7 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=code5 dir=in}
T {code5} -115 -6 0 0 0.2 0.2 {}
L 7 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=code4 dir=in}
T {code4} -115 14 0 0 0.2 0.2 {}
L 7 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=code3 dir=in}
T {code3} -115 34 0 0 0.2 0.2 {}
L 7 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=code2 dir=in}
T {code2} -115 54 0 0 0.2 0.2 {}
L 7 -140 80 -120 80 {}
B 5 -142.5 77.5 -137.5 82.5 {name=code1 dir=in}
T {code1} -115 74 0 0 0.2 0.2 {}
L 7 -140 100 -120 100 {}
B 5 -142.5 97.5 -137.5 102.5 {name=code0 dir=in}
T {code0} -115 94 0 0 0.2 0.2 {}
L 7 -140 120 -120 120 {}
B 5 -142.5 117.5 -137.5 122.5 {name=tm dir=in}
T {tm} -115 114 0 0 0.2 0.2 {}
L 7 -140 140 -120 140 {}
B 5 -142.5 137.5 -137.5 142.5 {name=pd dir=in}
T {pd} -115 134 0 0 0.2 0.2 {}
L 7 140 0 120 0 {}
B 5 137.5 -2.5 142.5 2.5 {name=i_ph dir=out}
T {i_ph} 115 -6 0 1 0.2 0.2 {}
L 7 140 20 120 20 {}
B 5 137.5 17.5 142.5 22.5 {name=i_nh dir=out}
T {i_nh} 115 14 0 1 0.2 0.2 {}
L 7 140 40 120 40 {}
B 5 137.5 37.5 142.5 42.5 {name=i_p0 dir=out}
T {i_p0} 115 34 0 1 0.2 0.2 {}
L 7 140 60 120 60 {}
B 5 137.5 57.5 142.5 62.5 {name=i_n0 dir=out}
T {i_n0} 115 54 0 1 0.2 0.2 {}
L 7 140 80 120 80 {}
B 5 137.5 77.5 142.5 82.5 {name=i_d0 dir=out}
T {i_d0} 115 74 0 1 0.2 0.2 {}
L 7 140 100 120 100 {}
B 5 137.5 97.5 142.5 102.5 {name=i_p1 dir=out}
T {i_p1} 115 94 0 1 0.2 0.2 {}
L 7 140 120 120 120 {}
B 5 137.5 117.5 142.5 122.5 {name=i_n1 dir=out}
T {i_n1} 115 114 0 1 0.2 0.2 {}
L 7 140 140 120 140 {}
B 5 137.5 137.5 142.5 142.5 {name=i_d1 dir=out}
T {i_d1} 115 134 0 1 0.2 0.2 {}
L 7 140 160 120 160 {}
B 5 137.5 157.5 142.5 162.5 {name=i_p2 dir=out}
T {i_p2} 115 154 0 1 0.2 0.2 {}
L 7 140 180 120 180 {}
B 5 137.5 177.5 142.5 182.5 {name=i_n2 dir=out}
T {i_n2} 115 174 0 1 0.2 0.2 {}
L 7 140 200 120 200 {}
B 5 137.5 197.5 142.5 202.5 {name=i_d2 dir=out}
T {i_d2} 115 194 0 1 0.2 0.2 {}
L 7 140 220 120 220 {}
B 5 137.5 217.5 142.5 222.5 {name=i_p3 dir=out}
T {i_p3} 115 214 0 1 0.2 0.2 {}
L 7 140 240 120 240 {}
B 5 137.5 237.5 142.5 242.5 {name=i_n3 dir=out}
T {i_n3} 115 234 0 1 0.2 0.2 {}
L 7 140 260 120 260 {}
B 5 137.5 257.5 142.5 262.5 {name=i_d3 dir=out}
T {i_d3} 115 254 0 1 0.2 0.2 {}
L 7 140 280 120 280 {}
B 5 137.5 277.5 142.5 282.5 {name=q_ph dir=out}
T {q_ph} 115 274 0 1 0.2 0.2 {}
L 7 140 300 120 300 {}
B 5 137.5 297.5 142.5 302.5 {name=q_nh dir=out}
T {q_nh} 115 294 0 1 0.2 0.2 {}
L 7 140 320 120 320 {}
B 5 137.5 317.5 142.5 322.5 {name=q_p0 dir=out}
T {q_p0} 115 314 0 1 0.2 0.2 {}
L 7 140 340 120 340 {}
B 5 137.5 337.5 142.5 342.5 {name=q_n0 dir=out}
T {q_n0} 115 334 0 1 0.2 0.2 {}
L 7 140 360 120 360 {}
B 5 137.5 357.5 142.5 362.5 {name=q_d0 dir=out}
T {q_d0} 115 354 0 1 0.2 0.2 {}
L 7 140 380 120 380 {}
B 5 137.5 377.5 142.5 382.5 {name=q_p1 dir=out}
T {q_p1} 115 374 0 1 0.2 0.2 {}
L 7 140 400 120 400 {}
B 5 137.5 397.5 142.5 402.5 {name=q_n1 dir=out}
T {q_n1} 115 394 0 1 0.2 0.2 {}
L 7 140 420 120 420 {}
B 5 137.5 417.5 142.5 422.5 {name=q_d1 dir=out}
T {q_d1} 115 414 0 1 0.2 0.2 {}
L 7 140 440 120 440 {}
B 5 137.5 437.5 142.5 442.5 {name=q_p2 dir=out}
T {q_p2} 115 434 0 1 0.2 0.2 {}
L 7 140 460 120 460 {}
B 5 137.5 457.5 142.5 462.5 {name=q_n2 dir=out}
T {q_n2} 115 454 0 1 0.2 0.2 {}
L 7 140 480 120 480 {}
B 5 137.5 477.5 142.5 482.5 {name=q_d2 dir=out}
T {q_d2} 115 474 0 1 0.2 0.2 {}
L 7 140 500 120 500 {}
B 5 137.5 497.5 142.5 502.5 {name=q_p3 dir=out}
T {q_p3} 115 494 0 1 0.2 0.2 {}
L 7 140 520 120 520 {}
B 5 137.5 517.5 142.5 522.5 {name=q_n3 dir=out}
T {q_n3} 115 514 0 1 0.2 0.2 {}
L 7 140 540 120 540 {}
B 5 137.5 537.5 142.5 542.5 {name=q_d3 dir=out}
T {q_d3} 115 534 0 1 0.2 0.2 {}
L 7 140 560 120 560 {}
B 5 137.5 557.5 142.5 562.5 {name=ref_i dir=out}
T {ref_i} 115 554 0 1 0.2 0.2 {}
L 7 140 580 120 580 {}
B 5 137.5 577.5 142.5 582.5 {name=ref_q dir=out}
T {ref_q} 115 574 0 1 0.2 0.2 {}
L 7 140 600 120 600 {}
B 5 137.5 597.5 142.5 602.5 {name=ibias_lo dir=out}
T {ibias_lo} 115 594 0 1 0.2 0.2 {}
L 7 140 620 120 620 {}
B 5 137.5 617.5 142.5 622.5 {name=ibias_div dir=out}
T {ibias_div} 115 614 0 1 0.2 0.2 {}
L 7 140 640 120 640 {}
B 5 137.5 637.5 142.5 642.5 {name=ibias_drv dir=out}
T {ibias_drv} 115 634 0 1 0.2 0.2 {}
L 7 140 660 120 660 {}
B 5 137.5 657.5 142.5 662.5 {name=dump dir=out}
T {dump} 115 654 0 1 0.2 0.2 {}
L 7 -140 160 -120 160 {}
B 5 -142.5 157.5 -137.5 162.5 {name=vdd dir=inout}
T {vdd} -115 154 0 0 0.2 0.2 {}
L 7 -140 180 -120 180 {}
B 5 -142.5 177.5 -137.5 182.5 {name=vss dir=inout}
T {vss} -115 174 0 0 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} 100 -40 0 0 0.2 0.2 {}
