v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {tsense: the temperature sensor as a die carries it. The front-end (tsense_fe) drives the modulator (dsm1) without buffers:
V_I on the modulator's sampled input, VDACS_H on its reference. The count of ones on bs over N cycles after rst is the reading.
Both blocks are instanced from their own folders; nothing of them is copied here.} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p0 lab=vdd}
C {iopin.sym} -200 -260 0 0 {name=p1 lab=vss}
C {ipin.sym} -200 -220 0 0 {name=p2 lab=clk}
C {ipin.sym} -200 -180 0 0 {name=p3 lab=rst}
C {opin.sym} -200 -140 0 0 {name=p4 lab=bs}
C {../tsense_fe/tsense_fe.sym} 0 0 0 0 {name=xfe}
C {lab_pin.sym} -80 -40 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 40 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -20 0 1 {name=l3 sig_type=std_logic lab=vi}
C {lab_pin.sym} 80 20 0 1 {name=l4 sig_type=std_logic lab=vs1}
C {lab_pin.sym} 80 40 0 1 {name=l5 sig_type=std_logic lab=vh}
C {../dsm1/dsm1.sym} 400 0 0 0 {name=xmod}
C {lab_pin.sym} 320 -50 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -10 0 0 {name=l8 sig_type=std_logic lab=vi}
C {lab_pin.sym} 320 10 0 0 {name=l9 sig_type=std_logic lab=vh}
C {lab_pin.sym} 320 30 0 0 {name=l10 sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 50 0 0 {name=l11 sig_type=std_logic lab=rst}
C {lab_pin.sym} 480 0 0 1 {name=l12 sig_type=std_logic lab=bs}
