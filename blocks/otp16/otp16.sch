v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {otp16: sixteen rsil fuses read by strobed current-compare sense cells into sg13g2_stdcell flops.
MH, a thick-oxide header, powers the whole read path (vddi) down while sleep is high: idle leakage
is then the header's and the thick-oxide switches' off current; on wake the word is read again
(rst_n, then stb with a clk edge while it is high). Each bit k: fuse Fk (f<k> to vss) against the
rppd reference Rk (r<k> to vss, 1 x 3.6 um) in sense cell Sk, latched by flop FFk on the rising clk
edge. MPGk is the program device (thick-oxide pMOS from vpp), drawn and held off (gate at vpp); MPDk,
its twin on the reference node, loads r<k> as MPGk loads f<k>.
The fuse symbol's simulation view adds the programmed gap in series with the link (state node fs<k>,
log10 of the gap in ohms); its LVS view is the rsil link alone.} -200 -900 0 0 0.3 0.3 {}
C {iopin.sym} -200 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -460 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -420 0 0 {name=p3 lab=vpp}
C {ipin.sym} -200 -380 0 0 {name=p4 lab=sleep}
C {ipin.sym} -200 -340 0 0 {name=p5 lab=stb}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=clk}
C {ipin.sym} -200 -260 0 0 {name=p7 lab=rst_n}
C {opin.sym} -200 -220 0 0 {name=p8 lab=q0}
C {opin.sym} -200 -180 0 0 {name=p9 lab=q1}
C {opin.sym} -200 -140 0 0 {name=p10 lab=q2}
C {opin.sym} -200 -100 0 0 {name=p11 lab=q3}
C {opin.sym} -200 -60 0 0 {name=p12 lab=q4}
C {opin.sym} -200 -20 0 0 {name=p13 lab=q5}
C {opin.sym} -200 20 0 0 {name=p14 lab=q6}
C {opin.sym} -200 60 0 0 {name=p15 lab=q7}
C {opin.sym} -200 100 0 0 {name=p16 lab=q8}
C {opin.sym} -200 140 0 0 {name=p17 lab=q9}
C {opin.sym} -200 180 0 0 {name=p18 lab=q10}
C {opin.sym} -200 220 0 0 {name=p19 lab=q11}
C {opin.sym} -200 260 0 0 {name=p20 lab=q12}
C {opin.sym} -200 300 0 0 {name=p21 lab=q13}
C {opin.sym} -200 340 0 0 {name=p22 lab=q14}
C {opin.sym} -200 380 0 0 {name=p23 lab=q15}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -500 0 0 {name=MH w=100u l=0.4u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -470 0 1 {name=l25 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 180 -500 0 0 {name=l26 sig_type=std_logic lab=sleep}
C {lab_pin.sym} 220 -500 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {otp16_inv.sym} 200 -380 0 0 {name=XSB1}
C {lab_pin.sym} 120 -400 0 0 {name=l28 sig_type=std_logic lab=stb}
C {lab_pin.sym} 280 -400 0 1 {name=l29 sig_type=std_logic lab=stbb}
C {lab_pin.sym} 280 -380 0 1 {name=l30 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 280 -360 0 1 {name=l31 sig_type=std_logic lab=vss}
C {otp16_drv.sym} 200 -260 0 0 {name=XSB2}
C {lab_pin.sym} 120 -280 0 0 {name=l32 sig_type=std_logic lab=stbb}
C {lab_pin.sym} 280 -280 0 1 {name=l33 sig_type=std_logic lab=sen}
C {lab_pin.sym} 280 -260 0 1 {name=l34 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 280 -240 0 1 {name=l35 sig_type=std_logic lab=vss}
C {otp16_inv.sym} 200 -140 0 0 {name=XCK1}
C {lab_pin.sym} 120 -160 0 0 {name=l36 sig_type=std_logic lab=clk}
C {lab_pin.sym} 280 -160 0 1 {name=l37 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 280 -140 0 1 {name=l38 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 280 -120 0 1 {name=l39 sig_type=std_logic lab=vss}
C {otp16_drv.sym} 200 -20 0 0 {name=XCK2}
C {lab_pin.sym} 120 -40 0 0 {name=l40 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 280 -40 0 1 {name=l41 sig_type=std_logic lab=ck}
C {lab_pin.sym} 280 -20 0 1 {name=l42 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 280 0 0 1 {name=l43 sig_type=std_logic lab=vss}
C {otp16_inv.sym} 200 100 0 0 {name=XRS1}
C {lab_pin.sym} 120 80 0 0 {name=l44 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 280 80 0 1 {name=l45 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 280 100 0 1 {name=l46 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 280 120 0 1 {name=l47 sig_type=std_logic lab=vss}
C {otp16_inv.sym} 200 220 0 0 {name=XRS2}
C {lab_pin.sym} 120 200 0 0 {name=l48 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 280 200 0 1 {name=l49 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 280 220 0 1 {name=l50 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 280 240 0 1 {name=l51 sig_type=std_logic lab=vss}
C {otp16_sense.sym} 200 340 0 0 {name=XS0}
C {lab_pin.sym} 120 300 0 0 {name=l52 sig_type=std_logic lab=sen}
C {lab_pin.sym} 280 320 0 1 {name=l53 sig_type=std_logic lab=f0}
C {lab_pin.sym} 280 340 0 1 {name=l54 sig_type=std_logic lab=r0}
C {lab_pin.sym} 280 300 0 1 {name=l55 sig_type=std_logic lab=d0}
C {lab_pin.sym} 280 360 0 1 {name=l56 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 280 380 0 1 {name=l57 sig_type=std_logic lab=vss}
C {otp16_fuse.sym} 200 460 0 0 {name=F0 w=0.5e-6 l=2e-6 state=fs0 body=vss spiceprefix=X value=54}
C {lab_pin.sym} 200 430 0 1 {name=l58 sig_type=std_logic lab=f0}
C {lab_pin.sym} 200 490 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 200 580 0 0 {name=R0 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1k}
C {lab_pin.sym} 200 550 0 1 {name=l60 sig_type=std_logic lab=r0}
C {lab_pin.sym} 200 610 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 700 0 0 {name=MPG0 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l62 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 220 730 0 1 {name=l63 sig_type=std_logic lab=f0}
C {lab_pin.sym} 180 700 0 0 {name=l64 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 220 700 0 1 {name=l65 sig_type=std_logic lab=vpp}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 820 0 0 {name=MPD0 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 790 0 1 {name=l66 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 220 850 0 1 {name=l67 sig_type=std_logic lab=r0}
C {lab_pin.sym} 180 820 0 0 {name=l68 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 220 820 0 1 {name=l69 sig_type=std_logic lab=vpp}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 940 0 0 {name=XFF0 VDD=vddi VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 110 920 0 0 {name=l70 sig_type=std_logic lab=ck}
C {lab_pin.sym} 110 940 0 0 {name=l71 sig_type=std_logic lab=d0}
C {lab_pin.sym} 110 960 0 0 {name=l72 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 290 920 0 1 {name=l73 sig_type=std_logic lab=q0}
C {lab_pin.sym} 290 940 0 1 {name=l74 sig_type=std_logic lab=qn0}
C {otp16_sense.sym} 200 1060 0 0 {name=XS1}
C {lab_pin.sym} 120 1020 0 0 {name=l75 sig_type=std_logic lab=sen}
C {lab_pin.sym} 280 1040 0 1 {name=l76 sig_type=std_logic lab=f1}
C {lab_pin.sym} 280 1060 0 1 {name=l77 sig_type=std_logic lab=r1}
C {lab_pin.sym} 280 1020 0 1 {name=l78 sig_type=std_logic lab=d1}
C {lab_pin.sym} 280 1080 0 1 {name=l79 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 280 1100 0 1 {name=l80 sig_type=std_logic lab=vss}
C {otp16_fuse.sym} 200 1180 0 0 {name=F1 w=0.5e-6 l=2e-6 state=fs1 body=vss spiceprefix=X value=54}
C {lab_pin.sym} 200 1150 0 1 {name=l81 sig_type=std_logic lab=f1}
C {lab_pin.sym} 200 1210 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 200 1300 0 0 {name=R1 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1k}
C {lab_pin.sym} 200 1270 0 1 {name=l83 sig_type=std_logic lab=r1}
C {lab_pin.sym} 200 1330 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1420 0 0 {name=MPG1 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1390 0 1 {name=l85 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 220 1450 0 1 {name=l86 sig_type=std_logic lab=f1}
C {lab_pin.sym} 180 1420 0 0 {name=l87 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 220 1420 0 1 {name=l88 sig_type=std_logic lab=vpp}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -500 0 0 {name=MPD1 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -530 0 1 {name=l89 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 520 -470 0 1 {name=l90 sig_type=std_logic lab=r1}
C {lab_pin.sym} 480 -500 0 0 {name=l91 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 520 -500 0 1 {name=l92 sig_type=std_logic lab=vpp}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 -380 0 0 {name=XFF1 VDD=vddi VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 410 -400 0 0 {name=l93 sig_type=std_logic lab=ck}
C {lab_pin.sym} 410 -380 0 0 {name=l94 sig_type=std_logic lab=d1}
C {lab_pin.sym} 410 -360 0 0 {name=l95 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 590 -400 0 1 {name=l96 sig_type=std_logic lab=q1}
C {lab_pin.sym} 590 -380 0 1 {name=l97 sig_type=std_logic lab=qn1}
C {otp16_sense.sym} 500 -260 0 0 {name=XS2}
C {lab_pin.sym} 420 -300 0 0 {name=l98 sig_type=std_logic lab=sen}
C {lab_pin.sym} 580 -280 0 1 {name=l99 sig_type=std_logic lab=f2}
C {lab_pin.sym} 580 -260 0 1 {name=l100 sig_type=std_logic lab=r2}
C {lab_pin.sym} 580 -300 0 1 {name=l101 sig_type=std_logic lab=d2}
C {lab_pin.sym} 580 -240 0 1 {name=l102 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 580 -220 0 1 {name=l103 sig_type=std_logic lab=vss}
C {otp16_fuse.sym} 500 -140 0 0 {name=F2 w=0.5e-6 l=2e-6 state=fs2 body=vss spiceprefix=X value=54}
C {lab_pin.sym} 500 -170 0 1 {name=l104 sig_type=std_logic lab=f2}
C {lab_pin.sym} 500 -110 0 1 {name=l105 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 500 -20 0 0 {name=R2 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1k}
C {lab_pin.sym} 500 -50 0 1 {name=l106 sig_type=std_logic lab=r2}
C {lab_pin.sym} 500 10 0 1 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 100 0 0 {name=MPG2 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l108 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 520 130 0 1 {name=l109 sig_type=std_logic lab=f2}
C {lab_pin.sym} 480 100 0 0 {name=l110 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 520 100 0 1 {name=l111 sig_type=std_logic lab=vpp}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 220 0 0 {name=MPD2 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 190 0 1 {name=l112 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 520 250 0 1 {name=l113 sig_type=std_logic lab=r2}
C {lab_pin.sym} 480 220 0 0 {name=l114 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 520 220 0 1 {name=l115 sig_type=std_logic lab=vpp}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 340 0 0 {name=XFF2 VDD=vddi VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 410 320 0 0 {name=l116 sig_type=std_logic lab=ck}
C {lab_pin.sym} 410 340 0 0 {name=l117 sig_type=std_logic lab=d2}
C {lab_pin.sym} 410 360 0 0 {name=l118 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 590 320 0 1 {name=l119 sig_type=std_logic lab=q2}
C {lab_pin.sym} 590 340 0 1 {name=l120 sig_type=std_logic lab=qn2}
C {otp16_sense.sym} 500 460 0 0 {name=XS3}
C {lab_pin.sym} 420 420 0 0 {name=l121 sig_type=std_logic lab=sen}
C {lab_pin.sym} 580 440 0 1 {name=l122 sig_type=std_logic lab=f3}
C {lab_pin.sym} 580 460 0 1 {name=l123 sig_type=std_logic lab=r3}
C {lab_pin.sym} 580 420 0 1 {name=l124 sig_type=std_logic lab=d3}
C {lab_pin.sym} 580 480 0 1 {name=l125 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 580 500 0 1 {name=l126 sig_type=std_logic lab=vss}
C {otp16_fuse.sym} 500 580 0 0 {name=F3 w=0.5e-6 l=2e-6 state=fs3 body=vss spiceprefix=X value=54}
C {lab_pin.sym} 500 550 0 1 {name=l127 sig_type=std_logic lab=f3}
C {lab_pin.sym} 500 610 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 500 700 0 0 {name=R3 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1k}
C {lab_pin.sym} 500 670 0 1 {name=l129 sig_type=std_logic lab=r3}
C {lab_pin.sym} 500 730 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 820 0 0 {name=MPG3 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 790 0 1 {name=l131 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 520 850 0 1 {name=l132 sig_type=std_logic lab=f3}
C {lab_pin.sym} 480 820 0 0 {name=l133 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 520 820 0 1 {name=l134 sig_type=std_logic lab=vpp}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 940 0 0 {name=MPD3 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 910 0 1 {name=l135 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 520 970 0 1 {name=l136 sig_type=std_logic lab=r3}
C {lab_pin.sym} 480 940 0 0 {name=l137 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 520 940 0 1 {name=l138 sig_type=std_logic lab=vpp}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 1060 0 0 {name=XFF3 VDD=vddi VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 410 1040 0 0 {name=l139 sig_type=std_logic lab=ck}
C {lab_pin.sym} 410 1060 0 0 {name=l140 sig_type=std_logic lab=d3}
C {lab_pin.sym} 410 1080 0 0 {name=l141 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 590 1040 0 1 {name=l142 sig_type=std_logic lab=q3}
C {lab_pin.sym} 590 1060 0 1 {name=l143 sig_type=std_logic lab=qn3}
C {otp16_sense.sym} 500 1180 0 0 {name=XS4}
C {lab_pin.sym} 420 1140 0 0 {name=l144 sig_type=std_logic lab=sen}
C {lab_pin.sym} 580 1160 0 1 {name=l145 sig_type=std_logic lab=f4}
C {lab_pin.sym} 580 1180 0 1 {name=l146 sig_type=std_logic lab=r4}
C {lab_pin.sym} 580 1140 0 1 {name=l147 sig_type=std_logic lab=d4}
C {lab_pin.sym} 580 1200 0 1 {name=l148 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 580 1220 0 1 {name=l149 sig_type=std_logic lab=vss}
C {otp16_fuse.sym} 500 1300 0 0 {name=F4 w=0.5e-6 l=2e-6 state=fs4 body=vss spiceprefix=X value=54}
C {lab_pin.sym} 500 1270 0 1 {name=l150 sig_type=std_logic lab=f4}
C {lab_pin.sym} 500 1330 0 1 {name=l151 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 500 1420 0 0 {name=R4 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1k}
C {lab_pin.sym} 500 1390 0 1 {name=l152 sig_type=std_logic lab=r4}
C {lab_pin.sym} 500 1450 0 1 {name=l153 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -500 0 0 {name=MPG4 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -530 0 1 {name=l154 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 820 -470 0 1 {name=l155 sig_type=std_logic lab=f4}
C {lab_pin.sym} 780 -500 0 0 {name=l156 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 820 -500 0 1 {name=l157 sig_type=std_logic lab=vpp}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -380 0 0 {name=MPD4 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -410 0 1 {name=l158 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 820 -350 0 1 {name=l159 sig_type=std_logic lab=r4}
C {lab_pin.sym} 780 -380 0 0 {name=l160 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 820 -380 0 1 {name=l161 sig_type=std_logic lab=vpp}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 -260 0 0 {name=XFF4 VDD=vddi VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 710 -280 0 0 {name=l162 sig_type=std_logic lab=ck}
C {lab_pin.sym} 710 -260 0 0 {name=l163 sig_type=std_logic lab=d4}
C {lab_pin.sym} 710 -240 0 0 {name=l164 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 890 -280 0 1 {name=l165 sig_type=std_logic lab=q4}
C {lab_pin.sym} 890 -260 0 1 {name=l166 sig_type=std_logic lab=qn4}
C {otp16_sense.sym} 800 -140 0 0 {name=XS5}
C {lab_pin.sym} 720 -180 0 0 {name=l167 sig_type=std_logic lab=sen}
C {lab_pin.sym} 880 -160 0 1 {name=l168 sig_type=std_logic lab=f5}
C {lab_pin.sym} 880 -140 0 1 {name=l169 sig_type=std_logic lab=r5}
C {lab_pin.sym} 880 -180 0 1 {name=l170 sig_type=std_logic lab=d5}
C {lab_pin.sym} 880 -120 0 1 {name=l171 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 880 -100 0 1 {name=l172 sig_type=std_logic lab=vss}
C {otp16_fuse.sym} 800 -20 0 0 {name=F5 w=0.5e-6 l=2e-6 state=fs5 body=vss spiceprefix=X value=54}
C {lab_pin.sym} 800 -50 0 1 {name=l173 sig_type=std_logic lab=f5}
C {lab_pin.sym} 800 10 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 800 100 0 0 {name=R5 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1k}
C {lab_pin.sym} 800 70 0 1 {name=l175 sig_type=std_logic lab=r5}
C {lab_pin.sym} 800 130 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 220 0 0 {name=MPG5 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 190 0 1 {name=l177 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 820 250 0 1 {name=l178 sig_type=std_logic lab=f5}
C {lab_pin.sym} 780 220 0 0 {name=l179 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 820 220 0 1 {name=l180 sig_type=std_logic lab=vpp}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 340 0 0 {name=MPD5 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 310 0 1 {name=l181 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 820 370 0 1 {name=l182 sig_type=std_logic lab=r5}
C {lab_pin.sym} 780 340 0 0 {name=l183 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 820 340 0 1 {name=l184 sig_type=std_logic lab=vpp}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 460 0 0 {name=XFF5 VDD=vddi VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 710 440 0 0 {name=l185 sig_type=std_logic lab=ck}
C {lab_pin.sym} 710 460 0 0 {name=l186 sig_type=std_logic lab=d5}
C {lab_pin.sym} 710 480 0 0 {name=l187 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 890 440 0 1 {name=l188 sig_type=std_logic lab=q5}
C {lab_pin.sym} 890 460 0 1 {name=l189 sig_type=std_logic lab=qn5}
C {otp16_sense.sym} 800 580 0 0 {name=XS6}
C {lab_pin.sym} 720 540 0 0 {name=l190 sig_type=std_logic lab=sen}
C {lab_pin.sym} 880 560 0 1 {name=l191 sig_type=std_logic lab=f6}
C {lab_pin.sym} 880 580 0 1 {name=l192 sig_type=std_logic lab=r6}
C {lab_pin.sym} 880 540 0 1 {name=l193 sig_type=std_logic lab=d6}
C {lab_pin.sym} 880 600 0 1 {name=l194 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 880 620 0 1 {name=l195 sig_type=std_logic lab=vss}
C {otp16_fuse.sym} 800 700 0 0 {name=F6 w=0.5e-6 l=2e-6 state=fs6 body=vss spiceprefix=X value=54}
C {lab_pin.sym} 800 670 0 1 {name=l196 sig_type=std_logic lab=f6}
C {lab_pin.sym} 800 730 0 1 {name=l197 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 800 820 0 0 {name=R6 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1k}
C {lab_pin.sym} 800 790 0 1 {name=l198 sig_type=std_logic lab=r6}
C {lab_pin.sym} 800 850 0 1 {name=l199 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 940 0 0 {name=MPG6 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 910 0 1 {name=l200 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 820 970 0 1 {name=l201 sig_type=std_logic lab=f6}
C {lab_pin.sym} 780 940 0 0 {name=l202 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 820 940 0 1 {name=l203 sig_type=std_logic lab=vpp}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1060 0 0 {name=MPD6 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1030 0 1 {name=l204 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 820 1090 0 1 {name=l205 sig_type=std_logic lab=r6}
C {lab_pin.sym} 780 1060 0 0 {name=l206 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 820 1060 0 1 {name=l207 sig_type=std_logic lab=vpp}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 1180 0 0 {name=XFF6 VDD=vddi VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 710 1160 0 0 {name=l208 sig_type=std_logic lab=ck}
C {lab_pin.sym} 710 1180 0 0 {name=l209 sig_type=std_logic lab=d6}
C {lab_pin.sym} 710 1200 0 0 {name=l210 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 890 1160 0 1 {name=l211 sig_type=std_logic lab=q6}
C {lab_pin.sym} 890 1180 0 1 {name=l212 sig_type=std_logic lab=qn6}
C {otp16_sense.sym} 800 1300 0 0 {name=XS7}
C {lab_pin.sym} 720 1260 0 0 {name=l213 sig_type=std_logic lab=sen}
C {lab_pin.sym} 880 1280 0 1 {name=l214 sig_type=std_logic lab=f7}
C {lab_pin.sym} 880 1300 0 1 {name=l215 sig_type=std_logic lab=r7}
C {lab_pin.sym} 880 1260 0 1 {name=l216 sig_type=std_logic lab=d7}
C {lab_pin.sym} 880 1320 0 1 {name=l217 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 880 1340 0 1 {name=l218 sig_type=std_logic lab=vss}
C {otp16_fuse.sym} 800 1420 0 0 {name=F7 w=0.5e-6 l=2e-6 state=fs7 body=vss spiceprefix=X value=54}
C {lab_pin.sym} 800 1390 0 1 {name=l219 sig_type=std_logic lab=f7}
C {lab_pin.sym} 800 1450 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1100 -500 0 0 {name=R7 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1k}
C {lab_pin.sym} 1100 -530 0 1 {name=l221 sig_type=std_logic lab=r7}
C {lab_pin.sym} 1100 -470 0 1 {name=l222 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -380 0 0 {name=MPG7 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -410 0 1 {name=l223 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1120 -350 0 1 {name=l224 sig_type=std_logic lab=f7}
C {lab_pin.sym} 1080 -380 0 0 {name=l225 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1120 -380 0 1 {name=l226 sig_type=std_logic lab=vpp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -260 0 0 {name=MPD7 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -290 0 1 {name=l227 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1120 -230 0 1 {name=l228 sig_type=std_logic lab=r7}
C {lab_pin.sym} 1080 -260 0 0 {name=l229 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1120 -260 0 1 {name=l230 sig_type=std_logic lab=vpp}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1100 -140 0 0 {name=XFF7 VDD=vddi VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1010 -160 0 0 {name=l231 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1010 -140 0 0 {name=l232 sig_type=std_logic lab=d7}
C {lab_pin.sym} 1010 -120 0 0 {name=l233 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 1190 -160 0 1 {name=l234 sig_type=std_logic lab=q7}
C {lab_pin.sym} 1190 -140 0 1 {name=l235 sig_type=std_logic lab=qn7}
C {otp16_sense.sym} 1100 -20 0 0 {name=XS8}
C {lab_pin.sym} 1020 -60 0 0 {name=l236 sig_type=std_logic lab=sen}
C {lab_pin.sym} 1180 -40 0 1 {name=l237 sig_type=std_logic lab=f8}
C {lab_pin.sym} 1180 -20 0 1 {name=l238 sig_type=std_logic lab=r8}
C {lab_pin.sym} 1180 -60 0 1 {name=l239 sig_type=std_logic lab=d8}
C {lab_pin.sym} 1180 0 0 1 {name=l240 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 1180 20 0 1 {name=l241 sig_type=std_logic lab=vss}
C {otp16_fuse.sym} 1100 100 0 0 {name=F8 w=0.5e-6 l=2e-6 state=fs8 body=vss spiceprefix=X value=54}
C {lab_pin.sym} 1100 70 0 1 {name=l242 sig_type=std_logic lab=f8}
C {lab_pin.sym} 1100 130 0 1 {name=l243 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1100 220 0 0 {name=R8 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1k}
C {lab_pin.sym} 1100 190 0 1 {name=l244 sig_type=std_logic lab=r8}
C {lab_pin.sym} 1100 250 0 1 {name=l245 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 340 0 0 {name=MPG8 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 310 0 1 {name=l246 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1120 370 0 1 {name=l247 sig_type=std_logic lab=f8}
C {lab_pin.sym} 1080 340 0 0 {name=l248 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1120 340 0 1 {name=l249 sig_type=std_logic lab=vpp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 460 0 0 {name=MPD8 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 430 0 1 {name=l250 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1120 490 0 1 {name=l251 sig_type=std_logic lab=r8}
C {lab_pin.sym} 1080 460 0 0 {name=l252 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1120 460 0 1 {name=l253 sig_type=std_logic lab=vpp}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1100 580 0 0 {name=XFF8 VDD=vddi VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1010 560 0 0 {name=l254 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1010 580 0 0 {name=l255 sig_type=std_logic lab=d8}
C {lab_pin.sym} 1010 600 0 0 {name=l256 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 1190 560 0 1 {name=l257 sig_type=std_logic lab=q8}
C {lab_pin.sym} 1190 580 0 1 {name=l258 sig_type=std_logic lab=qn8}
C {otp16_sense.sym} 1100 700 0 0 {name=XS9}
C {lab_pin.sym} 1020 660 0 0 {name=l259 sig_type=std_logic lab=sen}
C {lab_pin.sym} 1180 680 0 1 {name=l260 sig_type=std_logic lab=f9}
C {lab_pin.sym} 1180 700 0 1 {name=l261 sig_type=std_logic lab=r9}
C {lab_pin.sym} 1180 660 0 1 {name=l262 sig_type=std_logic lab=d9}
C {lab_pin.sym} 1180 720 0 1 {name=l263 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 1180 740 0 1 {name=l264 sig_type=std_logic lab=vss}
C {otp16_fuse.sym} 1100 820 0 0 {name=F9 w=0.5e-6 l=2e-6 state=fs9 body=vss spiceprefix=X value=54}
C {lab_pin.sym} 1100 790 0 1 {name=l265 sig_type=std_logic lab=f9}
C {lab_pin.sym} 1100 850 0 1 {name=l266 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1100 940 0 0 {name=R9 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1k}
C {lab_pin.sym} 1100 910 0 1 {name=l267 sig_type=std_logic lab=r9}
C {lab_pin.sym} 1100 970 0 1 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1060 0 0 {name=MPG9 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1030 0 1 {name=l269 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1120 1090 0 1 {name=l270 sig_type=std_logic lab=f9}
C {lab_pin.sym} 1080 1060 0 0 {name=l271 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1120 1060 0 1 {name=l272 sig_type=std_logic lab=vpp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1180 0 0 {name=MPD9 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1150 0 1 {name=l273 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1120 1210 0 1 {name=l274 sig_type=std_logic lab=r9}
C {lab_pin.sym} 1080 1180 0 0 {name=l275 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1120 1180 0 1 {name=l276 sig_type=std_logic lab=vpp}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1100 1300 0 0 {name=XFF9 VDD=vddi VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1010 1280 0 0 {name=l277 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1010 1300 0 0 {name=l278 sig_type=std_logic lab=d9}
C {lab_pin.sym} 1010 1320 0 0 {name=l279 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 1190 1280 0 1 {name=l280 sig_type=std_logic lab=q9}
C {lab_pin.sym} 1190 1300 0 1 {name=l281 sig_type=std_logic lab=qn9}
C {otp16_sense.sym} 1100 1420 0 0 {name=XS10}
C {lab_pin.sym} 1020 1380 0 0 {name=l282 sig_type=std_logic lab=sen}
C {lab_pin.sym} 1180 1400 0 1 {name=l283 sig_type=std_logic lab=f10}
C {lab_pin.sym} 1180 1420 0 1 {name=l284 sig_type=std_logic lab=r10}
C {lab_pin.sym} 1180 1380 0 1 {name=l285 sig_type=std_logic lab=d10}
C {lab_pin.sym} 1180 1440 0 1 {name=l286 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 1180 1460 0 1 {name=l287 sig_type=std_logic lab=vss}
C {otp16_fuse.sym} 1400 -500 0 0 {name=F10 w=0.5e-6 l=2e-6 state=fs10 body=vss spiceprefix=X value=54}
C {lab_pin.sym} 1400 -530 0 1 {name=l288 sig_type=std_logic lab=f10}
C {lab_pin.sym} 1400 -470 0 1 {name=l289 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1400 -380 0 0 {name=R10 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1k}
C {lab_pin.sym} 1400 -410 0 1 {name=l290 sig_type=std_logic lab=r10}
C {lab_pin.sym} 1400 -350 0 1 {name=l291 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -260 0 0 {name=MPG10 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -290 0 1 {name=l292 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1420 -230 0 1 {name=l293 sig_type=std_logic lab=f10}
C {lab_pin.sym} 1380 -260 0 0 {name=l294 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1420 -260 0 1 {name=l295 sig_type=std_logic lab=vpp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -140 0 0 {name=MPD10 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -170 0 1 {name=l296 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1420 -110 0 1 {name=l297 sig_type=std_logic lab=r10}
C {lab_pin.sym} 1380 -140 0 0 {name=l298 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1420 -140 0 1 {name=l299 sig_type=std_logic lab=vpp}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1400 -20 0 0 {name=XFF10 VDD=vddi VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1310 -40 0 0 {name=l300 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1310 -20 0 0 {name=l301 sig_type=std_logic lab=d10}
C {lab_pin.sym} 1310 0 0 0 {name=l302 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 1490 -40 0 1 {name=l303 sig_type=std_logic lab=q10}
C {lab_pin.sym} 1490 -20 0 1 {name=l304 sig_type=std_logic lab=qn10}
C {otp16_sense.sym} 1400 100 0 0 {name=XS11}
C {lab_pin.sym} 1320 60 0 0 {name=l305 sig_type=std_logic lab=sen}
C {lab_pin.sym} 1480 80 0 1 {name=l306 sig_type=std_logic lab=f11}
C {lab_pin.sym} 1480 100 0 1 {name=l307 sig_type=std_logic lab=r11}
C {lab_pin.sym} 1480 60 0 1 {name=l308 sig_type=std_logic lab=d11}
C {lab_pin.sym} 1480 120 0 1 {name=l309 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 1480 140 0 1 {name=l310 sig_type=std_logic lab=vss}
C {otp16_fuse.sym} 1400 220 0 0 {name=F11 w=0.5e-6 l=2e-6 state=fs11 body=vss spiceprefix=X value=54}
C {lab_pin.sym} 1400 190 0 1 {name=l311 sig_type=std_logic lab=f11}
C {lab_pin.sym} 1400 250 0 1 {name=l312 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1400 340 0 0 {name=R11 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1k}
C {lab_pin.sym} 1400 310 0 1 {name=l313 sig_type=std_logic lab=r11}
C {lab_pin.sym} 1400 370 0 1 {name=l314 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 460 0 0 {name=MPG11 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 430 0 1 {name=l315 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1420 490 0 1 {name=l316 sig_type=std_logic lab=f11}
C {lab_pin.sym} 1380 460 0 0 {name=l317 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1420 460 0 1 {name=l318 sig_type=std_logic lab=vpp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 580 0 0 {name=MPD11 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 550 0 1 {name=l319 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1420 610 0 1 {name=l320 sig_type=std_logic lab=r11}
C {lab_pin.sym} 1380 580 0 0 {name=l321 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1420 580 0 1 {name=l322 sig_type=std_logic lab=vpp}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1400 700 0 0 {name=XFF11 VDD=vddi VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1310 680 0 0 {name=l323 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1310 700 0 0 {name=l324 sig_type=std_logic lab=d11}
C {lab_pin.sym} 1310 720 0 0 {name=l325 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 1490 680 0 1 {name=l326 sig_type=std_logic lab=q11}
C {lab_pin.sym} 1490 700 0 1 {name=l327 sig_type=std_logic lab=qn11}
C {otp16_sense.sym} 1400 820 0 0 {name=XS12}
C {lab_pin.sym} 1320 780 0 0 {name=l328 sig_type=std_logic lab=sen}
C {lab_pin.sym} 1480 800 0 1 {name=l329 sig_type=std_logic lab=f12}
C {lab_pin.sym} 1480 820 0 1 {name=l330 sig_type=std_logic lab=r12}
C {lab_pin.sym} 1480 780 0 1 {name=l331 sig_type=std_logic lab=d12}
C {lab_pin.sym} 1480 840 0 1 {name=l332 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 1480 860 0 1 {name=l333 sig_type=std_logic lab=vss}
C {otp16_fuse.sym} 1400 940 0 0 {name=F12 w=0.5e-6 l=2e-6 state=fs12 body=vss spiceprefix=X value=54}
C {lab_pin.sym} 1400 910 0 1 {name=l334 sig_type=std_logic lab=f12}
C {lab_pin.sym} 1400 970 0 1 {name=l335 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1400 1060 0 0 {name=R12 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1k}
C {lab_pin.sym} 1400 1030 0 1 {name=l336 sig_type=std_logic lab=r12}
C {lab_pin.sym} 1400 1090 0 1 {name=l337 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1180 0 0 {name=MPG12 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1150 0 1 {name=l338 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1420 1210 0 1 {name=l339 sig_type=std_logic lab=f12}
C {lab_pin.sym} 1380 1180 0 0 {name=l340 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1420 1180 0 1 {name=l341 sig_type=std_logic lab=vpp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1300 0 0 {name=MPD12 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 1 {name=l342 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1420 1330 0 1 {name=l343 sig_type=std_logic lab=r12}
C {lab_pin.sym} 1380 1300 0 0 {name=l344 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1420 1300 0 1 {name=l345 sig_type=std_logic lab=vpp}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1400 1420 0 0 {name=XFF12 VDD=vddi VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1310 1400 0 0 {name=l346 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1310 1420 0 0 {name=l347 sig_type=std_logic lab=d12}
C {lab_pin.sym} 1310 1440 0 0 {name=l348 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 1490 1400 0 1 {name=l349 sig_type=std_logic lab=q12}
C {lab_pin.sym} 1490 1420 0 1 {name=l350 sig_type=std_logic lab=qn12}
C {otp16_sense.sym} 1700 -500 0 0 {name=XS13}
C {lab_pin.sym} 1620 -540 0 0 {name=l351 sig_type=std_logic lab=sen}
C {lab_pin.sym} 1780 -520 0 1 {name=l352 sig_type=std_logic lab=f13}
C {lab_pin.sym} 1780 -500 0 1 {name=l353 sig_type=std_logic lab=r13}
C {lab_pin.sym} 1780 -540 0 1 {name=l354 sig_type=std_logic lab=d13}
C {lab_pin.sym} 1780 -480 0 1 {name=l355 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 1780 -460 0 1 {name=l356 sig_type=std_logic lab=vss}
C {otp16_fuse.sym} 1700 -380 0 0 {name=F13 w=0.5e-6 l=2e-6 state=fs13 body=vss spiceprefix=X value=54}
C {lab_pin.sym} 1700 -410 0 1 {name=l357 sig_type=std_logic lab=f13}
C {lab_pin.sym} 1700 -350 0 1 {name=l358 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1700 -260 0 0 {name=R13 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1k}
C {lab_pin.sym} 1700 -290 0 1 {name=l359 sig_type=std_logic lab=r13}
C {lab_pin.sym} 1700 -230 0 1 {name=l360 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -140 0 0 {name=MPG13 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -170 0 1 {name=l361 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1720 -110 0 1 {name=l362 sig_type=std_logic lab=f13}
C {lab_pin.sym} 1680 -140 0 0 {name=l363 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1720 -140 0 1 {name=l364 sig_type=std_logic lab=vpp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -20 0 0 {name=MPD13 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -50 0 1 {name=l365 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1720 10 0 1 {name=l366 sig_type=std_logic lab=r13}
C {lab_pin.sym} 1680 -20 0 0 {name=l367 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1720 -20 0 1 {name=l368 sig_type=std_logic lab=vpp}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1700 100 0 0 {name=XFF13 VDD=vddi VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1610 80 0 0 {name=l369 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1610 100 0 0 {name=l370 sig_type=std_logic lab=d13}
C {lab_pin.sym} 1610 120 0 0 {name=l371 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 1790 80 0 1 {name=l372 sig_type=std_logic lab=q13}
C {lab_pin.sym} 1790 100 0 1 {name=l373 sig_type=std_logic lab=qn13}
C {otp16_sense.sym} 1700 220 0 0 {name=XS14}
C {lab_pin.sym} 1620 180 0 0 {name=l374 sig_type=std_logic lab=sen}
C {lab_pin.sym} 1780 200 0 1 {name=l375 sig_type=std_logic lab=f14}
C {lab_pin.sym} 1780 220 0 1 {name=l376 sig_type=std_logic lab=r14}
C {lab_pin.sym} 1780 180 0 1 {name=l377 sig_type=std_logic lab=d14}
C {lab_pin.sym} 1780 240 0 1 {name=l378 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 1780 260 0 1 {name=l379 sig_type=std_logic lab=vss}
C {otp16_fuse.sym} 1700 340 0 0 {name=F14 w=0.5e-6 l=2e-6 state=fs14 body=vss spiceprefix=X value=54}
C {lab_pin.sym} 1700 310 0 1 {name=l380 sig_type=std_logic lab=f14}
C {lab_pin.sym} 1700 370 0 1 {name=l381 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1700 460 0 0 {name=R14 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1k}
C {lab_pin.sym} 1700 430 0 1 {name=l382 sig_type=std_logic lab=r14}
C {lab_pin.sym} 1700 490 0 1 {name=l383 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 580 0 0 {name=MPG14 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 550 0 1 {name=l384 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1720 610 0 1 {name=l385 sig_type=std_logic lab=f14}
C {lab_pin.sym} 1680 580 0 0 {name=l386 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1720 580 0 1 {name=l387 sig_type=std_logic lab=vpp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 700 0 0 {name=MPD14 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 670 0 1 {name=l388 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1720 730 0 1 {name=l389 sig_type=std_logic lab=r14}
C {lab_pin.sym} 1680 700 0 0 {name=l390 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1720 700 0 1 {name=l391 sig_type=std_logic lab=vpp}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1700 820 0 0 {name=XFF14 VDD=vddi VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1610 800 0 0 {name=l392 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1610 820 0 0 {name=l393 sig_type=std_logic lab=d14}
C {lab_pin.sym} 1610 840 0 0 {name=l394 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 1790 800 0 1 {name=l395 sig_type=std_logic lab=q14}
C {lab_pin.sym} 1790 820 0 1 {name=l396 sig_type=std_logic lab=qn14}
C {otp16_sense.sym} 1700 940 0 0 {name=XS15}
C {lab_pin.sym} 1620 900 0 0 {name=l397 sig_type=std_logic lab=sen}
C {lab_pin.sym} 1780 920 0 1 {name=l398 sig_type=std_logic lab=f15}
C {lab_pin.sym} 1780 940 0 1 {name=l399 sig_type=std_logic lab=r15}
C {lab_pin.sym} 1780 900 0 1 {name=l400 sig_type=std_logic lab=d15}
C {lab_pin.sym} 1780 960 0 1 {name=l401 sig_type=std_logic lab=vddi}
C {lab_pin.sym} 1780 980 0 1 {name=l402 sig_type=std_logic lab=vss}
C {otp16_fuse.sym} 1700 1060 0 0 {name=F15 w=0.5e-6 l=2e-6 state=fs15 body=vss spiceprefix=X value=54}
C {lab_pin.sym} 1700 1030 0 1 {name=l403 sig_type=std_logic lab=f15}
C {lab_pin.sym} 1700 1090 0 1 {name=l404 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1700 1180 0 0 {name=R15 w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1k}
C {lab_pin.sym} 1700 1150 0 1 {name=l405 sig_type=std_logic lab=r15}
C {lab_pin.sym} 1700 1210 0 1 {name=l406 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1300 0 0 {name=MPG15 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1270 0 1 {name=l407 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1720 1330 0 1 {name=l408 sig_type=std_logic lab=f15}
C {lab_pin.sym} 1680 1300 0 0 {name=l409 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1720 1300 0 1 {name=l410 sig_type=std_logic lab=vpp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1420 0 0 {name=MPD15 w=2u l=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1390 0 1 {name=l411 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1720 1450 0 1 {name=l412 sig_type=std_logic lab=r15}
C {lab_pin.sym} 1680 1420 0 0 {name=l413 sig_type=std_logic lab=vpp}
C {lab_pin.sym} 1720 1420 0 1 {name=l414 sig_type=std_logic lab=vpp}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2000 -500 0 0 {name=XFF15 VDD=vddi VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1910 -520 0 0 {name=l415 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1910 -500 0 0 {name=l416 sig_type=std_logic lab=d15}
C {lab_pin.sym} 1910 -480 0 0 {name=l417 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 2090 -520 0 1 {name=l418 sig_type=std_logic lab=q15}
C {lab_pin.sym} 2090 -500 0 1 {name=l419 sig_type=std_logic lab=qn15}
