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
L 7 -80 -10 -60 -10 {}
L 7 -80 10 -60 10 {}
L 7 80 -20 60 -20 {}
L 7 80 0 60 0 {}
L 7 80 20 60 20 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vdd dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=vss dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=pb dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=vcm dir=out}
B 5 77.5 17.5 82.5 22.5 {name=vth dir=out}
T {@symname} 0 -65 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 55 0 0 0.2 0.2 {hcenter=true}
T {vdd} -55 -15 0 0 0.2 0.2 {}
T {vss} -55 5 0 0 0.2 0.2 {}
T {pb} 55 -25 0 1 0.2 0.2 {}
T {vcm} 55 -5 0 1 0.2 0.2 {}
T {vth} 55 15 0 1 0.2 0.2 {}
