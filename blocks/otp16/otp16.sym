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
L 4 -60 -200 60 -200 {}
L 4 60 -200 60 200 {}
L 4 60 200 -60 200 {}
L 4 -60 200 -60 -200 {}
L 7 -80 -180 -60 -180 {}
B 5 -82.5 -182.5 -77.5 -177.5 {name=sleep dir=in}
T {sleep} -55 -185 0 0 0.15 0.15 {}
L 7 -80 -160 -60 -160 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=stb dir=in}
T {stb} -55 -165 0 0 0.15 0.15 {}
L 7 -80 -140 -60 -140 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=clk dir=in}
T {clk} -55 -145 0 0 0.15 0.15 {}
L 7 -80 -120 -60 -120 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=rst_n dir=in}
T {rst_n} -55 -125 0 0 0.15 0.15 {}
L 7 80 -180 60 -180 {}
B 5 77.5 -182.5 82.5 -177.5 {name=q0 dir=out}
T {q0} 55 -185 0 1 0.15 0.15 {}
L 7 80 -160 60 -160 {}
B 5 77.5 -162.5 82.5 -157.5 {name=q1 dir=out}
T {q1} 55 -165 0 1 0.15 0.15 {}
L 7 80 -140 60 -140 {}
B 5 77.5 -142.5 82.5 -137.5 {name=q2 dir=out}
T {q2} 55 -145 0 1 0.15 0.15 {}
L 7 80 -120 60 -120 {}
B 5 77.5 -122.5 82.5 -117.5 {name=q3 dir=out}
T {q3} 55 -125 0 1 0.15 0.15 {}
L 7 80 -100 60 -100 {}
B 5 77.5 -102.5 82.5 -97.5 {name=q4 dir=out}
T {q4} 55 -105 0 1 0.15 0.15 {}
L 7 80 -80 60 -80 {}
B 5 77.5 -82.5 82.5 -77.5 {name=q5 dir=out}
T {q5} 55 -85 0 1 0.15 0.15 {}
L 7 80 -60 60 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=q6 dir=out}
T {q6} 55 -65 0 1 0.15 0.15 {}
L 7 80 -40 60 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=q7 dir=out}
T {q7} 55 -45 0 1 0.15 0.15 {}
L 7 80 -20 60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=q8 dir=out}
T {q8} 55 -25 0 1 0.15 0.15 {}
L 7 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=q9 dir=out}
T {q9} 55 -5 0 1 0.15 0.15 {}
L 7 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=q10 dir=out}
T {q10} 55 15 0 1 0.15 0.15 {}
L 7 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=q11 dir=out}
T {q11} 55 35 0 1 0.15 0.15 {}
L 7 80 60 60 60 {}
B 5 77.5 57.5 82.5 62.5 {name=q12 dir=out}
T {q12} 55 55 0 1 0.15 0.15 {}
L 7 80 80 60 80 {}
B 5 77.5 77.5 82.5 82.5 {name=q13 dir=out}
T {q13} 55 75 0 1 0.15 0.15 {}
L 7 80 100 60 100 {}
B 5 77.5 97.5 82.5 102.5 {name=q14 dir=out}
T {q14} 55 95 0 1 0.15 0.15 {}
L 7 80 120 60 120 {}
B 5 77.5 117.5 82.5 122.5 {name=q15 dir=out}
T {q15} 55 115 0 1 0.15 0.15 {}
L 7 80 140 60 140 {}
B 5 77.5 137.5 82.5 142.5 {name=vdd dir=inout}
T {vdd} 55 135 0 1 0.15 0.15 {}
L 7 80 160 60 160 {}
B 5 77.5 157.5 82.5 162.5 {name=vss dir=inout}
T {vss} 55 155 0 1 0.15 0.15 {}
L 7 80 180 60 180 {}
B 5 77.5 177.5 82.5 182.5 {name=vpp dir=inout}
T {vpp} 55 175 0 1 0.15 0.15 {}
T {@symname} 0 -215 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 205 0 0 0.2 0.2 {hcenter=true}
