v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {tsense_fe: constant-gm PTAT front-end. MP1:MP2 = 4:1 in weak inversion, MP1 in its own well (bulk = source)
so that V(R1) = n*kT/q*ln4; NMOS mirror and PMOS cascodes (stacked-diode bias) hold the pair's drains
against VDD; MP3/MP33 copy the PTAT current into R2. R2 = 2.5*R1 (five strips against R1's two), so V_I = 2.5*V(R1).
MN22 is a regulated cascode: MA (a copy of MN1 fed by MP5/MP55) holds d2 at V_GS(MN1), so MN2 sees the
drain voltage MN1 sees at every supply. MN1, MN2, MN5 and MS2 are drawn in 0.5 um fingers (the units of
the layout's common-centroid array): MS2 senses the vn current as two such units, so a narrow-width shift of
the threshold moves it and MN1 alike and the start-up stays off at every corner. MS1-MS4 start-up: MS1/MS4 return to vn so they are reverse-biased (no leakage) once the core runs.} -40 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=MP2 w=32u l=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -470 0 1 {name=l1 sig_type=std_logic lab=vg}
C {lab_pin.sym} 220 -530 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -500 0 0 {name=l3 sig_type=std_logic lab=vg}
C {lab_pin.sym} 220 -500 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -500 0 0 {name=MP1 w=128u l=4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -470 0 1 {name=l5 sig_type=std_logic lab=d1}
C {lab_pin.sym} 380 -530 0 1 {name=l6 sig_type=std_logic lab=VS1}
C {lab_pin.sym} 340 -500 0 0 {name=l7 sig_type=std_logic lab=vg}
C {lab_pin.sym} 380 -500 0 1 {name=l8 sig_type=std_logic lab=VS1}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -500 0 0 {name=MP11 w=64u l=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -470 0 1 {name=l9 sig_type=std_logic lab=vn}
C {lab_pin.sym} 540 -530 0 1 {name=l10 sig_type=std_logic lab=d1}
C {lab_pin.sym} 500 -500 0 0 {name=l11 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 540 -500 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -500 0 0 {name=MP3 w=32u l=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -470 0 1 {name=l13 sig_type=std_logic lab=d3}
C {lab_pin.sym} 700 -530 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -500 0 0 {name=l15 sig_type=std_logic lab=vg}
C {lab_pin.sym} 700 -500 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -500 0 0 {name=MP33 w=16u l=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -470 0 1 {name=l17 sig_type=std_logic lab=VI}
C {lab_pin.sym} 860 -530 0 1 {name=l18 sig_type=std_logic lab=d3}
C {lab_pin.sym} 820 -500 0 0 {name=l19 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 -500 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 0 {name=MP4 w=32u l=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -470 0 1 {name=l21 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1020 -530 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -500 0 0 {name=l23 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1020 -500 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -500 0 0 {name=MP44 w=16u l=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -470 0 1 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1180 -530 0 1 {name=l26 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1140 -500 0 0 {name=l27 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 -500 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -500 0 0 {name=MPB1 w=32u l=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -470 0 1 {name=l29 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1340 -530 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 -500 0 0 {name=l31 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1340 -500 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -500 0 0 {name=MPB2 w=16u l=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -470 0 1 {name=l33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1500 -530 0 1 {name=l34 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1460 -500 0 0 {name=l35 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1500 -500 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -500 0 0 {name=MS3 w=0.3u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -470 0 1 {name=l37 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1660 -530 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -500 0 0 {name=l39 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1660 -500 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=MN1 w=1u l=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l41 sig_type=std_logic lab=vn}
C {lab_pin.sym} 220 -220 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -250 0 0 {name=l43 sig_type=std_logic lab=vn}
C {lab_pin.sym} 220 -250 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -250 0 0 {name=MN2 w=1u l=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -280 0 1 {name=l45 sig_type=std_logic lab=d2}
C {lab_pin.sym} 380 -220 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -250 0 0 {name=l47 sig_type=std_logic lab=vn}
C {lab_pin.sym} 380 -250 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -250 0 0 {name=MN22 w=4u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -280 0 1 {name=l49 sig_type=std_logic lab=vg}
C {lab_pin.sym} 540 -220 0 1 {name=l50 sig_type=std_logic lab=d2}
C {lab_pin.sym} 500 -250 0 0 {name=l51 sig_type=std_logic lab=rg}
C {lab_pin.sym} 540 -250 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -250 0 0 {name=MNB1 w=1u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -280 0 1 {name=l53 sig_type=std_logic lab=b1}
C {lab_pin.sym} 700 -220 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -250 0 0 {name=l55 sig_type=std_logic lab=b1}
C {lab_pin.sym} 700 -250 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -250 0 0 {name=MNB2 w=4u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -280 0 1 {name=l57 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 -220 0 1 {name=l58 sig_type=std_logic lab=b1}
C {lab_pin.sym} 820 -250 0 0 {name=l59 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 -250 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -250 0 0 {name=MN5 w=1u l=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 1 {name=l61 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1020 -220 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -250 0 0 {name=l63 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1020 -250 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -250 0 0 {name=MN55 w=4u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -280 0 1 {name=l65 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 -220 0 1 {name=l66 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1140 -250 0 0 {name=l67 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1180 -250 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -250 0 0 {name=MS1 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -280 0 1 {name=l69 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1340 -220 0 1 {name=l70 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1300 -250 0 0 {name=l71 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1340 -250 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -250 0 0 {name=MS4 w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -280 0 1 {name=l73 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1500 -220 0 1 {name=l74 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1460 -250 0 0 {name=l75 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1500 -250 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -250 0 0 {name=MS2 w=2u l=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -280 0 1 {name=l77 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1660 -220 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -250 0 0 {name=l79 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1660 -250 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 -40 0 0 {name=R1a w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=77.2k}
C {lab_pin.sym} 200 -70 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 -10 0 0 {name=l82 sig_type=std_logic lab=r1m}
C {sg13g2_pr/rppd.sym} 320 -40 0 0 {name=R1b w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=77.2k}
C {lab_pin.sym} 320 -70 0 0 {name=l83 sig_type=std_logic lab=r1m}
C {lab_pin.sym} 320 -10 0 0 {name=l84 sig_type=std_logic lab=VS1}
C {sg13g2_pr/rppd.sym} 440 -40 0 0 {name=R2a w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=77.2k}
C {lab_pin.sym} 440 -70 0 0 {name=l85 sig_type=std_logic lab=VI}
C {lab_pin.sym} 440 -10 0 0 {name=l86 sig_type=std_logic lab=r2a}
C {sg13g2_pr/rppd.sym} 560 -40 0 0 {name=R2b w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=77.2k}
C {lab_pin.sym} 560 -70 0 0 {name=l87 sig_type=std_logic lab=r2a}
C {lab_pin.sym} 560 -10 0 0 {name=l88 sig_type=std_logic lab=r2b}
C {sg13g2_pr/rppd.sym} 680 -40 0 0 {name=R2c w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=77.2k}
C {lab_pin.sym} 680 -70 0 0 {name=l89 sig_type=std_logic lab=r2b}
C {lab_pin.sym} 680 -10 0 0 {name=l90 sig_type=std_logic lab=r2c}
C {sg13g2_pr/rppd.sym} 800 -40 0 0 {name=R2d w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=77.2k}
C {lab_pin.sym} 800 -70 0 0 {name=l91 sig_type=std_logic lab=r2c}
C {lab_pin.sym} 800 -10 0 0 {name=l92 sig_type=std_logic lab=r2d}
C {iopin.sym} -100 -500 0 0 {name=p0 lab=VDD}
C {iopin.sym} -100 -440 0 0 {name=p1 lab=VSS}
C {opin.sym} -100 -380 0 0 {name=p2 lab=VI}
C {opin.sym} -100 -320 0 0 {name=p3 lab=VS1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -250 0 0 {name=MA w=1u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -280 0 1 {name=l201 sig_type=std_logic lab=rg}
C {lab_pin.sym} 1820 -220 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 -250 0 0 {name=l203 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1820 -250 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -500 0 0 {name=MP5 w=32u l=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -470 0 1 {name=l205 sig_type=std_logic lab=d6}
C {lab_pin.sym} 1820 -530 0 1 {name=l206 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -500 0 0 {name=l207 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1820 -500 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -500 0 0 {name=MP55 w=16u l=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -470 0 1 {name=l209 sig_type=std_logic lab=rg}
C {lab_pin.sym} 1980 -530 0 1 {name=l210 sig_type=std_logic lab=d6}
C {lab_pin.sym} 1940 -500 0 0 {name=l211 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1980 -500 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 920 -40 0 0 {name=R2e w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=77.2k}
C {lab_pin.sym} 920 -70 0 0 {name=l93 sig_type=std_logic lab=r2d}
C {lab_pin.sym} 920 -10 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -500 0 0 {name=MP6 w=32u l=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 -470 0 1 {name=l213 sig_type=std_logic lab=d7}
C {lab_pin.sym} 2140 -530 0 1 {name=l214 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 -500 0 0 {name=l215 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2140 -500 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -500 0 0 {name=MP66 w=16u l=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 -470 0 1 {name=l217 sig_type=std_logic lab=VDACS_H}
C {lab_pin.sym} 2300 -530 0 1 {name=l218 sig_type=std_logic lab=d7}
C {lab_pin.sym} 2260 -500 0 0 {name=l219 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2300 -500 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -250 0 0 {name=MN3 w=1u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 -280 0 1 {name=l221 sig_type=std_logic lab=VDACS_H}
C {lab_pin.sym} 2300 -220 0 1 {name=l222 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 -250 0 0 {name=l223 sig_type=std_logic lab=VDACS_H}
C {lab_pin.sym} 2300 -250 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {opin.sym} -100 -260 0 0 {name=p4 lab=VDACS_H}
T {VDACS_H: MP6/MP66 copy the PTAT current (1:1 with MP3) into the diode MN3 (1u/10u, the size of MN1 and MN2).
At 0.3 uA it sits in moderate inversion near its zero-TC point: about 0.33 V, flat to -0.1 mV/K, spread by global Vth.} 1800 -700 0 0 0 0.3 0.3 {}
T {Layout dummies, every terminal on one net: the end units of the PMOS wells (one 8/4 um finger each),
of the vn array and the rppd strips that close the stack. Netlisted for LVS only (spice_ignore outside an
LVS netlist): they carry no current, and in a simulation they only add nodes for the solver.} 2400 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -500 0 0 {name=MDP1 w=32u l=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X spice_ignore="tcleval([expr !$::lvs_netlist])"}
C {lab_pin.sym} 2460 -470 0 1 {name=l301 sig_type=std_logic lab=VS1}
C {lab_pin.sym} 2460 -530 0 1 {name=l302 sig_type=std_logic lab=VS1}
C {lab_pin.sym} 2420 -500 0 0 {name=l303 sig_type=std_logic lab=VS1}
C {lab_pin.sym} 2460 -500 0 1 {name=l304 sig_type=std_logic lab=VS1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -500 0 0 {name=MDP2 w=16u l=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X spice_ignore="tcleval([expr !$::lvs_netlist])"}
C {lab_pin.sym} 2620 -470 0 1 {name=l305 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 -530 0 1 {name=l306 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 -500 0 0 {name=l307 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 -500 0 1 {name=l308 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 -250 0 0 {name=MDN1 w=1u l=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X spice_ignore="tcleval([expr !$::lvs_netlist])"}
C {lab_pin.sym} 2460 -280 0 1 {name=l309 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 -220 0 1 {name=l310 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -250 0 0 {name=l311 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 -250 0 1 {name=l312 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2600 -250 0 0 {name=RDb w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=77.2k spice_ignore="tcleval([expr !$::lvs_netlist])"}
C {lab_pin.sym} 2600 -280 0 0 {name=l313 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2600 -220 0 0 {name=l314 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 2720 -250 0 0 {name=RDt w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 value=77.2k spice_ignore="tcleval([expr !$::lvs_netlist])"}
C {lab_pin.sym} 2720 -280 0 0 {name=l315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 -220 0 0 {name=l316 sig_type=std_logic lab=VSS}
