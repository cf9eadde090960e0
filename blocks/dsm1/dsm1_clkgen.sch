v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {dsm1_clkgen: non-overlapping two-phase clock. p1 follows clk high, p2 follows clk low.
Each phase starts at a NOR of the clock and the other phase's late output (xn1, xn2), so one phase rises only after the other has fallen.
Each NOR drives two dinv+inv stages: the first gives the early phase (p1e, p2e), the second the late one (p1, p2).
The early phases drive the top-plate switches, which so open before the bottom-plate switches (bottom-plate sampling).
The slow dinv stages set the delays.} -200 -800 0 0 0.3 0.3 {}
C {ipin.sym} -200 -500 0 0 {name=p0 lab=clk}
C {opin.sym} -200 -440 0 0 {name=p1 lab=p1}
C {opin.sym} -200 -380 0 0 {name=p2 lab=p1e}
C {opin.sym} -200 -320 0 0 {name=p3 lab=p2}
C {opin.sym} -200 -260 0 0 {name=p4 lab=p2e}
C {iopin.sym} -200 -200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 -140 0 0 {name=p6 lab=vss}
C {dsm1_inv.sym} 300 -500 0 0 {name=xi0}
C {lab_pin.sym} 220 -520 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 380 -500 0 1 {name=l2 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 220 -500 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -480 0 0 {name=l4 sig_type=std_logic lab=vss}
C {dsm1_nor2.sym} 750 -500 0 0 {name=xn1}
C {lab_pin.sym} 670 -530 0 0 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 670 -510 0 0 {name=l6 sig_type=std_logic lab=p2}
C {lab_pin.sym} 830 -500 0 1 {name=l7 sig_type=std_logic lab=a1}
C {lab_pin.sym} 670 -490 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 670 -470 0 0 {name=l9 sig_type=std_logic lab=vss}
C {dsm1_dinv.sym} 1200 -500 0 0 {name=xd1}
C {lab_pin.sym} 1120 -520 0 0 {name=l10 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1280 -500 0 1 {name=l11 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1120 -500 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -480 0 0 {name=l13 sig_type=std_logic lab=vss}
C {dsm1_inv.sym} 1650 -500 0 0 {name=xb1}
C {lab_pin.sym} 1570 -520 0 0 {name=l14 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1730 -500 0 1 {name=l15 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 1570 -500 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1570 -480 0 0 {name=l17 sig_type=std_logic lab=vss}
C {dsm1_dinv.sym} 300 -260 0 0 {name=xd2}
C {lab_pin.sym} 220 -280 0 0 {name=l18 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 380 -260 0 1 {name=l19 sig_type=std_logic lab=d2}
C {lab_pin.sym} 220 -260 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -240 0 0 {name=l21 sig_type=std_logic lab=vss}
C {dsm1_inv.sym} 750 -260 0 0 {name=xb2}
C {lab_pin.sym} 670 -280 0 0 {name=l22 sig_type=std_logic lab=d2}
C {lab_pin.sym} 830 -260 0 1 {name=l23 sig_type=std_logic lab=p1}
C {lab_pin.sym} 670 -260 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 670 -240 0 0 {name=l25 sig_type=std_logic lab=vss}
C {dsm1_nor2.sym} 1200 -260 0 0 {name=xn2}
C {lab_pin.sym} 1120 -290 0 0 {name=l26 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1120 -270 0 0 {name=l27 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1280 -260 0 1 {name=l28 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1120 -250 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -230 0 0 {name=l30 sig_type=std_logic lab=vss}
C {dsm1_dinv.sym} 1650 -260 0 0 {name=xd3}
C {lab_pin.sym} 1570 -280 0 0 {name=l31 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1730 -260 0 1 {name=l32 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1570 -260 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1570 -240 0 0 {name=l34 sig_type=std_logic lab=vss}
C {dsm1_inv.sym} 300 -20 0 0 {name=xb3}
C {lab_pin.sym} 220 -40 0 0 {name=l35 sig_type=std_logic lab=d3}
C {lab_pin.sym} 380 -20 0 1 {name=l36 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 220 -20 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l38 sig_type=std_logic lab=vss}
C {dsm1_dinv.sym} 750 -20 0 0 {name=xd4}
C {lab_pin.sym} 670 -40 0 0 {name=l39 sig_type=std_logic lab=p2e}
C {lab_pin.sym} 830 -20 0 1 {name=l40 sig_type=std_logic lab=d4}
C {lab_pin.sym} 670 -20 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 670 0 0 0 {name=l42 sig_type=std_logic lab=vss}
C {dsm1_inv.sym} 1200 -20 0 0 {name=xb4}
C {lab_pin.sym} 1120 -40 0 0 {name=l43 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1280 -20 0 1 {name=l44 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1120 -20 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 0 0 0 {name=l46 sig_type=std_logic lab=vss}
