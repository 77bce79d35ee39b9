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
L 4 -60 180 60 180 {}
L 4 -60 -20 -60 180 {}
L 4 60 -20 60 180 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=lo_p dir=in}
L 4 -80 0 -60 0 {}
T {lo_p} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=lo_n dir=in}
L 4 -80 20 -60 20 {}
T {lo_n} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=tm dir=in}
L 4 -80 40 -60 40 {}
T {tm} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=step dir=in}
L 4 -80 60 -60 60 {}
T {step} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=pd dir=in}
L 4 -80 80 -60 80 {}
T {pd} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=ibias dir=in}
L 4 -80 100 -60 100 {}
T {ibias} -55 94 0 0 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=clk_p dir=out}
L 4 60 100 80 100 {}
T {clk_p} 55 94 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=clk_n dir=out}
L 4 60 120 80 120 {}
T {clk_n} 55 114 0 1 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=vdd dir=inout}
L 4 60 140 80 140 {}
T {vdd} 55 134 0 1 0.2 0.2 {}
B 5 77.5 157.5 82.5 162.5 {name=vss dir=inout}
L 4 60 160 80 160 {}
T {vss} 55 154 0 1 0.2 0.2 {}
T {@symname} 0 185 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -40 0 0 0.25 0.25 {hcenter=true}
