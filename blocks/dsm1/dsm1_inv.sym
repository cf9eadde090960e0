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
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 7 -80 -20 -60 -20 {}
L 7 80 0 60 0 {}
L 7 -80 0 -60 0 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=a dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=y dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
T {@symname} 0 -65 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 55 0 0 0.2 0.2 {hcenter=true}
T {a} -55 -25 0 0 0.2 0.2 {}
T {y} 55 -5 0 1 0.2 0.2 {}
T {vdd} -55 -5 0 0 0.2 0.2 {}
T {vss} -55 15 0 0 0.2 0.2 {}
