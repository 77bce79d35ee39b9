v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=clk_p}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=clk_n}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=i_p}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=i_n}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=q_p}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=q_n}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M01 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {diode, 50 uA at Vov 0.2 V} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R11 W=6 L=4.44 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 30 0 0 {name=l6 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=vss}
T {about 300 ohm, 2 mA gives 0.6 V swing, 6 um wide because the head term sets the mismatch} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R12 W=6 L=4.44 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 30 0 0 {name=l9 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {matched load} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M11 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l11 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 880 0 0 0 {name=l12 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=l1_track}
C {devices/lab_pin.sym} 920 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {tracking pair, lvt for headroom} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M12 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l16 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l17 sig_type=std_logic lab=l1_track}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {tracking pair} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M13 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l19 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l20 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l21 sig_type=std_logic lab=l1_hold}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {hold pair, same size as track} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M14 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l23 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l24 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l25 sig_type=std_logic lab=l1_hold}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l26 sig_type=std_logic lab=vss}
T {hold pair} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=M15 L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l27 sig_type=std_logic lab=l1_track}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l28 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l29 sig_type=std_logic lab=l1_tail}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l30 sig_type=std_logic lab=vss}
T {clock pair, full switch at 0.4 V, 32 um because its offset moves the clock edge} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M16 L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l31 sig_type=std_logic lab=l1_hold}
C {devices/lab_pin.sym} -20 300 0 0 {name=l32 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 20 330 0 0 {name=l33 sig_type=std_logic lab=l1_tail}
C {devices/lab_pin.sym} 20 300 0 0 {name=l34 sig_type=std_logic lab=vss}
T {clock pair} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M17 L=0.5 W=160 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l35 sig_type=std_logic lab=l1_tail}
C {devices/lab_pin.sym} 280 300 0 0 {name=l36 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 320 330 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 300 0 0 {name=l38 sig_type=std_logic lab=vss}
T {tail 40x diode, 2 mA} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=R21 W=6 L=4.44 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 330 0 0 {name=l40 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 580 300 0 0 {name=l41 sig_type=std_logic lab=vss}
T {about 300 ohm, 2 mA gives 0.6 V swing, 6 um wide because the head term sets the mismatch} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 300 0 0 {name=R22 W=6 L=4.44 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 270 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 330 0 0 {name=l43 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 880 300 0 0 {name=l44 sig_type=std_logic lab=vss}
T {matched load} 940 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=M21 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l45 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l46 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l47 sig_type=std_logic lab=l2_track}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l48 sig_type=std_logic lab=vss}
T {tracking pair, lvt for headroom} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 300 0 0 {name=M22 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l49 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l50 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l51 sig_type=std_logic lab=l2_track}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l52 sig_type=std_logic lab=vss}
T {tracking pair} 1540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 300 0 0 {name=M23 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l53 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l54 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l55 sig_type=std_logic lab=l2_hold}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l56 sig_type=std_logic lab=vss}
T {hold pair, same size as track} 1840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 300 0 0 {name=M24 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l57 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l58 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l59 sig_type=std_logic lab=l2_hold}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l60 sig_type=std_logic lab=vss}
T {hold pair} 2140 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M25 L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l61 sig_type=std_logic lab=l2_track}
C {devices/lab_pin.sym} -20 600 0 0 {name=l62 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 20 630 0 0 {name=l63 sig_type=std_logic lab=l2_tail}
C {devices/lab_pin.sym} 20 600 0 0 {name=l64 sig_type=std_logic lab=vss}
T {clock pair, full switch at 0.4 V, 32 um because its offset moves the clock edge} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 600 0 0 {name=M26 L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l65 sig_type=std_logic lab=l2_hold}
C {devices/lab_pin.sym} 280 600 0 0 {name=l66 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 320 630 0 0 {name=l67 sig_type=std_logic lab=l2_tail}
C {devices/lab_pin.sym} 320 600 0 0 {name=l68 sig_type=std_logic lab=vss}
T {clock pair} 340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M27 L=0.5 W=160 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l69 sig_type=std_logic lab=l2_tail}
C {devices/lab_pin.sym} 580 600 0 0 {name=l70 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 620 630 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l72 sig_type=std_logic lab=vss}
T {tail 40x diode, 2 mA} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=C11 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 900 570 0 0 {name=l73 sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 900 630 0 0 {name=l74 sig_type=std_logic lab=i_n}
T {output pole: with C12 19 fF across the pair against about 15 fF of wiring. The pole softens the edges that switch the adder's quads and so sets the 16-state phase pattern. 2 um puts it a little below its best at tt, so that the wiring at half or twice its value stays under 0.3 deg there} 940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=C12 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l75 sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l76 sig_type=std_logic lab=i_p}
T {crossed, so each output carries one bottom plate} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=C21 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l77 sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l78 sig_type=std_logic lab=q_n}
T {output pole} 1540 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 600 0 0 {name=C22 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l79 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l80 sig_type=std_logic lab=q_p}
T {crossed} 1840 640 0 0 0.2 0.2 {}
