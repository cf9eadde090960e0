* otp16 header alone: {{ corner.name }}, {{ vdd }} V, {{ temp_range[0] }}..{{ temp_range[1] }} C
* the thick-oxide header as drawn, gate at its source (asleep), drain at 0 V: the off current the
* block's idle leakage should be made of (an independent check of the idle row)
{{ models }}
.option klu
Vdd vdd 0 {{ vdd }}
Vd vddi 0 0
XMH vddi vdd vdd vdd sg13_hv_pmos w={{ w }} l={{ l }} ng={{ ng }} m=1
.control
set num_threads=1
dc temp {{ temp_range[0] }} {{ temp_range[1] }} {{ temp_step }}
let ileak = -i(vdd)
write header.raw ileak
.endc
.end
