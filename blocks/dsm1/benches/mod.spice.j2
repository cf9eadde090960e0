* dsm1 modulator from bench sources: {{ corner.name }}, {{ temp }} C, V_I {{ vi }} V, VH {{ vh }} V, {{ n }} cycles
{{ models }}
.include {{ dut }}
{% if chain %}.include {{ fe }}
{% endif -%}
* gear, vntol=1e-5 and a tight trtol (the flow's STEP_LADDER): under the defaults the kit's PSP
* models stall ngspice ("timestep too small") at clock edges; the clock's extra PWL points pin time
* points around each edge for the same reason
* klu: held against the default solver on 29 runs: the same bits, states within 40 uV, 3 % less CPU a deck, 9 retries to 10
.option {{ step_options }} klu
.temp {{ temp }}
Vdd vdd 0 {{ vdd }}
Vss vss 0 0
{% if chain -%}
* the chain: the front-end drives the modulator's inputs without buffers
X0 vdd vss vi vs1 vh tsense_fe
{% else -%}
Vvi vi 0 {{ vi }}
Vvh vh 0 {{ vh }}
{% endif -%}
* clock low = phase 2; it starts high (phase 1), the capture window shut and its held decision
* at 0 (.ic: the held node has no DC path while the window is shut);
* the reset is released in the middle of a phase 1 ({{ t_rel }} s)
Vclk clk 0 pwl({{ clock }}) r=0
Vrst rst 0 pwl(0 {{ vdd }} {{ t_rel }} {{ vdd }} {{ t_rel + edge }} 0)
X1 vdd vss vi vh clk rst bs dsm1
.ic v(x1.xcmp.s)=0
.control
set num_threads=1
op
write op.raw v(vi) v(vh) v(x1.vcm) v(x1.vth) v(x1.vo)
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
let idd = -i(vdd)
write mod.raw v(bs) v(x1.vo) v(vi) v(vh) idd
.endc
.end
