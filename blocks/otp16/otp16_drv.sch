v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {otp16_drv: strong static inverter (four fingers): drives the strobe onto sixteen sense cells and the clock onto sixteen flops.} -200 -900 0 0 0.3 0.3 {}
C {ipin.sym} -200 -500 0 0 {name=p1 lab=a}
C {opin.sym} -200 -440 0 0 {name=p2 lab=y}
C {iopin.sym} -200 -380 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 -320 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=MP w=8u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -470 0 1 {name=l6 sig_type=std_logic lab=y}
C {lab_pin.sym} 180 -500 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 -500 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -380 0 0 {name=MN w=4u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -410 0 1 {name=l9 sig_type=std_logic lab=y}
C {lab_pin.sym} 220 -350 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -380 0 0 {name=l11 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 -380 0 1 {name=l12 sig_type=std_logic lab=vss}
