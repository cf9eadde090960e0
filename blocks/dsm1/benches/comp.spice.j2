* dsm1 comparator (static stages): {{ corner.name }}, {{ temp }} C; {{ what }}
{{ models }}
.include {{ dut }}
.temp {{ temp }}
{%- if seed is defined %}
.option seed={{ seed }}
{%- endif %}
{%- if step_options is defined %}
.option {{ step_options }}
{%- endif %}
Vdd vdd 0 {{ vdd }}
Xb vdd 0 pb vcm vth dsm1_bias
* the input rides on the block's own VTH: inp = VTH + vd
Ein inp vth vd 0 1
{%- if mode == "offset" %}
Vd vd 0 0
{%- else %}
* the opposite decision first, then the overdrive: the output must cross at the timed step
Vd vd 0 pwl(0 {{ v0 }} {{ tstart }} {{ v0 }} {{ tstart + edge }} {{ v1 }})
{%- endif %}
* the capture window held open: the held node follows the static stages, which are timed
Vpc pc 0 {{ vdd }}
Vp2e p2e 0 0
Xc inp vth pc p2e pb q qb vdd 0 dsm1_comp
.control
set num_threads=1
{%- if mode == "offset" %}
dc Vd {{ -span }} {{ span }} {{ step }}
write comp_dc.raw v(xc.c) v(inp) v(vth)
{%- else %}
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
write comp.raw v(xc.c) v(inp) v(vth)
{%- endif %}
.endc
.end
