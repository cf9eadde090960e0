v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {dsm1: first-order incremental delta-sigma modulator. C1 (1 unit) and C4 (4 units) share the top plate t; CI (10 units) integrates around the folded-cascode OTA.
Phase 1: t is held at vcm while both bottom plates (b1, b4) sample vi. Phase 2: t meets the virtual ground x, and the decision picks the bottom-plate drive:
q high puts vh on both, q low grounds b1 and leaves b4 on vi. rst shorts CI (x to vo) so that each conversion starts from an empty integrator.
The comparator's decision is captured after clk falls: phase 1 has settled (vcm quiet) and phase 2 has not begun.
Switches are NMOS: every switched node sits at or below vcm. Capacitors: MINUS (bottom plate, metal5) on the driven side.
CDM holds vcm against the top plates' charge in phase 1; CDB holds pb against vdd.} -200 -840 0 0 0.3 0.3 {}
C {iopin.sym} -200 -500 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 -440 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 -380 0 0 {name=p2 lab=vi}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=vh}
C {ipin.sym} -200 -260 0 0 {name=p4 lab=clk}
C {ipin.sym} -200 -200 0 0 {name=p5 lab=rst}
C {opin.sym} -200 -140 0 0 {name=p6 lab=bs}
C {dsm1_bias.sym} 300 -50 0 0 {name=xbias}
C {lab_pin.sym} 220 -60 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -40 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -70 0 1 {name=l45 sig_type=std_logic lab=pb}
C {lab_pin.sym} 380 -50 0 1 {name=l46 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 380 -30 0 1 {name=l47 sig_type=std_logic lab=vth}
C {dsm1_ota.sym} 750 -50 0 0 {name=xota}
C {lab_pin.sym} 670 -90 0 0 {name=l48 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 670 -70 0 0 {name=l49 sig_type=std_logic lab=x}
C {lab_pin.sym} 830 -50 0 1 {name=l50 sig_type=std_logic lab=vo}
C {lab_pin.sym} 670 -50 0 0 {name=l51 sig_type=std_logic lab=pb}
C {lab_pin.sym} 670 -30 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 670 -10 0 0 {name=l53 sig_type=std_logic lab=vss}
C {dsm1_clkgen.sym} 1200 -50 0 0 {name=xclk}
C {lab_pin.sym} 1120 -70 0 0 {name=l54 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1280 -80 0 1 {name=l55 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1280 -60 0 1 {name=l56 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 1280 -40 0 1 {name=l57 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1280 -20 0 1 {name=l58 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 1120 -50 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -30 0 0 {name=l60 sig_type=std_logic lab=vss}
C {dsm1_inv.sym} 1650 -50 0 0 {name=xic}
C {lab_pin.sym} 1570 -70 0 0 {name=l61 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1730 -50 0 1 {name=l62 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1570 -50 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1570 -30 0 0 {name=l64 sig_type=std_logic lab=vss}
C {dsm1_comp.sym} 300 210 0 0 {name=xcmp}
C {lab_pin.sym} 220 150 0 0 {name=l65 sig_type=std_logic lab=vo}
C {lab_pin.sym} 220 170 0 0 {name=l66 sig_type=std_logic lab=vth}
C {lab_pin.sym} 220 190 0 0 {name=l67 sig_type=std_logic lab=pc}
C {lab_pin.sym} 220 210 0 0 {name=l68 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 220 230 0 0 {name=l69 sig_type=std_logic lab=pb}
C {lab_pin.sym} 380 200 0 1 {name=l70 sig_type=std_logic lab=q}
C {lab_pin.sym} 380 220 0 1 {name=l71 sig_type=std_logic lab=qb}
C {lab_pin.sym} 220 250 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 270 0 0 {name=l73 sig_type=std_logic lab=vss}
C {dsm1_inv.sym} 750 210 0 0 {name=xp1b}
C {lab_pin.sym} 670 190 0 0 {name=l74 sig_type=std_logic lab=p1}
C {lab_pin.sym} 830 210 0 1 {name=l75 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 670 210 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 670 230 0 0 {name=l77 sig_type=std_logic lab=vss}
C {dsm1_nand2.sym} 1200 210 0 0 {name=xn1}
C {lab_pin.sym} 1120 180 0 0 {name=l78 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1120 200 0 0 {name=l79 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1280 210 0 1 {name=l80 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1120 220 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 240 0 0 {name=l82 sig_type=std_logic lab=vss}
C {dsm1_nand2.sym} 1650 210 0 0 {name=xn2}
C {lab_pin.sym} 1570 180 0 0 {name=l83 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1570 200 0 0 {name=l84 sig_type=std_logic lab=q}
C {lab_pin.sym} 1730 210 0 1 {name=l85 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1570 220 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1570 240 0 0 {name=l87 sig_type=std_logic lab=vss}
C {dsm1_inv.sym} 300 510 0 0 {name=xg1s}
C {lab_pin.sym} 220 490 0 0 {name=l88 sig_type=std_logic lab=n1}
C {lab_pin.sym} 380 510 0 1 {name=l89 sig_type=std_logic lab=g1s}
C {lab_pin.sym} 220 510 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 530 0 0 {name=l91 sig_type=std_logic lab=vss}
C {dsm1_inv.sym} 750 510 0 0 {name=xgh}
C {lab_pin.sym} 670 490 0 0 {name=l92 sig_type=std_logic lab=n2}
C {lab_pin.sym} 830 510 0 1 {name=l93 sig_type=std_logic lab=gh}
C {lab_pin.sym} 670 510 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 670 530 0 0 {name=l95 sig_type=std_logic lab=vss}
C {dsm1_nand2.sym} 1200 510 0 0 {name=xg4i}
C {lab_pin.sym} 1120 480 0 0 {name=l96 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1120 500 0 0 {name=l97 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1280 510 0 1 {name=l98 sig_type=std_logic lab=g4i}
C {lab_pin.sym} 1120 520 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 540 0 0 {name=l100 sig_type=std_logic lab=vss}
C {dsm1_inv.sym} 1650 510 0 0 {name=xo1}
C {lab_pin.sym} 1570 490 0 0 {name=l101 sig_type=std_logic lab=q}
C {lab_pin.sym} 1730 510 0 1 {name=l102 sig_type=std_logic lab=bsi}
C {lab_pin.sym} 1570 510 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1570 530 0 0 {name=l104 sig_type=std_logic lab=vss}
C {dsm1_inv.sym} 300 750 0 0 {name=xo2}
C {lab_pin.sym} 220 730 0 0 {name=l105 sig_type=std_logic lab=bsi}
C {lab_pin.sym} 380 750 0 1 {name=l106 sig_type=std_logic lab=bs}
C {lab_pin.sym} 220 750 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 770 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -500 0 0 {name=ST1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l1 sig_type=std_logic lab=t}
C {lab_pin.sym} 220 -470 0 1 {name=l2 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 180 -500 0 0 {name=l3 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 220 -500 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -500 0 0 {name=ST2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -530 0 1 {name=l5 sig_type=std_logic lab=t}
C {lab_pin.sym} 380 -470 0 1 {name=l6 sig_type=std_logic lab=x}
C {lab_pin.sym} 340 -500 0 0 {name=l7 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 380 -500 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -500 0 0 {name=S1I w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -530 0 1 {name=l9 sig_type=std_logic lab=b1}
C {lab_pin.sym} 540 -470 0 1 {name=l10 sig_type=std_logic lab=vi}
C {lab_pin.sym} 500 -500 0 0 {name=l11 sig_type=std_logic lab=p1}
C {lab_pin.sym} 540 -500 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -500 0 0 {name=S1H w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -530 0 1 {name=l13 sig_type=std_logic lab=b1}
C {lab_pin.sym} 700 -470 0 1 {name=l14 sig_type=std_logic lab=vh}
C {lab_pin.sym} 660 -500 0 0 {name=l15 sig_type=std_logic lab=gh}
C {lab_pin.sym} 700 -500 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -500 0 0 {name=S1S w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -530 0 1 {name=l17 sig_type=std_logic lab=b1}
C {lab_pin.sym} 860 -470 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -500 0 0 {name=l19 sig_type=std_logic lab=g1s}
C {lab_pin.sym} 860 -500 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -500 0 0 {name=S4I w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 1 {name=l21 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1020 -470 0 1 {name=l22 sig_type=std_logic lab=vi}
C {lab_pin.sym} 980 -500 0 0 {name=l23 sig_type=std_logic lab=g4i}
C {lab_pin.sym} 1020 -500 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -500 0 0 {name=S4H w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -530 0 1 {name=l25 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1180 -470 0 1 {name=l26 sig_type=std_logic lab=vh}
C {lab_pin.sym} 1140 -500 0 0 {name=l27 sig_type=std_logic lab=gh}
C {lab_pin.sym} 1180 -500 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -500 0 0 {name=SR w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -530 0 1 {name=l29 sig_type=std_logic lab=x}
C {lab_pin.sym} 1340 -470 0 1 {name=l30 sig_type=std_logic lab=vo}
C {lab_pin.sym} 1300 -500 0 0 {name=l31 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1340 -500 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -250 0 0 {name=C1 w=11.5e-6 l=11.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 -280 0 0 {name=l33 sig_type=std_logic lab=t}
C {lab_pin.sym} 200 -220 0 0 {name=l34 sig_type=std_logic lab=b1}
C {sg13g2_pr/cap_cmim.sym} 360 -250 0 0 {name=C4 w=11.5e-6 l=11.5e-6 m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 360 -280 0 0 {name=l35 sig_type=std_logic lab=t}
C {lab_pin.sym} 360 -220 0 0 {name=l36 sig_type=std_logic lab=b4}
C {sg13g2_pr/cap_cmim.sym} 520 -250 0 0 {name=CI w=11.5e-6 l=11.5e-6 m=10 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 520 -280 0 0 {name=l37 sig_type=std_logic lab=x}
C {lab_pin.sym} 520 -220 0 0 {name=l38 sig_type=std_logic lab=vo}
C {sg13g2_pr/cap_cmim.sym} 680 -250 0 0 {name=CDM w=11.5e-6 l=11.5e-6 m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 680 -280 0 0 {name=l39 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 680 -220 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 -250 0 0 {name=CDB w=11.5e-6 l=11.5e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 840 -280 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 840 -220 0 0 {name=l42 sig_type=std_logic lab=pb}
