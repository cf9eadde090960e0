* dsm1 comparator settling witness: {{ corner.name }}, {{ temp }} C; input stepped from {{ "%+.0f" % (v0 * 1e3) }} mV to {{ "%+.0f" % (v1 * 1e3) }} mV about VTH
{{ models }}
.include {{ dut }}
.temp {{ temp }}
.option {{ step_options }}
Vdd vdd 0 {{ vdd }}
Xb vdd 0 pb vcm vth dsm1_bias
* the input rides on the block's own VTH: inp = VTH + vd; the step crosses VTH {{ "%.2f" % (edge * v0 / (v0 - v1) * 1e9) }} ns into its edge
Ein inp vth vd 0 1
Vd vd 0 pwl(0 {{ v0 }} {{ tstart }} {{ v0 }} {{ tstart + edge }} {{ v1 }})
* the capture window held open: the static stages and the held decision both follow the input
Vpc pc 0 {{ vdd }}
Vp2e p2e 0 0
Xc inp vth pc p2e pb q qb vdd 0 dsm1_comp
.control
set num_threads=1
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
* ngspice's own measure: from the input crossing VTH to the static stages' output crossing
* mid-rail for the last time (a glitch back across it is not settled)
meas tran tdel trig v(vd) val=0 cross=1 targ v(xc.c) val={{ vdd / 2 }} cross=last
* the held decision, for the record: what the modulator reads
meas tran tq trig v(vd) val=0 cross=1 targ v(q) val={{ vdd / 2 }} cross=last
echo "tdel $&tdel" > comp_step.meas
echo "tq $&tq" >> comp_step.meas
.endc
.end
