v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {dsm1_comp: static two-stage comparator and a dynamic capture (q high when inp > inn).
M1/M2 with the M3/M4 mirror, then M5 against the M6 current source, then two inverters: no clocked
regeneration and no kickback onto the integrator. Tail and load currents mirror pb (0.3 uA each).
The transmission gate XTN/XTP passes the decision onto s (held by CS, about 40 fF) only while en is
high: the clock low (pc high) and phase 2 not yet at the top plates (p2e low); the integrator output
is still then, since phase 1. s holds through phase 2: nothing bistable for a decision to hang in.} -200 -840 0 0 0.3 0.3 {}
C {ipin.sym} -200 -500 0 0 {name=p0 lab=inp}
C {ipin.sym} -200 -440 0 0 {name=p1 lab=inn}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=pc}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=p2e}
C {ipin.sym} -200 -260 0 0 {name=p4 lab=pb}
C {opin.sym} -200 -200 0 0 {name=p5 lab=q}
C {opin.sym} -200 -140 0 0 {name=p6 lab=qb}
C {iopin.sym} -200 -80 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 -20 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=MPT w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -470 0 1 {name=l2 sig_type=std_logic lab=nt}
C {lab_pin.sym} 180 -500 0 0 {name=l3 sig_type=std_logic lab=pb}
C {lab_pin.sym} 220 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=MNB w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l21 sig_type=std_logic lab=nt}
C {lab_pin.sym} 220 -220 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -250 0 0 {name=l23 sig_type=std_logic lab=nt}
C {lab_pin.sym} 220 -250 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -250 0 0 {name=MT w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -280 0 1 {name=l25 sig_type=std_logic lab=cs}
C {lab_pin.sym} 380 -220 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -250 0 0 {name=l27 sig_type=std_logic lab=nt}
C {lab_pin.sym} 380 -250 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -250 0 0 {name=M1 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -280 0 1 {name=l29 sig_type=std_logic lab=a}
C {lab_pin.sym} 540 -220 0 1 {name=l30 sig_type=std_logic lab=cs}
C {lab_pin.sym} 500 -250 0 0 {name=l31 sig_type=std_logic lab=inn}
C {lab_pin.sym} 540 -250 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -250 0 0 {name=M2 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -280 0 1 {name=l33 sig_type=std_logic lab=o}
C {lab_pin.sym} 700 -220 0 1 {name=l34 sig_type=std_logic lab=cs}
C {lab_pin.sym} 660 -250 0 0 {name=l35 sig_type=std_logic lab=inp}
C {lab_pin.sym} 700 -250 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -500 0 0 {name=M3 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -530 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -470 0 1 {name=l6 sig_type=std_logic lab=a}
C {lab_pin.sym} 340 -500 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 380 -500 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -500 0 0 {name=M4 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -530 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -470 0 1 {name=l10 sig_type=std_logic lab=o}
C {lab_pin.sym} 500 -500 0 0 {name=l11 sig_type=std_logic lab=a}
C {lab_pin.sym} 540 -500 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -500 0 0 {name=M5 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -530 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -470 0 1 {name=l14 sig_type=std_logic lab=o2}
C {lab_pin.sym} 660 -500 0 0 {name=l15 sig_type=std_logic lab=o}
C {lab_pin.sym} 700 -500 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -250 0 0 {name=M6 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -280 0 1 {name=l37 sig_type=std_logic lab=o2}
C {lab_pin.sym} 860 -220 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -250 0 0 {name=l39 sig_type=std_logic lab=nt}
C {lab_pin.sym} 860 -250 0 1 {name=l40 sig_type=std_logic lab=vss}
C {dsm1_inv.sym} 300 200 0 0 {name=xi1}
C {lab_pin.sym} 220 180 0 0 {name=l47 sig_type=std_logic lab=o2}
C {lab_pin.sym} 380 200 0 1 {name=l48 sig_type=std_logic lab=c}
C {lab_pin.sym} 220 200 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 220 0 0 {name=l50 sig_type=std_logic lab=vss}
C {dsm1_inv.sym} 750 200 0 0 {name=xi2}
C {lab_pin.sym} 670 180 0 0 {name=l51 sig_type=std_logic lab=c}
C {lab_pin.sym} 830 200 0 1 {name=l52 sig_type=std_logic lab=cb}
C {lab_pin.sym} 670 200 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 670 220 0 0 {name=l54 sig_type=std_logic lab=vss}
C {dsm1_inv.sym} 1200 200 0 0 {name=xi3}
C {lab_pin.sym} 1120 180 0 0 {name=l55 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 1280 200 0 1 {name=l56 sig_type=std_logic lab=p2eb}
C {lab_pin.sym} 1120 200 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 220 0 0 {name=l58 sig_type=std_logic lab=vss}
C {dsm1_nand2.sym} 1650 200 0 0 {name=xn0}
C {lab_pin.sym} 1570 170 0 0 {name=l59 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1570 190 0 0 {name=l60 sig_type=std_logic lab=p2eb}
C {lab_pin.sym} 1730 200 0 1 {name=l61 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1570 210 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1570 230 0 0 {name=l63 sig_type=std_logic lab=vss}
C {dsm1_inv.sym} 300 440 0 0 {name=xi4}
C {lab_pin.sym} 220 420 0 0 {name=l64 sig_type=std_logic lab=enb}
C {lab_pin.sym} 380 440 0 1 {name=l65 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 440 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 460 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -250 0 0 {name=TN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 1 {name=l41 sig_type=std_logic lab=s}
C {lab_pin.sym} 1020 -220 0 1 {name=l42 sig_type=std_logic lab=cb}
C {lab_pin.sym} 980 -250 0 0 {name=l43 sig_type=std_logic lab=en}
C {lab_pin.sym} 1020 -250 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -500 0 0 {name=TP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -530 0 1 {name=l17 sig_type=std_logic lab=cb}
C {lab_pin.sym} 860 -470 0 1 {name=l18 sig_type=std_logic lab=s}
C {lab_pin.sym} 820 -500 0 0 {name=l19 sig_type=std_logic lab=enb}
C {lab_pin.sym} 860 -500 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CS w=5e-6 l=5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l45 sig_type=std_logic lab=s}
C {lab_pin.sym} 200 30 0 0 {name=l46 sig_type=std_logic lab=vss}
C {dsm1_inv.sym} 750 440 0 0 {name=xq1}
C {lab_pin.sym} 670 420 0 0 {name=l68 sig_type=std_logic lab=s}
C {lab_pin.sym} 830 440 0 1 {name=l69 sig_type=std_logic lab=qb}
C {lab_pin.sym} 670 440 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 670 460 0 0 {name=l71 sig_type=std_logic lab=vss}
C {dsm1_inv.sym} 1200 440 0 0 {name=xq2}
C {lab_pin.sym} 1120 420 0 0 {name=l72 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1280 440 0 1 {name=l73 sig_type=std_logic lab=q}
C {lab_pin.sym} 1120 440 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 460 0 0 {name=l75 sig_type=std_logic lab=vss}
