* tsense_fe: start-up from a supply ramp ({{ corner.name }}, {{ temp }} C, 0 -> {{ vdd }} V in {{ ramp }} s)
{{ models }}
.include {{ dut }}
.temp {{ temp }}
Vdd vdd 0 PWL(0 0 {{ ramp }} {{ vdd }})
Vss vss 0 0
X1 vdd vss vi vs1 vdacs_h tsense_fe
.control
set num_threads=1
tran {{ tstep }} {{ tstop }} uic
write startup.raw v(vi) v(vdacs_h) v(vdd)
.endc
.end
