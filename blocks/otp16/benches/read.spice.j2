* otp16 read bench: {{ corner.name }}, {{ temp }} C, {{ vdd }} V: {{ what }}
{%- if seed is defined and seed is not none %}
* Monte Carlo sample: the seed must be set before the models' agauss() are drawn at parse time
.option seed={{ seed }}
{%- endif %}
{{ models }}
.include {{ stdcells }}
.include {{ fuse_model }}
.include {{ dut }}
{% if extra_load %}{{ extra_load }}
{% endif -%}
.option {{ step_options }} klu
.temp {{ temp }}
* each fuse's state node: log10 of its programmed gap in ohms (the fuse's simulation view)
.global {% for k in range(16) %}fs{{ k }} {% endfor %}
Vdd vdd 0 {{ vdd }}
* read mode: the program supply sits at vdd, so the held-off program devices see no gate drive
Vpp vpp 0 {{ vdd }}
Vss vss 0 0
Vsleep sleep 0 pwl({{ sleep }})
Vrst rst_n 0 pwl({{ rst }})
Vstb stb 0 pwl({{ stb }})
Vclk clk 0 pwl({{ clk }})
{% for k in range(16) -%}
Vfs{{ k }} fs{{ k }} 0 pwl({{ states[k] }})
{% endfor -%}
X1 sleep stb clk rst_n {% for k in range(16) %}q{{ k }} {% endfor %}vdd vss vpp otp16
.control
set num_threads=1
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
let idd = -i(vdd)
let ipp = -i(vpp)
write read.raw v(stb) v(clk) v(rst_n) v(sleep) v(x1.sen) v(x1.ck) v(x1.vddi) idd ipp {% for k in range(16) %}v(q{{ k }}) v(x1.d{{ k }}) v(x1.xs{{ k }}.a) v(x1.xs{{ k }}.b) v(x1.f{{ k }}) {% endfor %}
.endc
.end
