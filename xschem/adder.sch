v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 -500 0 0 {name=p1 lab=i_p}
C {devices/ipin.sym} -500 -470 0 0 {name=p2 lab=i_n}
C {devices/ipin.sym} -500 -440 0 0 {name=p3 lab=q_p}
C {devices/ipin.sym} -500 -410 0 0 {name=p4 lab=q_n}
C {devices/ipin.sym} -500 -380 0 0 {name=p5 lab=tail_ip}
C {devices/ipin.sym} -500 -350 0 0 {name=p6 lab=tail_in}
C {devices/ipin.sym} -500 -320 0 0 {name=p7 lab=tail_qp}
C {devices/ipin.sym} -500 -290 0 0 {name=p8 lab=tail_qn}
C {devices/ipin.sym} -500 -260 0 0 {name=p9 lab=dump}
C {devices/ipin.sym} -500 -230 0 0 {name=p10 lab=tm}
C {devices/ipin.sym} -500 -200 0 0 {name=p15 lab=pd}
C {devices/opin.sym} -500 -170 0 0 {name=p11 lab=out_p}
C {devices/opin.sym} -500 -140 0 0 {name=p12 lab=out_n}
C {devices/iopin.sym} -500 -110 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -500 -80 0 0 {name=p14 lab=vss}
T {vector-sum adder, i and q quads on shared loads} -500 -620 0 0 0.3 0.3 {}
T {loads} 0 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=RLP W=2 L=1.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 lab=out_p}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=vss}
T {2/1.7 high_po, 400 mV min swing vs cm drop} 20 -310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=RLN W=2 L=1.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l5 lab=out_n}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l6 lab=vss}
T {i quad} 0 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MIA1 L=0.15 W=10 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l7 lab=out_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 lab=i_p}
C {devices/lab_pin.sym} 20 30 0 0 {name=l9 lab=tail_ip}
C {devices/lab_pin.sym} 20 0 0 0 {name=l10 lab=vss}
T {lvt W/L 10/0.15, switches 1.4 mA, ~10 fF gate} 40 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 0 0 0 {name=MIA2 L=0.15 W=10 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 170 -30 0 0 {name=l11 lab=out_n}
C {devices/lab_pin.sym} 130 0 0 0 {name=l12 lab=i_n}
C {devices/lab_pin.sym} 170 30 0 0 {name=l13 lab=tail_ip}
C {devices/lab_pin.sym} 170 0 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MIB1 L=0.15 W=10 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l15 lab=out_n}
C {devices/lab_pin.sym} 280 0 0 0 {name=l16 lab=i_p}
C {devices/lab_pin.sym} 320 30 0 0 {name=l17 lab=tail_in}
C {devices/lab_pin.sym} 320 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 0 0 0 {name=MIB2 L=0.15 W=10 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 -30 0 0 {name=l19 lab=out_p}
C {devices/lab_pin.sym} 430 0 0 0 {name=l20 lab=i_n}
C {devices/lab_pin.sym} 470 30 0 0 {name=l21 lab=tail_in}
C {devices/lab_pin.sym} 470 0 0 0 {name=l22 lab=vss}
T {q quad} 700 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=MQA1 L=0.15 W=10 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l23 lab=out_p}
C {devices/lab_pin.sym} 680 0 0 0 {name=l24 lab=q_p}
C {devices/lab_pin.sym} 720 30 0 0 {name=l25 lab=tail_qp}
C {devices/lab_pin.sym} 720 0 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 850 0 0 0 {name=MQA2 L=0.15 W=10 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 870 -30 0 0 {name=l27 lab=out_n}
C {devices/lab_pin.sym} 830 0 0 0 {name=l28 lab=q_n}
C {devices/lab_pin.sym} 870 30 0 0 {name=l29 lab=tail_qp}
C {devices/lab_pin.sym} 870 0 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MQB1 L=0.15 W=10 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l31 lab=out_n}
C {devices/lab_pin.sym} 980 0 0 0 {name=l32 lab=q_p}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l33 lab=tail_qn}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1150 0 0 0 {name=MQB2 L=0.15 W=10 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1170 -30 0 0 {name=l35 lab=out_p}
C {devices/lab_pin.sym} 1130 0 0 0 {name=l36 lab=q_n}
C {devices/lab_pin.sym} 1170 30 0 0 {name=l37 lab=tail_qn}
C {devices/lab_pin.sym} 1170 0 0 0 {name=l38 lab=vss}
T {dump split} 0 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MCP L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l39 lab=out_p}
C {devices/lab_pin.sym} -20 400 0 0 {name=l40 lab=vb}
C {devices/lab_pin.sym} 20 430 0 0 {name=l41 lab=dump}
C {devices/lab_pin.sym} 20 400 0 0 {name=l42 lab=vss}
T {W/L 40/0.5, matched pair halves dump current} 40 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MCN L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l43 lab=out_n}
C {devices/lab_pin.sym} 180 400 0 0 {name=l44 lab=vb}
C {devices/lab_pin.sym} 220 430 0 0 {name=l45 lab=dump}
C {devices/lab_pin.sym} 220 400 0 0 {name=l46 lab=vss}
T {cascode bias, 0.7 vdd from matched strips} 600 280 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 420 0 0 {name=RB1 W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 390 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 600 450 0 0 {name=l48 lab=vt1}
C {devices/lab_pin.sym} 580 420 0 0 {name=l49 lab=vss}
T {1/10 high_po unit, ~60 uA string} 620 410 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 720 420 0 0 {name=RB2 W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 390 0 0 {name=l50 lab=vt1}
C {devices/lab_pin.sym} 720 450 0 0 {name=l51 lab=vt2}
C {devices/lab_pin.sym} 700 420 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 420 0 0 {name=RB3 W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 390 0 0 {name=l53 lab=vt2}
C {devices/lab_pin.sym} 840 450 0 0 {name=l54 lab=vb}
C {devices/lab_pin.sym} 820 420 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 420 0 0 {name=RB4 W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 390 0 0 {name=l56 lab=vb}
C {devices/lab_pin.sym} 960 450 0 0 {name=l57 lab=vu1}
C {devices/lab_pin.sym} 940 420 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 420 0 0 {name=RB5 W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 390 0 0 {name=l59 lab=vu1}
C {devices/lab_pin.sym} 1080 450 0 0 {name=l60 lab=vu2}
C {devices/lab_pin.sym} 1060 420 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 420 0 0 {name=RB6 W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 390 0 0 {name=l62 lab=vu2}
C {devices/lab_pin.sym} 1200 450 0 0 {name=l63 lab=vu3}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 420 0 0 {name=RB7 W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 390 0 0 {name=l65 lab=vu3}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l66 lab=vu4}
C {devices/lab_pin.sym} 1300 420 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 420 0 0 {name=RB8 W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 390 0 0 {name=l68 lab=vu4}
C {devices/lab_pin.sym} 1440 450 0 0 {name=l69 lab=vu5}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 420 0 0 {name=RB9 W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 390 0 0 {name=l71 lab=vu5}
C {devices/lab_pin.sym} 1560 450 0 0 {name=l72 lab=vu6}
C {devices/lab_pin.sym} 1540 420 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 420 0 0 {name=RB10 W=1 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 390 0 0 {name=l74 lab=vu6}
C {devices/lab_pin.sym} 1680 450 0 0 {name=l75 lab=vu7}
C {devices/lab_pin.sym} 1660 420 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=CB W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 0 {name=l77 lab=vb}
C {devices/lab_pin.sym} 600 630 0 0 {name=l78 lab=vss}
T {decouples vb from dump kick} 620 590 0 0 0.15 0.15 {}
T {test-mode shunt} 0 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 820 0 0 {name=RSP W=6 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 790 0 0 {name=l79 lab=out_p}
C {devices/lab_pin.sym} 0 850 0 0 {name=l80 lab=sh_p}
C {devices/lab_pin.sym} -20 820 0 0 {name=l81 lab=vss}
T {sets tm gain drop with switch Ron} 20 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 820 0 0 {name=RSN W=6 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 790 0 0 {name=l82 lab=sh_n}
C {devices/lab_pin.sym} 400 850 0 0 {name=l83 lab=out_n}
C {devices/lab_pin.sym} 380 820 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 950 0 0 {name=MTN L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 170 920 0 0 {name=l85 lab=sh_p}
C {devices/lab_pin.sym} 130 950 0 0 {name=l86 lab=tm}
C {devices/lab_pin.sym} 170 980 0 0 {name=l87 lab=sh_n}
C {devices/lab_pin.sym} 170 950 0 0 {name=l88 lab=vss}
T {tg nmos, tm high} 190 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1100 0 0 {name=MTP L=0.15 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1130 0 0 {name=l89 lab=sh_n}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l90 lab=tm_b}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l91 lab=sh_p}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l92 lab=vdd}
T {tg pmos, carries most at cm ~1.3 V} 340 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 950 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 980 0 0 {name=l93 lab=tm_b}
C {devices/lab_pin.sym} 580 950 0 0 {name=l94 lab=tm}
C {devices/lab_pin.sym} 620 920 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 620 950 0 0 {name=l96 lab=vdd}
T {inverter for tm_b} 640 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l97 lab=tm_b}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l98 lab=tm}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l100 lab=vss}
T {inverter for tm_b} 640 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 600 0 0 {name=MSW L=0.15 W=10 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 570 0 0 {name=l101 lab=vu7}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l102 lab=pd_b}
C {devices/lab_pin.sym} 1700 630 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1700 600 0 0 {name=l104 lab=vss}
T {W/L 10/0.15, ~90 ohm on lifts vb 1.4 mV at tt, off in pd} 1720 590 0 0 0.15 0.15 {}
T {power-down inverter} 900 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=MDP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 830 0 0 {name=l105 lab=pd_b}
C {devices/lab_pin.sym} 880 800 0 0 {name=l106 lab=pd}
C {devices/lab_pin.sym} 920 770 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 920 800 0 0 {name=l108 lab=vdd}
T {inverter for pd_b, drives one gate} 940 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 950 0 0 {name=MDN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 920 0 0 {name=l109 lab=pd_b}
C {devices/lab_pin.sym} 880 950 0 0 {name=l110 lab=pd}
C {devices/lab_pin.sym} 920 980 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 920 950 0 0 {name=l112 lab=vss}
T {inverter for pd_b, drives one gate} 940 940 0 0 0.15 0.15 {}
