v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M1 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l1 sig_type=std_logic lab=d}
C {lab_pin.sym} 220 -170 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -200 0 0 {name=l3 sig_type=std_logic lab=g}
C {lab_pin.sym} 220 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/no_such_device.sym} 400 -200 0 0 {name=M2 w=1u l=1u}
