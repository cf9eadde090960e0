v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
F {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 7 -80 -20 -60 -20 {}
L 7 80 -30 60 -30 {}
L 7 80 -10 60 -10 {}
L 7 80 10 60 10 {}
L 7 80 30 60 30 {}
L 7 -80 0 -60 0 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=clk dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=p1 dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=p1e dir=out}
B 5 77.5 7.5 82.5 12.5 {name=p2 dir=out}
B 5 77.5 27.5 82.5 32.5 {name=p2e dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
T {@symname} 0 -75 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
T {clk} -55 -25 0 0 0.2 0.2 {}
T {p1} 55 -35 0 1 0.2 0.2 {}
T {p1e} 55 -15 0 1 0.2 0.2 {}
T {p2} 55 5 0 1 0.2 0.2 {}
T {p2e} 55 25 0 1 0.2 0.2 {}
T {vdd} -55 -5 0 0 0.2 0.2 {}
T {vss} -55 15 0 0 0.2 0.2 {}
