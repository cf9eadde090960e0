v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist @state @body otp16_fuse w=@w l=@l"
lvs_format="R@name @pinlist @value \\$SUB=@body \\$[rsil\\\\] w=@w l=@l b=0 m=1"
template="name=F1
w=0.5e-6
l=2e-6
state=fs0
body=vss
spiceprefix=X
value=54
"
}
V {}
S {}
F {}
E {}
L 4 0 20 0 30 {}
L 4 0 -30 0 -20 {}
L 4 -7.5 -20 7.5 -20 {}
L 4 -7.5 20 7.5 20 {}
L 4 -7.5 -20 -7.5 20 {}
L 4 7.5 -20 7.5 20 {}
L 4 -7.5 -5 7.5 5 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=P dir=inout propag=1}
B 5 -2.5 27.5 2.5 32.5 {name=M dir=inout propag=0}
T {@name} 15 -28.75 0 0 0.2 0.2 {}
T {fuse rsil w=@w l=@l} 15 -16 0 0 0.2 0.2 {}
T {state @state} 15 -4 0 0 0.2 0.2 {}
