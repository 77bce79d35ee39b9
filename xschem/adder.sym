v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 280 60 280 {}
L 4 -60 -20 -60 280 {}
L 4 60 -20 60 280 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} -40 -55 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=i_p dir=in}
T {i_p} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=i_n dir=in}
T {i_n} -55 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=q_p dir=in}
T {q_p} -55 34 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=q_n dir=in}
T {q_n} -55 54 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=tail_ip dir=in}
T {tail_ip} -55 74 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=tail_in dir=in}
T {tail_in} -55 94 0 0 0.15 0.15 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=tail_qp dir=in}
T {tail_qp} -55 114 0 0 0.15 0.15 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=tail_qn dir=in}
T {tail_qn} -55 134 0 0 0.15 0.15 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=dump dir=in}
T {dump} -55 154 0 0 0.15 0.15 {}
L 4 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=tm dir=in}
T {tm} -55 174 0 0 0.15 0.15 {}
L 4 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=pd dir=in}
T {pd} -55 194 0 0 0.15 0.15 {}
L 4 60 200 80 200 {}
B 5 77.5 197.5 82.5 202.5 {name=out_p dir=out}
T {out_p} 55 194 0 1 0.15 0.15 {}
L 4 60 220 80 220 {}
B 5 77.5 217.5 82.5 222.5 {name=out_n dir=out}
T {out_n} 55 214 0 1 0.15 0.15 {}
L 4 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=vdd dir=inout}
T {vdd} -55 234 0 0 0.15 0.15 {}
L 4 -80 260 -60 260 {}
B 5 -82.5 257.5 -77.5 262.5 {name=vss dir=inout}
T {vss} -55 254 0 0 0.15 0.15 {}
