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
* each fuse's state node: log10 of its programmed gap in ohms (the fuse's simulation view); a slice of
* the array holds bits {{ bits | join(', ') }} of them, the others' state nodes reach no fuse
.global {% for k in range(16) %}fs{{ k }} {% endfor %}
Vdd vdd 0 {{ vdd }}
* read mode: the program supply sits at vdd, so the held-off program devices see no gate drive
Vpp vpp 0 {{ vdd }}
Vss vss 0 0
Vsleep sleep 0 pwl({{ sleep }})
Vrst rst_n 0 pwl({{ rst }})
Vstb stb 0 pwl({{ stb }})
Vclk clk 0 pwl({{ clk }})
{% if sar -%}
* the trip search (bench side): x<k> holds bit k's ratio to the reference, stepped after each of the
* search's reads by dx, down if the bit read blown, up if intact; from {{ sar.t0 }} s the fuse's state
* follows it (total resistance x R_ref, R_ref {{ sar.r_ref }} ohm and the link {{ sar.r_link }} ohm here)
Vdx dx 0 pwl({{ sar.dx }})
{% endif -%}
{% for k in range(16) -%}
{% if sar and k in bits -%}
Vfe{{ k }} fe{{ k }} 0 pwl({{ states[k] }})
Cx{{ k }} x{{ k }} 0 1p
Bx{{ k }} 0 x{{ k }} I = 1e-12 * v(dx) * (v(q{{ k }}) > {{ sar.q_mid }} ? -1 : 1)
Bfs{{ k }} fs{{ k }} 0 V = time < {{ sar.t0 }} ? v(fe{{ k }}) : log10(max(v(x{{ k }}) * {{ sar.r_ref }} - {{ sar.r_link }}, 0.1))
{% else -%}
Vfs{{ k }} fs{{ k }} 0 pwl({{ states[k] }})
{% endif -%}
{% endfor -%}
{% if sar -%}
.ic {% for k in bits %}v(x{{ k }})={{ sar.x0 }} {% endfor %}
{% endif -%}
X1 sleep stb clk rst_n {% for k in range(16) %}q{{ k }} {% endfor %}vdd vss vpp otp16
.control
set num_threads=1
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
let idd = -i(vdd)
let ipp = -i(vpp)
write read.raw v(stb) v(clk) v(rst_n) v(sleep) v(x1.sen) v(x1.ck) v(x1.vddi) idd ipp {% for k in bits %}v(q{{ k }}) v(x1.d{{ k }}) v(x1.xs{{ k }}.a) v(x1.xs{{ k }}.b) v(x1.f{{ k }}) {% if sar %}v(x{{ k }}) {% endif %}{% endfor %}
.endc
.end
