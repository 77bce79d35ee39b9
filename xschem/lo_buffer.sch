v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=lo_p}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=lo_n}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=tm}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=step}
C {devices/ipin.sym} -300 160 0 0 {name=p10 lab=pd}
C {devices/ipin.sym} -300 200 0 0 {name=p5 lab=ibias}
C {devices/opin.sym} -300 240 0 0 {name=p6 lab=clk_p}
C {devices/opin.sym} -300 280 0 0 {name=p7 lab=clk_n}
C {devices/iopin.sym} -300 320 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 360 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=12 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {about 50 ohm, wide for low contact share} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R2 W=12 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l4 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 300 30 0 0 {name=l5 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {matched termination} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R3 W=1 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=vss}
T {string top, 60 uA} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R4 W=1 L=49.08 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l10 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 900 30 0 0 {name=l11 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 880 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {string middle, ref about 1.2 V} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R5 W=1 L=10.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l13 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l14 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {string bottom, 0.07 um taken off for the 22 ohm of XM33} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M1 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l16 sig_type=std_logic lab=follower_drain}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l17 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l18 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l19 sig_type=std_logic lab=vdd}
T {follower, 1/gm about 300 ohm} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R6 W=2 L=12.19 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l21 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {follower pull-up, about 300 uA} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l23 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l24 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l26 sig_type=std_logic lab=vss}
T {diode, 50 uA at Vov 0.2 V} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 sig_type=std_logic lab=tmb}
C {devices/lab_pin.sym} -20 300 0 0 {name=l28 sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} 20 270 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 300 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {inverter for tm} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l31 sig_type=std_logic lab=tmb}
C {devices/lab_pin.sym} 280 300 0 0 {name=l32 sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} 320 330 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 300 0 0 {name=l34 sig_type=std_logic lab=vss}
T {inverter for tm} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M5 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l35 sig_type=std_logic lab=tail_lo}
C {devices/lab_pin.sym} 580 300 0 0 {name=l36 sig_type=std_logic lab=tmb}
C {devices/lab_pin.sym} 620 330 0 0 {name=l37 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 300 0 0 {name=l38 sig_type=std_logic lab=vss}
T {steering switch, LO pair with tm=0, about 60 mV at 3.2 mA at slow_cold} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M7 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l43 sig_type=std_logic lab=tail_test}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l44 sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l45 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l46 sig_type=std_logic lab=vss}
T {steering switch, test pair with tm=1, as M5} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l47 sig_type=std_logic lab=pre_tail}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l48 sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l49 sig_type=std_logic lab=pre_source}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l50 sig_type=std_logic lab=vss}
T {predriver switch, no current with tm=0} 1540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M9 L=0.5 W=256 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l51 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l52 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l54 sig_type=std_logic lab=vss}
T {tail 64x diode, 3.2 mA for a faster clock edge, gate held in both modes} 1840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M11 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l59 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} -20 600 0 0 {name=l60 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 20 630 0 0 {name=l61 sig_type=std_logic lab=tail_lo}
C {devices/lab_pin.sym} 20 600 0 0 {name=l62 sig_type=std_logic lab=vss}
T {LO pair, lvt for headroom, 32 um because its offset moves the clock edge} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 600 0 0 {name=M12 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l63 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 280 600 0 0 {name=l64 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 320 630 0 0 {name=l65 sig_type=std_logic lab=tail_lo}
C {devices/lab_pin.sym} 320 600 0 0 {name=l66 sig_type=std_logic lab=vss}
T {LO pair} 340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=M13 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l67 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 580 600 0 0 {name=l68 sig_type=std_logic lab=test_p}
C {devices/lab_pin.sym} 620 630 0 0 {name=l69 sig_type=std_logic lab=tail_test}
C {devices/lab_pin.sym} 620 600 0 0 {name=l70 sig_type=std_logic lab=vss}
T {test pair, 20 um, its 1 V drive switches it fully} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 600 0 0 {name=M14 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l71 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 880 600 0 0 {name=l72 sig_type=std_logic lab=test_n}
C {devices/lab_pin.sym} 920 630 0 0 {name=l73 sig_type=std_logic lab=tail_test}
C {devices/lab_pin.sym} 920 600 0 0 {name=l74 sig_type=std_logic lab=vss}
T {test pair, matched} 940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=R7 W=12 L=6.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l75 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l76 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l77 sig_type=std_logic lab=vss}
T {about 205 ohm, 0.65 V swing at 3.2 mA, 12 um wide because load mismatch sets the duty cycle} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 600 0 0 {name=R8 W=12 L=6.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l78 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l79 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l80 sig_type=std_logic lab=vss}
T {matched load} 1540 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 600 0 0 {name=R9 W=8 L=1.14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l82 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l83 sig_type=std_logic lab=vss}
T {about 98 ohm, drops clk CM to 1.2 V at 3.2 mA} 1840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l86 sig_type=std_logic lab=step}
C {devices/lab_pin.sym} 20 930 0 0 {name=l87 sig_type=std_logic lab=step_inv}
C {devices/lab_pin.sym} 20 900 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {step inverter, p at twice n} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 0 {name=l89 sig_type=std_logic lab=step_inv}
C {devices/lab_pin.sym} 280 900 0 0 {name=l90 sig_type=std_logic lab=step}
C {devices/lab_pin.sym} 320 930 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 900 0 0 {name=l92 sig_type=std_logic lab=vss}
T {step inverter, minimum n} 340 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 900 0 0 {name=l94 sig_type=std_logic lab=tmb}
C {devices/lab_pin.sym} 620 930 0 0 {name=l95 sig_type=std_logic lab=on_mid}
C {devices/lab_pin.sym} 620 900 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {nor for step and tm, series p at twice n} 640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 0 {name=l97 sig_type=std_logic lab=on_mid}
C {devices/lab_pin.sym} 880 900 0 0 {name=l98 sig_type=std_logic lab=step_inv}
C {devices/lab_pin.sym} 920 930 0 0 {name=l99 sig_type=std_logic lab=step_on}
C {devices/lab_pin.sym} 920 900 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {nor, series p as M17} 940 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l101 sig_type=std_logic lab=step_on}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l102 sig_type=std_logic lab=step_inv}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l104 sig_type=std_logic lab=vss}
T {nor, minimum n} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l105 sig_type=std_logic lab=step_on}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l106 sig_type=std_logic lab=tmb}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l108 sig_type=std_logic lab=vss}
T {nor, minimum n, low with tm=0} 1540 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l110 sig_type=std_logic lab=tmb}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l111 sig_type=std_logic lab=off_mid}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {nor for complement and tm, as M17} 1840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 900 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 870 0 0 {name=l113 sig_type=std_logic lab=off_mid}
C {devices/lab_pin.sym} 2080 900 0 0 {name=l114 sig_type=std_logic lab=step}
C {devices/lab_pin.sym} 2120 930 0 0 {name=l115 sig_type=std_logic lab=step_off}
C {devices/lab_pin.sym} 2120 900 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {nor, series p as M17} 2140 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l117 sig_type=std_logic lab=step_off}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l118 sig_type=std_logic lab=step}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l120 sig_type=std_logic lab=vss}
T {nor, minimum n} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l121 sig_type=std_logic lab=step_off}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l122 sig_type=std_logic lab=tmb}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l124 sig_type=std_logic lab=vss}
T {nor, minimum n, low with tm=0} 340 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1200 0 0 {name=M25 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l125 sig_type=std_logic lab=test_n}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l126 sig_type=std_logic lab=step_on}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l127 sig_type=std_logic lab=pre_tail}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l128 sig_type=std_logic lab=vss}
T {predriver, lvt, 4 um switches 250 uA fully} 640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1200 0 0 {name=M26 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l129 sig_type=std_logic lab=test_p}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l130 sig_type=std_logic lab=step_off}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l131 sig_type=std_logic lab=pre_tail}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l132 sig_type=std_logic lab=vss}
T {predriver, matched} 940 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=M28 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l138 sig_type=std_logic lab=tmb}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l139 sig_type=std_logic lab=pre_top}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {header, off with tm=0, 0.1 to 0.16 V drop} 1540 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1200 0 0 {name=R10 W=1 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1170 0 0 {name=l141 sig_type=std_logic lab=pre_top}
C {devices/lab_pin.sym} 1800 1230 0 0 {name=l142 sig_type=std_logic lab=test_p}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l143 sig_type=std_logic lab=vss}
T {about 4.2 k, 1 V swing at tt} 1840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1200 0 0 {name=R11 W=1 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1170 0 0 {name=l144 sig_type=std_logic lab=pre_top}
C {devices/lab_pin.sym} 2100 1230 0 0 {name=l145 sig_type=std_logic lab=test_n}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l146 sig_type=std_logic lab=vss}
T {matched load} 2140 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l147 sig_type=std_logic lab=test_p}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l148 sig_type=std_logic lab=tmb}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l149 sig_type=std_logic lab=clamp_foot}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l150 sig_type=std_logic lab=vss}
T {clamp, test pair off with tm=0, minimum} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l151 sig_type=std_logic lab=test_n}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l152 sig_type=std_logic lab=tmb}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l153 sig_type=std_logic lab=clamp_foot}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l154 sig_type=std_logic lab=vss}
T {clamp, test pair off with tm=0, minimum} 340 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M27 L=0.5 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l200 sig_type=std_logic lab=pre_source}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l201 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l202 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l203 sig_type=std_logic lab=vss}
T {predriver tail 5x, 250 uA, gate held in both modes} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=M31 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l156 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l157 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l158 sig_type=std_logic lab=vdd}
T {inverter for pd, p at twice n, 0.35 long since 0.15 leaks 0.1 uA/um off at fast_hot} 640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l159 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l160 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l161 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l162 sig_type=std_logic lab=vss}
T {inverter for pd, minimum n} 940 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=M33 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l163 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l164 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l166 sig_type=std_logic lab=vss}
T {string foot switch, off with pd=1, 40 um for about 22 ohm at tt, which XR5 gives back so vg holds} 1240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=M34 L=0.15 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l167 sig_type=std_logic lab=follower_drain}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l168 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l169 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l170 sig_type=std_logic lab=vss}
T {follower foot switch, off with pd=1 since XM1 leaks 1.3 uA at fast_hot, 80 um holds ct within 1 mV} 1540 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l171 sig_type=std_logic lab=clamp_foot}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l172 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l173 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l174 sig_type=std_logic lab=vss}
T {clamp foot switch, minimum, stops the leakage of XM28 through the clamps with pd=1} 1840 1540 0 0 0.2 0.2 {}
