v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {dsm1_bias: one branch makes the OTA bias and both references. The diode MPB (pb) feeds a ladder of 16 equal rppd strips to vss;
vth taps 13 strips above vss and vcm 12, so vcm and vth are ratios of V(pb) set by matched strips and their difference is V(pb)/16.
The strips' body is vss.} -200 -720 0 0 0.3 0.3 {}
C {iopin.sym} -200 -500 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 -440 0 0 {name=p1 lab=vss}
C {opin.sym} -200 -380 0 0 {name=p2 lab=pb}
C {opin.sym} -200 -320 0 0 {name=p3 lab=vcm}
C {opin.sym} -200 -260 0 0 {name=p4 lab=vth}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=MPB w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -470 0 1 {name=l2 sig_type=std_logic lab=pb}
C {lab_pin.sym} 180 -500 0 0 {name=l3 sig_type=std_logic lab=pb}
C {lab_pin.sym} 220 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 200 -250 0 0 {name=R1 w=0.5e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=38.7k}
C {lab_pin.sym} 200 -280 0 0 {name=l5 sig_type=std_logic lab=pb}
C {lab_pin.sym} 200 -220 0 0 {name=l6 sig_type=std_logic lab=r1}
C {sg13g2_pr/rppd.sym} 320 -250 0 0 {name=R2 w=0.5e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=38.7k}
C {lab_pin.sym} 320 -280 0 0 {name=l7 sig_type=std_logic lab=r1}
C {lab_pin.sym} 320 -220 0 0 {name=l8 sig_type=std_logic lab=r2}
C {sg13g2_pr/rppd.sym} 440 -250 0 0 {name=R3 w=0.5e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=38.7k}
C {lab_pin.sym} 440 -280 0 0 {name=l9 sig_type=std_logic lab=r2}
C {lab_pin.sym} 440 -220 0 0 {name=l10 sig_type=std_logic lab=vth}
C {sg13g2_pr/rppd.sym} 560 -250 0 0 {name=R4 w=0.5e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=38.7k}
C {lab_pin.sym} 560 -280 0 0 {name=l11 sig_type=std_logic lab=vth}
C {lab_pin.sym} 560 -220 0 0 {name=l12 sig_type=std_logic lab=vcm}
C {sg13g2_pr/rppd.sym} 680 -250 0 0 {name=R5 w=0.5e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=38.7k}
C {lab_pin.sym} 680 -280 0 0 {name=l13 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 680 -220 0 0 {name=l14 sig_type=std_logic lab=r5}
C {sg13g2_pr/rppd.sym} 800 -250 0 0 {name=R6 w=0.5e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=38.7k}
C {lab_pin.sym} 800 -280 0 0 {name=l15 sig_type=std_logic lab=r5}
C {lab_pin.sym} 800 -220 0 0 {name=l16 sig_type=std_logic lab=r6}
C {sg13g2_pr/rppd.sym} 920 -250 0 0 {name=R7 w=0.5e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=38.7k}
C {lab_pin.sym} 920 -280 0 0 {name=l17 sig_type=std_logic lab=r6}
C {lab_pin.sym} 920 -220 0 0 {name=l18 sig_type=std_logic lab=r7}
C {sg13g2_pr/rppd.sym} 1040 -250 0 0 {name=R8 w=0.5e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=38.7k}
C {lab_pin.sym} 1040 -280 0 0 {name=l19 sig_type=std_logic lab=r7}
C {lab_pin.sym} 1040 -220 0 0 {name=l20 sig_type=std_logic lab=r8}
C {sg13g2_pr/rppd.sym} 1160 -250 0 0 {name=R9 w=0.5e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=38.7k}
C {lab_pin.sym} 1160 -280 0 0 {name=l21 sig_type=std_logic lab=r8}
C {lab_pin.sym} 1160 -220 0 0 {name=l22 sig_type=std_logic lab=r9}
C {sg13g2_pr/rppd.sym} 1280 -250 0 0 {name=R10 w=0.5e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=38.7k}
C {lab_pin.sym} 1280 -280 0 0 {name=l23 sig_type=std_logic lab=r9}
C {lab_pin.sym} 1280 -220 0 0 {name=l24 sig_type=std_logic lab=r10}
C {sg13g2_pr/rppd.sym} 1400 -250 0 0 {name=R11 w=0.5e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=38.7k}
C {lab_pin.sym} 1400 -280 0 0 {name=l25 sig_type=std_logic lab=r10}
C {lab_pin.sym} 1400 -220 0 0 {name=l26 sig_type=std_logic lab=r11}
C {sg13g2_pr/rppd.sym} 1520 -250 0 0 {name=R12 w=0.5e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=38.7k}
C {lab_pin.sym} 1520 -280 0 0 {name=l27 sig_type=std_logic lab=r11}
C {lab_pin.sym} 1520 -220 0 0 {name=l28 sig_type=std_logic lab=r12}
C {sg13g2_pr/rppd.sym} 1640 -250 0 0 {name=R13 w=0.5e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=38.7k}
C {lab_pin.sym} 1640 -280 0 0 {name=l29 sig_type=std_logic lab=r12}
C {lab_pin.sym} 1640 -220 0 0 {name=l30 sig_type=std_logic lab=r13}
C {sg13g2_pr/rppd.sym} 1760 -250 0 0 {name=R14 w=0.5e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=38.7k}
C {lab_pin.sym} 1760 -280 0 0 {name=l31 sig_type=std_logic lab=r13}
C {lab_pin.sym} 1760 -220 0 0 {name=l32 sig_type=std_logic lab=r14}
C {sg13g2_pr/rppd.sym} 1880 -250 0 0 {name=R15 w=0.5e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=38.7k}
C {lab_pin.sym} 1880 -280 0 0 {name=l33 sig_type=std_logic lab=r14}
C {lab_pin.sym} 1880 -220 0 0 {name=l34 sig_type=std_logic lab=r15}
C {sg13g2_pr/rppd.sym} 2000 -250 0 0 {name=R16 w=0.5e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=38.7k}
C {lab_pin.sym} 2000 -280 0 0 {name=l35 sig_type=std_logic lab=r15}
C {lab_pin.sym} 2000 -220 0 0 {name=l36 sig_type=std_logic lab=vss}
