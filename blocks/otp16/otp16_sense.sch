v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {otp16_sense: strobed current-compare sense of one fuse against its reference.
sen low: MPA/MPB precharge both latch nodes a and b to vdd, the thick-oxide switches MEA/MEB are off.
sen high: a and b discharge through the cross-coupled pair MN1/MN2 and the switches into the fuse (f)
and the reference (r); the side with the lower resistance falls first and the latch regenerates.
d = not b: 0 for an intact fuse (f below r), 1 for a blown one. No static current before or after
the decision. a and b each drive one inverter, so the two latch nodes are loaded alike.} -200 -900 0 0 0.3 0.3 {}
C {ipin.sym} -200 -500 0 0 {name=p1 lab=sen}
C {iopin.sym} -200 -440 0 0 {name=p2 lab=f}
C {iopin.sym} -200 -380 0 0 {name=p3 lab=r}
C {opin.sym} -200 -320 0 0 {name=p4 lab=d}
C {iopin.sym} -200 -260 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=MPA w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -470 0 1 {name=l8 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 -500 0 0 {name=l9 sig_type=std_logic lab=sen}
C {lab_pin.sym} 220 -500 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -380 0 0 {name=MPB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -410 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -350 0 1 {name=l12 sig_type=std_logic lab=b}
C {lab_pin.sym} 180 -380 0 0 {name=l13 sig_type=std_logic lab=sen}
C {lab_pin.sym} 220 -380 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -260 0 0 {name=MP1 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -290 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -230 0 1 {name=l16 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 -260 0 0 {name=l17 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 -260 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -140 0 0 {name=MP2 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -110 0 1 {name=l20 sig_type=std_logic lab=b}
C {lab_pin.sym} 180 -140 0 0 {name=l21 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 -140 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -20 0 0 {name=MN1 w=4u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -50 0 1 {name=l23 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 10 0 1 {name=l24 sig_type=std_logic lab=sa}
C {lab_pin.sym} 180 -20 0 0 {name=l25 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 -20 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN2 w=4u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l27 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 130 0 1 {name=l28 sig_type=std_logic lab=sb}
C {lab_pin.sym} 180 100 0 0 {name=l29 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 100 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 220 0 0 {name=MEA w=8u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=l31 sig_type=std_logic lab=sa}
C {lab_pin.sym} 220 250 0 1 {name=l32 sig_type=std_logic lab=f}
C {lab_pin.sym} 180 220 0 0 {name=l33 sig_type=std_logic lab=sen}
C {lab_pin.sym} 220 220 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 340 0 0 {name=MEB w=8u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 310 0 1 {name=l35 sig_type=std_logic lab=sb}
C {lab_pin.sym} 220 370 0 1 {name=l36 sig_type=std_logic lab=r}
C {lab_pin.sym} 180 340 0 0 {name=l37 sig_type=std_logic lab=sen}
C {lab_pin.sym} 220 340 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 460 0 0 {name=MPOA w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 490 0 1 {name=l40 sig_type=std_logic lab=da}
C {lab_pin.sym} 180 460 0 0 {name=l41 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 460 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 580 0 0 {name=MNOA w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 550 0 1 {name=l43 sig_type=std_logic lab=da}
C {lab_pin.sym} 220 610 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 580 0 0 {name=l45 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 580 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=MPOB w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 730 0 1 {name=l48 sig_type=std_logic lab=d}
C {lab_pin.sym} 180 700 0 0 {name=l49 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 700 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 820 0 0 {name=MNOB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 790 0 1 {name=l51 sig_type=std_logic lab=d}
C {lab_pin.sym} 220 850 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 820 0 0 {name=l53 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 820 0 1 {name=l54 sig_type=std_logic lab=vss}
