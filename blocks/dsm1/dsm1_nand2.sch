v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {dsm1_nand2: two-input NAND. NA/NB are in series, so they are twice the inverter's NMOS width.
Used for the comparator's SR latch and for the switch-control logic.} -200 -680 0 0 0.3 0.3 {}
C {ipin.sym} -200 -500 0 0 {name=p0 lab=a}
C {ipin.sym} -200 -440 0 0 {name=p1 lab=b}
C {opin.sym} -200 -380 0 0 {name=p2 lab=y}
C {iopin.sym} -200 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 -260 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=PA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -470 0 1 {name=l2 sig_type=std_logic lab=y}
C {lab_pin.sym} 180 -500 0 0 {name=l3 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -500 0 0 {name=PB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -530 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -470 0 1 {name=l6 sig_type=std_logic lab=y}
C {lab_pin.sym} 340 -500 0 0 {name=l7 sig_type=std_logic lab=b}
C {lab_pin.sym} 380 -500 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=NA w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l9 sig_type=std_logic lab=y}
C {lab_pin.sym} 220 -220 0 1 {name=l10 sig_type=std_logic lab=n1}
C {lab_pin.sym} 180 -250 0 0 {name=l11 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 -250 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -250 0 0 {name=NB w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -280 0 1 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} 380 -220 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -250 0 0 {name=l15 sig_type=std_logic lab=b}
C {lab_pin.sym} 380 -250 0 1 {name=l16 sig_type=std_logic lab=vss}
