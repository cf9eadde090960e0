* otp16 idle leakage: {{ corner.name }}, {{ vdd }} V, {{ temp_range[0] }}..{{ temp_range[1] }} C: read path asleep
{%- if seed is defined and seed is not none %}
* Monte Carlo sample: the seed must be set before the models' agauss() are drawn at parse time
.option seed={{ seed }}
{%- endif %}
{{ models }}
.include {{ stdcells }}
.include {{ fuse_model }}
.include {{ dut }}
.option klu
* every fuse state; intact or blown moves no current while the enable switches are off
.global {% for k in range(16) %}fs{{ k }} {% endfor %}
{% for k in range(16) -%}
Vfs{{ k }} fs{{ k }} 0 {{ state }}
{% endfor -%}
Vdd vdd 0 {{ vdd }}
Vpp vpp 0 {{ vdd }}
Vss vss 0 0
* asleep: the header off, every input low
Vsleep sleep 0 {{ vdd }}
Vrst rst_n 0 0
Vstb stb 0 0
Vclk clk 0 0
X1 sleep stb clk rst_n {% for k in range(16) %}q{{ k }} {% endfor %}vdd vss vpp otp16
.control
set num_threads=1
dc temp {{ temp_range[0] }} {{ temp_range[1] }} {{ temp_step }}
let idd = -i(vdd)
let ipp = -i(vpp)
write idle.raw idd ipp v(x1.vddi)
.endc
.end
