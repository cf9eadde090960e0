* dsm1 OTA, open loop at one output level: {{ corner.name }}, {{ temp }} C, output at VCM {{ "%+.3f"|format(shift) }} V
{{ models }}
.include {{ dut }}
.temp {{ temp }}
{%- if seed is defined %}
.option seed={{ seed }}
{%- endif %}
Vdd vdd 0 {{ vdd }}
Xb vdd 0 pb vcm vth dsm1_bias
Xo vcm inn out pb vdd 0 dsm1_ota
* DC: unity feedback through Lfb, shifted by Vsh so the output sits at VCM + shift; AC: Cac holds
* the inverting input to Vac (open-loop gain = -v(out)/v(inn)). 1 TH: 6e13 ohm at 10 Hz, far above
* the cascoded output resistance; its resonance with the load sits at 0.16 Hz, below the sweep
Vsh fb out {{ shift }}
Lfb fb inn 1e12
Cac acs inn 1
Vac acs 0 dc 0 ac 1
* the integrator's load in phase 2: Cint in series with the input array, plus the comparator-side cap
Cl out 0 {{ cload }}
.control
set num_threads=1
op
write ota_op.raw v(out) v(vcm) v(inn)
{%- if ac %}
ac dec 20 10 1e9
write ota_ac.raw v(out) v(inn)
{%- endif %}
.endc
.end
