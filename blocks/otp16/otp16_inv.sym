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
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 7 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=a dir=in}
T {a} -55 -25 0 0 0.15 0.15 {}
L 7 80 -20 60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=y dir=out}
T {y} 55 -25 0 1 0.15 0.15 {}
L 7 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=vdd dir=inout}
T {vdd} 55 -5 0 1 0.15 0.15 {}
L 7 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
T {vss} 55 15 0 1 0.15 0.15 {}
T {@symname} 0 -55 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
