* dsm1 OTA witness, loop gain of the unity-gain follower: {{ corner.name }}, {{ temp }} C
* The loop is broken between the output and the inverting input (Middlebrook's voltage injection
* by a series source, then current injection at the same point), at the follower's own DC
* operating point: no inductor, no 1 F capacitor. The operating point also gives every OTA
* device's own gm, gds, gmb and current.
{{ models }}
.include {{ dut }}
.temp {{ temp }}
Vdd vdd 0 {{ vdd }}
Xb vdd 0 pb vcm vth dsm1_bias
Xo vcm inn out pb vdd 0 dsm1_ota
* Voltage injection: v(inn) = v(out) + vinj; the drive side is inn, the return side out:
* Tv = -v(out)/v(inn). Current injection at the same point (Iinj into inn, Vinj at ac 0 as the
* sense): i(Vinj) flows from inn into the output, the rest of the unit current into the gate:
* Ti = i(Vinj)/(1 - i(Vinj)). Middlebrook's combination of the two is the loop gain whatever the
* ratio of the gate's impedance to the output's.
Vinj inn out dc 0 ac 1
Iinj 0 inn dc 0 ac 0
Cl out 0 {{ cload }}
.control
set num_threads=1
save v(out) v(inn) v(vcm) i(Vinj){% for d in devices %}{% for p in params %} @n.xo.{{ d[0] }}.{{ d[1] }}[{{ p }}]{% endfor %}{% endfor %}
op
write ota_wop.raw
ac dec {{ ac_per_decade }} {{ ac_start }} {{ ac_stop }}
write ota_loop.raw v(out) v(inn) i(Vinj)
alter @Vinj[acmag] = 0
alter @Iinj[acmag] = 1
ac dec {{ ac_per_decade }} {{ ac_start }} {{ ac_stop }}
write ota_loopi.raw v(out) v(inn) i(Vinj)
.endc
.end
