v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -20 120 280 {}
L 7 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=ci3 dir=in}
T {ci3} -115 -6 0 0 0.2 0.2 {}
L 7 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=ci2 dir=in}
T {ci2} -115 14 0 0 0.2 0.2 {}
L 7 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=ci1 dir=in}
T {ci1} -115 34 0 0 0.2 0.2 {}
L 7 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=ci0 dir=in}
T {ci0} -115 54 0 0 0.2 0.2 {}
L 7 -140 80 -120 80 {}
B 5 -142.5 77.5 -137.5 82.5 {name=cq3 dir=in}
T {cq3} -115 74 0 0 0.2 0.2 {}
L 7 -140 100 -120 100 {}
B 5 -142.5 97.5 -137.5 102.5 {name=cq2 dir=in}
T {cq2} -115 94 0 0 0.2 0.2 {}
L 7 -140 120 -120 120 {}
B 5 -142.5 117.5 -137.5 122.5 {name=cq1 dir=in}
T {cq1} -115 114 0 0 0.2 0.2 {}
L 7 -140 140 -120 140 {}
B 5 -142.5 137.5 -137.5 142.5 {name=cq0 dir=in}
T {cq0} -115 134 0 0 0.2 0.2 {}
L 7 -140 160 -120 160 {}
B 5 -142.5 157.5 -137.5 162.5 {name=fold2_n dir=in}
T {fold2_n} -115 154 0 0 0.2 0.2 {}
L 7 -140 180 -120 180 {}
B 5 -142.5 177.5 -137.5 182.5 {name=fold1_n dir=in}
T {fold1_n} -115 174 0 0 0.2 0.2 {}
L 7 -140 200 -120 200 {}
B 5 -142.5 197.5 -137.5 202.5 {name=fold0_n dir=in}
T {fold0_n} -115 194 0 0 0.2 0.2 {}
L 7 -140 220 -120 220 {}
B 5 -142.5 217.5 -137.5 222.5 {name=pd dir=in}
T {pd} -115 214 0 0 0.2 0.2 {}
L 7 140 0 120 0 {}
B 5 137.5 -2.5 142.5 2.5 {name=ref_i dir=out}
T {ref_i} 115 -6 0 1 0.2 0.2 {}
L 7 140 20 120 20 {}
B 5 137.5 17.5 142.5 22.5 {name=ref_q dir=out}
T {ref_q} 115 14 0 1 0.2 0.2 {}
L 7 140 40 120 40 {}
B 5 137.5 37.5 142.5 42.5 {name=ibias_lo dir=out}
T {ibias_lo} 115 34 0 1 0.2 0.2 {}
L 7 140 60 120 60 {}
B 5 137.5 57.5 142.5 62.5 {name=ibias_div dir=out}
T {ibias_div} 115 54 0 1 0.2 0.2 {}
L 7 140 80 120 80 {}
B 5 137.5 77.5 142.5 82.5 {name=ibias_drv dir=out}
T {ibias_drv} 115 74 0 1 0.2 0.2 {}
L 7 140 100 120 100 {}
B 5 137.5 97.5 142.5 102.5 {name=dump dir=out}
T {dump} 115 94 0 1 0.2 0.2 {}
L 7 -140 240 -120 240 {}
B 5 -142.5 237.5 -137.5 242.5 {name=vdd dir=inout}
T {vdd} -115 234 0 0 0.2 0.2 {}
L 7 -140 260 -120 260 {}
B 5 -142.5 257.5 -137.5 262.5 {name=vss dir=inout}
T {vss} -115 254 0 0 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} 100 -40 0 0 0.2 0.2 {}
