* tsense chain: {{ what }}; {{ corner.name }}, {{ temp }} C, {{ vdd }} V, {{ n }} cycles
* The sensor's circuit lines are the die deck's, in the same order, so a seed draws the same die.
{%- if seed is defined %}
* a die of the Monte Carlo: the seed is set before the models' agauss() are drawn at parse time
.option seed={{ seed }}
{%- endif %}
{{ models }}
.include {{ dut }}
* gear and the step ladder's options: the kit's PSP models stall ngspice at clock edges otherwise
* (dsm1's STEP_LADDER; the clock's extra PWL points pin time points around each edge)
.option {{ step_options }} klu
.temp {{ temp }}
Vdd vdd 0 {{ vdd }}
Vss vss 0 0
* clock low = phase 2; it starts high; the reset is released in the middle of a phase 1, after the
* front-end has started
Vclk clk 0 pwl({{ clock }}) r=0
Vrst rst 0 pwl(0 {{ vdd }} {{ t_rel }} {{ vdd }} {{ t_rel + edge }} 0)
X0 vdd vss clk rst bs tsense
.ic v(x0.xmod.xcmp.s)=0
.control
set num_threads=1
op
write op.raw v(x0.vi) v(x0.vh) v(x0.xmod.vcm) v(x0.xmod.vth) v(x0.xmod.vo)
tran {{ tstep }} {{ tstop }} 0 {{ tmax }}
write chain.raw v(bs) v(x0.xmod.vo)
.endc
.end
