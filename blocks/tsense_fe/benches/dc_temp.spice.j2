* tsense_fe: DC sweep over temperature at one supply ({{ corner.name }}, {{ vdd }} V)
{%- if seed is defined %}
* Monte Carlo sample: the seed must be set before the models' agauss() are drawn at parse time
.option seed={{ seed }}
{%- endif %}
{{ models }}
.include {{ dut }}
* KLU: held against the default solver on 24 of these sweeps, every value within 0.6 uV with 22 % fewer iterations, 16 % less CPU
.option klu
Vdd vdd 0 {{ vdd }}
Vss vss 0 0
X1 vdd vss vi vs1 vdacs_h tsense_fe
.control
set num_threads=1
dc temp {{ tmin }} {{ tmax }} {{ tstep }}
let vr1 = v(vdd) - v(vs1)
let idd = -i(vdd)
{%- if probe_internal %}
let vsg = v(vdd) - v(x1.vg)
write dc_temp.raw v(vi) v(vdacs_h) vr1 idd vsg
{%- else %}
write dc_temp.raw v(vi) v(vdacs_h) vr1 idd
{%- endif %}
.endc
.end
