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
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 7 -80 -50 -60 -50 {}
L 7 -80 -30 -60 -30 {}
L 7 -80 -10 -60 -10 {}
L 7 -80 10 -60 10 {}
L 7 -80 30 -60 30 {}
L 7 -80 50 -60 50 {}
L 7 80 0 60 0 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vdd dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vss dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vi dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=vh dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=clk dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=rst dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=bs dir=out}
T {@symname} 0 -95 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
T {vdd} -55 -55 0 0 0.2 0.2 {}
T {vss} -55 -35 0 0 0.2 0.2 {}
T {vi} -55 -15 0 0 0.2 0.2 {}
T {vh} -55 5 0 0 0.2 0.2 {}
T {clk} -55 25 0 0 0.2 0.2 {}
T {rst} -55 45 0 0 0.2 0.2 {}
T {bs} 55 -5 0 1 0.2 0.2 {}
