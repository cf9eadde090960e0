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
B 5 -82.5 -42.5 -77.5 -37.5 {name=sen dir=in}
T {sen} -55 -45 0 0 0.15 0.15 {}
L 7 80 -40 60 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=d dir=out}
T {d} 55 -45 0 1 0.15 0.15 {}
L 7 80 -20 60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=f dir=inout}
T {f} 55 -25 0 1 0.15 0.15 {}
L 7 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=r dir=inout}
T {r} 55 -5 0 1 0.15 0.15 {}
L 7 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=vdd dir=inout}
T {vdd} 55 15 0 1 0.15 0.15 {}
L 7 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
T {vss} 55 35 0 1 0.15 0.15 {}
T {@symname} 0 -75 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
