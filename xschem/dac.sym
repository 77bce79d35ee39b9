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
L 4 -60 380 60 380 {}
L 4 -60 -20 -60 380 {}
L 4 60 -20 60 380 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} -40 -55 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ph dir=in}
T {ph} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=nh dir=in}
T {nh} -55 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=p0 dir=in}
T {p0} -55 34 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=n0 dir=in}
T {n0} -55 54 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=d0 dir=in}
T {d0} -55 74 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=p1 dir=in}
T {p1} -55 94 0 0 0.15 0.15 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=n1 dir=in}
T {n1} -55 114 0 0 0.15 0.15 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=d1 dir=in}
T {d1} -55 134 0 0 0.15 0.15 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=p2 dir=in}
T {p2} -55 154 0 0 0.15 0.15 {}
L 4 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=n2 dir=in}
T {n2} -55 174 0 0 0.15 0.15 {}
L 4 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=d2 dir=in}
T {d2} -55 194 0 0 0.15 0.15 {}
L 4 -80 220 -60 220 {}
B 5 -82.5 217.5 -77.5 222.5 {name=p3 dir=in}
T {p3} -55 214 0 0 0.15 0.15 {}
L 4 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=n3 dir=in}
T {n3} -55 234 0 0 0.15 0.15 {}
L 4 -80 260 -60 260 {}
B 5 -82.5 257.5 -77.5 262.5 {name=d3 dir=in}
T {d3} -55 254 0 0 0.15 0.15 {}
L 4 -80 280 -60 280 {}
B 5 -82.5 277.5 -77.5 282.5 {name=ref dir=in}
T {ref} -55 274 0 0 0.15 0.15 {}
L 4 60 300 80 300 {}
B 5 77.5 297.5 82.5 302.5 {name=tail_p dir=out}
T {tail_p} 55 294 0 1 0.15 0.15 {}
L 4 60 320 80 320 {}
B 5 77.5 317.5 82.5 322.5 {name=tail_n dir=out}
T {tail_n} 55 314 0 1 0.15 0.15 {}
L 4 60 340 80 340 {}
B 5 77.5 337.5 82.5 342.5 {name=dump dir=out}
T {dump} 55 334 0 1 0.15 0.15 {}
L 4 -80 360 -60 360 {}
B 5 -82.5 357.5 -77.5 362.5 {name=vss dir=inout}
T {vss} -55 354 0 0 0.15 0.15 {}
