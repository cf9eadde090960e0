* n from the subthreshold slope of one pair device ({{ corner.name }}, {{ temp }} C)
* The unit device is swept alone, diode-connected with bulk = source, as MP2 runs in the core.
{{ models }}
.temp {{ temp }}
Vs s 0 {{ vdd }}
Vg g 0 {{ vdd }}
XM1 g g s s sg13_lv_pmos {{ geometry }}
.control
set num_threads=1
dc Vg {{ vdd - 0.05 }} {{ vdd - 0.75 }} -0.002
let vsg = {{ vdd }} - v(g)
let id = i(Vg)
write nslope.raw vsg id
.endc
.end
