* VDACS_H witness ({{ corner.name }}, {{ temp }} C): the designed diode alone, at the mirrored current.
* The PTAT copy into MN3 equals the copy into R2 (same mirror, same cascode), so the current is
* that of R2's own strips held at the simulated V_I; the diode's VGS at that current is the
* predicted VDACS_H.
{{ models }}
.temp {{ temp }}
Vi vi 0 {{ vi }}
{%- for line in r2_lines %}
{{ line }}
{%- endfor %}
Vsense rb 0 0
Id 0 g 300n
XMD g g 0 0 sg13_lv_nmos {{ geometry }}
.control
set num_threads=1
op
let ir2 = i(vsense)
write witness_op.raw ir2
dc Id {{ imin }} {{ imax }} {{ istep }}
write witness_dc.raw v(g)
.endc
.end
