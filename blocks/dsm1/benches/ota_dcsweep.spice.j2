* dsm1 OTA witness, open-loop DC transfer: {{ corner.name }}, {{ temp }} C
* The non-inverting input at the bias block's VCM, the inverting input at VCM + vd. A coarse sweep
* finds the vd that puts the output at VCM (x0); a wide sweep around x0 takes the output across
* its swing (the incremental gain against the output level), a fine one reads the slope at VCM.
{{ models }}
.include {{ dut }}
.temp {{ temp }}
* tight tolerances: the slope is a numerical derivative of steps of {{ fine_step }} V at the input
.options reltol={{ reltol }} vntol={{ vntol }} abstol={{ abstol }}
Vdd vdd 0 {{ vdd }}
Xb vdd 0 pb vcm vth dsm1_bias
Xo vcm inn out pb vdd 0 dsm1_ota
Vd inn vcm dc 0
Cl out 0 {{ cload }}
.control
set num_threads=1
dc Vd {{ -coarse_span }} {{ coarse_span }} {{ coarse_step }}
meas dc x0 when v(out)=v(vcm)
* the sweep limits as shell variables: a vector lives in its analysis's plot only
let wlo = x0 - {{ wide_span }}
let whi = x0 + {{ wide_span }}
let flo = x0 - {{ fine_span }}
let fhi = x0 + {{ fine_span }}
set wlo = "$&wlo"
set whi = "$&whi"
set flo = "$&flo"
set fhi = "$&fhi"
dc Vd $wlo $whi {{ wide_step }}
write ota_dcw.raw v(out) v(vcm) v(inn)
dc Vd $flo $fhi {{ fine_step }}
write ota_dcf.raw v(out) v(vcm) v(inn)
.endc
.end
