* tsense die deck: {{ what }}; {{ corner.name }}, {{ vdd }} V
* The sensor's circuit lines are the chain bench's, in the same order, so a seed draws the same die
* in both. Bench elements only reach the modulator's inner nodes: they read the die's modulator
* parameters, they add no device the kit draws.
{%- if seed is defined %}
* a die of the Monte Carlo: the seed is set before the models' agauss() are drawn at parse time
.option seed={{ seed }}
{%- endif %}
{{ models }}
.include {{ dut }}
.option klu
.temp {{ temp_nom }}
Vdd vdd 0 {{ vdd }}
Vss vss 0 0
* phase 1 held (clk high) and the reset closed: the OTA is a unity-gain follower through the reset
* switch, the summing node sits on its output, no node floats
Vclk clk 0 {{ vdd }}
Vrst rst 0 {{ vdd }}
X0 vdd vss clk rst bs tsense
* the capture window forced open (pc high, p2e low), as dsm1's polarity witness does: while it is
* shut the held decision's node has no DC path, and the sweep's solver then strayed (at one
* temperature of the typical part it fell back to a transient operating point that left the
* inductor below unsettled, the follower 27 mV off)
Vpc x0.xmod.pc 0 {{ vdd }}
Vp2e x0.xmod.p2e 0 0
* the OTA's DC feedback when the reset is opened for the gain (1 TH: 6e13 ohm at 10 Hz, far above its
* output resistance), and its AC drive on the summing node
Lfb x0.xmod.vo x0.xmod.x 1e12
Cac acs x0.xmod.x 1
Vac acs 0 dc 0 ac 1
* the integrator's output forced to VTH + vd for the comparator's offset: 1e15 ohm (no current) until
* the comparator is swept, 1 ohm then
Vd vd 0 0
Est vf vd x0.xmod.vth 0 1
Rf vf x0.xmod.vo 1e15
.control
set num_threads=1
op
* the capacitor groups as the kit's cmim model gives them on this die (its mismatch drawn per instance)
{%- for group, insts in caps.items() %}
let {{ group }} = 0{% for i in insts %} + @c.x0.xmod.{{ i }}.c1[capacitance]{% endfor %}
{%- endfor %}
echo "c1 $&c1" > die.op
echo "c4 $&c4" >> die.op
echo "cint $&cint" >> die.op
* the front-end's outputs, the bias levels and the OTA's offset (the follower's output against VCM)
* over temperature, first: from the operating point above it tracks the sweep (run after the
* altered analyses below, it lost the front-end's operating point on some dies)
dc temp {{ tmin }} {{ tmax }} {{ tstep }}
write die_dc.raw v(x0.vi) v(x0.vh) v(x0.xmod.vcm) v(x0.xmod.vth) v(x0.xmod.vo) v(x0.xmod.x)
option temp={{ temp_nom }}
* the comparator's static stages across VTH (their output falls as the state rises)
alter Rf resistance=1
dc Vd {{ -cmp_span }} {{ cmp_span }} {{ cmp_step }}
write die_cmp.raw v(x0.xmod.xcmp.c) v(vd)
alter Rf resistance=1e15
* the OTA's open-loop gain: the reset opened, the inductor closes the loop in DC only
alter Vrst dc=0
op
ac lin 1 {{ gain_freq }} {{ gain_freq }}
let gain = mag(v(x0.xmod.vo)/v(x0.xmod.x))
echo "gain $&gain" >> die.op
.endc
.end
