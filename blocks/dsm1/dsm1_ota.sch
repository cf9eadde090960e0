v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {dsm1_ota: NMOS-input folded cascode; inp non-inverting, inn inverting.
MPT copies pb into the diode MNB (nb), which biases the tail MNT; MS1/MS2 fold the pair's drains (f1, f2) into the PMOS cascodes MC1/MC2.
The load is the cascoded NMOS mirror MNC1/MN1 (diode side o1) and MNC2/MN2, so out is single-ended.
Cascode biases: the long, narrow diodes MCPB (vcp) and MCNB (vcn), fed by MCPN (a copy of nb) and MCNP (a copy of pb),
give the gate drop that keeps the cascoded devices in saturation.} -200 -800 0 0 0.3 0.3 {}
C {ipin.sym} -200 -500 0 0 {name=p0 lab=inp}
C {ipin.sym} -200 -440 0 0 {name=p1 lab=inn}
C {opin.sym} -200 -380 0 0 {name=p2 lab=out}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=pb}
C {iopin.sym} -200 -260 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=MPT w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -470 0 1 {name=l2 sig_type=std_logic lab=nb}
C {lab_pin.sym} 180 -500 0 0 {name=l3 sig_type=std_logic lab=pb}
C {lab_pin.sym} 220 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=MNB w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l29 sig_type=std_logic lab=nb}
C {lab_pin.sym} 220 -220 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -250 0 0 {name=l31 sig_type=std_logic lab=nb}
C {lab_pin.sym} 220 -250 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -250 0 0 {name=MNT w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -280 0 1 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 -220 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -250 0 0 {name=l35 sig_type=std_logic lab=nb}
C {lab_pin.sym} 380 -250 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -250 0 0 {name=MI1 w=10u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -280 0 1 {name=l37 sig_type=std_logic lab=f1}
C {lab_pin.sym} 540 -220 0 1 {name=l38 sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 -250 0 0 {name=l39 sig_type=std_logic lab=inp}
C {lab_pin.sym} 540 -250 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -250 0 0 {name=MI2 w=10u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -280 0 1 {name=l41 sig_type=std_logic lab=f2}
C {lab_pin.sym} 700 -220 0 1 {name=l42 sig_type=std_logic lab=tail}
C {lab_pin.sym} 660 -250 0 0 {name=l43 sig_type=std_logic lab=inn}
C {lab_pin.sym} 700 -250 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -500 0 0 {name=MS1 w=4u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -530 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -470 0 1 {name=l6 sig_type=std_logic lab=f1}
C {lab_pin.sym} 340 -500 0 0 {name=l7 sig_type=std_logic lab=pb}
C {lab_pin.sym} 380 -500 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -500 0 0 {name=MS2 w=4u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -530 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -470 0 1 {name=l10 sig_type=std_logic lab=f2}
C {lab_pin.sym} 500 -500 0 0 {name=l11 sig_type=std_logic lab=pb}
C {lab_pin.sym} 540 -500 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -500 0 0 {name=MC1 w=8u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -530 0 1 {name=l13 sig_type=std_logic lab=f1}
C {lab_pin.sym} 700 -470 0 1 {name=l14 sig_type=std_logic lab=o1}
C {lab_pin.sym} 660 -500 0 0 {name=l15 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 700 -500 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -500 0 0 {name=MC2 w=8u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -530 0 1 {name=l17 sig_type=std_logic lab=f2}
C {lab_pin.sym} 860 -470 0 1 {name=l18 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 -500 0 0 {name=l19 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 860 -500 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -250 0 0 {name=MNC1 w=8u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -280 0 1 {name=l45 sig_type=std_logic lab=o1}
C {lab_pin.sym} 860 -220 0 1 {name=l46 sig_type=std_logic lab=s1}
C {lab_pin.sym} 820 -250 0 0 {name=l47 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 860 -250 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -250 0 0 {name=MNC2 w=8u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 1 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 -220 0 1 {name=l50 sig_type=std_logic lab=s2}
C {lab_pin.sym} 980 -250 0 0 {name=l51 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1020 -250 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -250 0 0 {name=MN1 w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -280 0 1 {name=l53 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1180 -220 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 -250 0 0 {name=l55 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1180 -250 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -250 0 0 {name=MN2 w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -280 0 1 {name=l57 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1340 -220 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -250 0 0 {name=l59 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1340 -250 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 0 {name=MCPB w=0.5u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -470 0 1 {name=l22 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 980 -500 0 0 {name=l23 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1020 -500 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -250 0 0 {name=MCPN w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -280 0 1 {name=l61 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1500 -220 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 -250 0 0 {name=l63 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1500 -250 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -500 0 0 {name=MCNP w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -530 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -470 0 1 {name=l26 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1140 -500 0 0 {name=l27 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1180 -500 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -250 0 0 {name=MCNB w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -280 0 1 {name=l65 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1660 -220 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -250 0 0 {name=l67 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1660 -250 0 1 {name=l68 sig_type=std_logic lab=vss}
