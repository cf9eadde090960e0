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
L 7 -80 40 -60 40 {}
L 7 60 -20 80 -20 {}
L 7 60 20 80 20 {}
L 7 60 40 80 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VDD dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=VI dir=out}
B 5 77.5 17.5 82.5 22.5 {name=VS1 dir=out}
B 5 77.5 37.5 82.5 42.5 {name=VDACS_H dir=out}
T {@symname} 0 -75 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
T {VDD} -55 -45 0 0 0.2 0.2 {}
T {VSS} -55 35 0 0 0.2 0.2 {}
T {VI} 55 -25 0 1 0.2 0.2 {}
T {VS1} 55 15 0 1 0.2 0.2 {}
T {VDACS_H} 55 35 0 1 0.2 0.2 {}
