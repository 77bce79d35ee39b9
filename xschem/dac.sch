v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=ph}
C {devices/ipin.sym} -400 -570 0 0 {name=p2 lab=nh}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=p0}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=n0}
C {devices/ipin.sym} -400 -480 0 0 {name=p5 lab=d0}
C {devices/ipin.sym} -400 -450 0 0 {name=p6 lab=p1}
C {devices/ipin.sym} -400 -420 0 0 {name=p7 lab=n1}
C {devices/ipin.sym} -400 -390 0 0 {name=p8 lab=d1}
C {devices/ipin.sym} -400 -360 0 0 {name=p9 lab=p2}
C {devices/ipin.sym} -400 -330 0 0 {name=p10 lab=n2}
C {devices/ipin.sym} -400 -300 0 0 {name=p11 lab=d2}
C {devices/ipin.sym} -400 -270 0 0 {name=p12 lab=p3}
C {devices/ipin.sym} -400 -240 0 0 {name=p13 lab=n3}
C {devices/ipin.sym} -400 -210 0 0 {name=p14 lab=d3}
C {devices/ipin.sym} -400 -180 0 0 {name=p15 lab=ref}
C {devices/opin.sym} -400 -150 0 0 {name=p16 lab=tail_p}
C {devices/opin.sym} -400 -120 0 0 {name=p17 lab=tail_n}
C {devices/opin.sym} -400 -90 0 0 {name=p18 lab=dump}
C {devices/iopin.sym} -400 -60 0 0 {name=p19 lab=vss}
T {current dac, 31 half-lsb units mirrored 1:8 from ref} -400 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -400 0 0 {name=MREF L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -430 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} -220 -400 0 0 {name=l2 lab=ref}
C {devices/lab_pin.sym} -180 -370 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -180 -400 0 0 {name=l4 lab=vss}
T {diode of eight units, ref node tau near 0.6 ns} -160 -410 0 0 0.15 0.15 {}
T {group h, 1 unit(s)} 0 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MU1 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=node_h}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=ref}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {W/L 5/1, 30-46 uA at Vov ~0.25 V, small gate for a fast ref node} 40 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -80 0 0 {name=MSph L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l9 lab=tail_p}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l10 lab=ph}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l11 lab=node_h}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l12 lab=vss}
T {lvt, ~0.1 V drop at 46 uA} 40 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -80 0 0 {name=MSnh L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -110 0 0 {name=l13 lab=tail_n}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l14 lab=nh}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l15 lab=node_h}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l16 lab=vss}
T {group 0, 2 unit(s)} 0 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MU2 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l17 lab=node0}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=ref}
C {devices/lab_pin.sym} 20 330 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
T {W/L 5/1, 30-46 uA at Vov ~0.25 V, small gate for a fast ref node} 40 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MU3 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l21 lab=node0}
C {devices/lab_pin.sym} 180 300 0 0 {name=l22 lab=ref}
C {devices/lab_pin.sym} 220 330 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 220 300 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=MSp0 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l25 lab=tail_p}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=p0}
C {devices/lab_pin.sym} 20 250 0 0 {name=l27 lab=node0}
C {devices/lab_pin.sym} 20 220 0 0 {name=l28 lab=vss}
T {lvt, ~0.1 V drop at 92 uA} 40 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 220 0 0 {name=MSn0 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 190 0 0 {name=l29 lab=tail_n}
C {devices/lab_pin.sym} 180 220 0 0 {name=l30 lab=n0}
C {devices/lab_pin.sym} 220 250 0 0 {name=l31 lab=node0}
C {devices/lab_pin.sym} 220 220 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 220 0 0 {name=MSd0 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 190 0 0 {name=l33 lab=dump}
C {devices/lab_pin.sym} 380 220 0 0 {name=l34 lab=d0}
C {devices/lab_pin.sym} 420 250 0 0 {name=l35 lab=node0}
C {devices/lab_pin.sym} 420 220 0 0 {name=l36 lab=vss}
T {group 1, 4 unit(s)} 0 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MU4 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l37 lab=node1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l38 lab=ref}
C {devices/lab_pin.sym} 20 630 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l40 lab=vss}
T {W/L 5/1, 30-46 uA at Vov ~0.25 V, small gate for a fast ref node} 40 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MU5 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l41 lab=node1}
C {devices/lab_pin.sym} 180 600 0 0 {name=l42 lab=ref}
C {devices/lab_pin.sym} 220 630 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 220 600 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MU6 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l45 lab=node1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l46 lab=ref}
C {devices/lab_pin.sym} 420 630 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MU7 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l49 lab=node1}
C {devices/lab_pin.sym} 580 600 0 0 {name=l50 lab=ref}
C {devices/lab_pin.sym} 620 630 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=MSp1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l53 lab=tail_p}
C {devices/lab_pin.sym} -20 520 0 0 {name=l54 lab=p1}
C {devices/lab_pin.sym} 20 550 0 0 {name=l55 lab=node1}
C {devices/lab_pin.sym} 20 520 0 0 {name=l56 lab=vss}
T {lvt, ~0.1 V drop at 184 uA} 40 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 520 0 0 {name=MSn1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 0 {name=l57 lab=tail_n}
C {devices/lab_pin.sym} 180 520 0 0 {name=l58 lab=n1}
C {devices/lab_pin.sym} 220 550 0 0 {name=l59 lab=node1}
C {devices/lab_pin.sym} 220 520 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 520 0 0 {name=MSd1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 490 0 0 {name=l61 lab=dump}
C {devices/lab_pin.sym} 380 520 0 0 {name=l62 lab=d1}
C {devices/lab_pin.sym} 420 550 0 0 {name=l63 lab=node1}
C {devices/lab_pin.sym} 420 520 0 0 {name=l64 lab=vss}
T {group 2, 8 unit(s)} 0 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MU8 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l65 lab=node2}
C {devices/lab_pin.sym} -20 900 0 0 {name=l66 lab=ref}
C {devices/lab_pin.sym} 20 930 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l68 lab=vss}
T {W/L 5/1, 30-46 uA at Vov ~0.25 V, small gate for a fast ref node} 40 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MU9 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l69 lab=node2}
C {devices/lab_pin.sym} 180 900 0 0 {name=l70 lab=ref}
C {devices/lab_pin.sym} 220 930 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 220 900 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MU10 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l73 lab=node2}
C {devices/lab_pin.sym} 380 900 0 0 {name=l74 lab=ref}
C {devices/lab_pin.sym} 420 930 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 420 900 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MU11 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l77 lab=node2}
C {devices/lab_pin.sym} 580 900 0 0 {name=l78 lab=ref}
C {devices/lab_pin.sym} 620 930 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 620 900 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MU12 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l81 lab=node2}
C {devices/lab_pin.sym} 780 900 0 0 {name=l82 lab=ref}
C {devices/lab_pin.sym} 820 930 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 820 900 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=MU13 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l85 lab=node2}
C {devices/lab_pin.sym} 980 900 0 0 {name=l86 lab=ref}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MU14 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l89 lab=node2}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l90 lab=ref}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 900 0 0 {name=MU15 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 870 0 0 {name=l93 lab=node2}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l94 lab=ref}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 820 0 0 {name=MSp2 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 790 0 0 {name=l97 lab=tail_p}
C {devices/lab_pin.sym} -20 820 0 0 {name=l98 lab=p2}
C {devices/lab_pin.sym} 20 850 0 0 {name=l99 lab=node2}
C {devices/lab_pin.sym} 20 820 0 0 {name=l100 lab=vss}
T {lvt, ~0.1 V drop at 368 uA} 40 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 820 0 0 {name=MSn2 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 790 0 0 {name=l101 lab=tail_n}
C {devices/lab_pin.sym} 180 820 0 0 {name=l102 lab=n2}
C {devices/lab_pin.sym} 220 850 0 0 {name=l103 lab=node2}
C {devices/lab_pin.sym} 220 820 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 820 0 0 {name=MSd2 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 790 0 0 {name=l105 lab=dump}
C {devices/lab_pin.sym} 380 820 0 0 {name=l106 lab=d2}
C {devices/lab_pin.sym} 420 850 0 0 {name=l107 lab=node2}
C {devices/lab_pin.sym} 420 820 0 0 {name=l108 lab=vss}
T {group 3, 16 unit(s)} 0 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MU16 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l109 lab=node3}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l110 lab=ref}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l112 lab=vss}
T {W/L 5/1, 30-46 uA at Vov ~0.25 V, small gate for a fast ref node} 40 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MU17 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l113 lab=node3}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l114 lab=ref}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MU18 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l117 lab=node3}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l118 lab=ref}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MU19 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l121 lab=node3}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l122 lab=ref}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MU20 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l125 lab=node3}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l126 lab=ref}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MU21 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l129 lab=node3}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l130 lab=ref}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MU22 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l133 lab=node3}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l134 lab=ref}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=MU23 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l137 lab=node3}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l138 lab=ref}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MU24 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l141 lab=node3}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l142 lab=ref}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MU25 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l145 lab=node3}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l146 lab=ref}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MU26 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l149 lab=node3}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l150 lab=ref}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1200 0 0 {name=MU27 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1170 0 0 {name=l153 lab=node3}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l154 lab=ref}
C {devices/lab_pin.sym} 2220 1230 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 2220 1200 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=MU28 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l157 lab=node3}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l158 lab=ref}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1200 0 0 {name=MU29 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1170 0 0 {name=l161 lab=node3}
C {devices/lab_pin.sym} 2580 1200 0 0 {name=l162 lab=ref}
C {devices/lab_pin.sym} 2620 1230 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 2620 1200 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=MU30 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1170 0 0 {name=l165 lab=node3}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l166 lab=ref}
C {devices/lab_pin.sym} 2820 1230 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 2820 1200 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1200 0 0 {name=MU31 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1170 0 0 {name=l169 lab=node3}
C {devices/lab_pin.sym} 2980 1200 0 0 {name=l170 lab=ref}
C {devices/lab_pin.sym} 3020 1230 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 3020 1200 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1120 0 0 {name=MSp3 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l173 lab=tail_p}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l174 lab=p3}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l175 lab=node3}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l176 lab=vss}
T {lvt, ~0.1 V drop at 736 uA} 40 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1120 0 0 {name=MSn3 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1090 0 0 {name=l177 lab=tail_n}
C {devices/lab_pin.sym} 180 1120 0 0 {name=l178 lab=n3}
C {devices/lab_pin.sym} 220 1150 0 0 {name=l179 lab=node3}
C {devices/lab_pin.sym} 220 1120 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1120 0 0 {name=MSd3 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1090 0 0 {name=l181 lab=dump}
C {devices/lab_pin.sym} 380 1120 0 0 {name=l182 lab=d3}
C {devices/lab_pin.sym} 420 1150 0 0 {name=l183 lab=node3}
C {devices/lab_pin.sym} 420 1120 0 0 {name=l184 lab=vss}
