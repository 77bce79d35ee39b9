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
L 4 -60 140 60 140 {}
L 4 -60 -20 -60 140 {}
L 4 60 -20 60 140 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in_p dir=in}
L 4 -80 0 -60 0 {}
T {in_p} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=in_n dir=in}
L 4 -80 20 -60 20 {}
T {in_n} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ibias dir=in}
L 4 -80 40 -60 40 {}
T {ibias} -55 34 0 0 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=out_p dir=out}
L 4 60 60 80 60 {}
T {out_p} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=out_n dir=out}
L 4 60 80 80 80 {}
T {out_n} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=vdd dir=inout}
L 4 60 100 80 100 {}
T {vdd} 55 94 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=vss dir=inout}
L 4 60 120 80 120 {}
T {vss} 55 114 0 1 0.2 0.2 {}
T {@symname} 0 145 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -40 0 0 0.25 0.25 {hcenter=true}
