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
L 7 -80 -40 -60 -40 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 20 -60 20 {}
L 7 -80 40 -60 40 {}
L 7 60 0 80 0 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vdd dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vss dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=clk dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=rst dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=bs dir=out}
T {@symname} 0 -75 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
T {vdd} -55 -45 0 0 0.2 0.2 {}
T {vss} -55 -25 0 0 0.2 0.2 {}
T {clk} -55 15 0 0 0.2 0.2 {}
T {rst} -55 35 0 0 0.2 0.2 {}
T {bs} 55 -5 0 1 0.2 0.2 {}
