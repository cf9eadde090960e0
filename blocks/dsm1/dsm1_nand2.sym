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
L 7 -80 -30 -60 -30 {}
L 7 -80 -10 -60 -10 {}
L 7 80 0 60 0 {}
L 7 -80 10 -60 10 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=a dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=b dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=y dir=out}
B 5 -82.5 7.5 -77.5 12.5 {name=vdd dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=vss dir=inout}
T {@symname} 0 -75 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
T {a} -55 -35 0 0 0.2 0.2 {}
T {b} -55 -15 0 0 0.2 0.2 {}
T {y} 55 -5 0 1 0.2 0.2 {}
T {vdd} -55 5 0 0 0.2 0.2 {}
T {vss} -55 25 0 0 0.2 0.2 {}
