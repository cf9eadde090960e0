* dsm1 comparator polarity witness: {{ corner.name }}, {{ temp }} C; the modulator's state forced across VTH in DC, bs read
{{ models }}
.include {{ dut }}
.temp {{ temp }}
Vdd vdd 0 {{ vdd }}
Vss vss 0 0
Vvi vi 0 {{ vi }}
Vvh vh 0 {{ vh }}
* phase 1 held and the reset closed: the summing node sits on the forced state, no node floats
Vclk clk 0 {{ vdd }}
Vrst rst 0 {{ vdd }}
X1 vdd vss vi vh clk rst bs dsm1
* the integrator's output (the state the comparator reads) forced to VTH + vd, referred to
* ground so the OTA's output current does not load the VTH tap
Est x1.vo vd x1.vth 0 1
Vd vd 0 0
* the capture window forced open (pc high, p2e low): the held decision, and bs after it, follow
* the static stages in DC
Vpc x1.pc 0 {{ vdd }}
Vp2e x1.p2e 0 0
.control
set num_threads=1
op
* the input pair's and the load's transconductance and current at the balance point: the load's
* mismatch reaches the input through gm(load)/gm(pair)
let gm_in = @n.x1.xcmp.xm1.nsg13_lv_nmos[gm]
let gm_load = @n.x1.xcmp.xm3.nsg13_lv_pmos[gm]
let id_in = @n.x1.xcmp.xm1.nsg13_lv_nmos[ids]
let w_in = @n.x1.xcmp.xm1.nsg13_lv_nmos[w]
let l_in = @n.x1.xcmp.xm1.nsg13_lv_nmos[l]
let w_load = @n.x1.xcmp.xm3.nsg13_lv_pmos[w]
let l_load = @n.x1.xcmp.xm3.nsg13_lv_pmos[l]
let vth_op = v(x1.vth)
let vcm_op = v(x1.vcm)
echo "gm_in $&gm_in" > comp_pol.op
echo "gm_load $&gm_load" >> comp_pol.op
echo "id_in $&id_in" >> comp_pol.op
echo "w_in $&w_in" >> comp_pol.op
echo "l_in $&l_in" >> comp_pol.op
echo "w_load $&w_load" >> comp_pol.op
echo "l_load $&l_load" >> comp_pol.op
echo "vth $&vth_op" >> comp_pol.op
echo "vcm $&vcm_op" >> comp_pol.op
dc Vd {{ -span }} {{ span }} {{ step }}
write comp_pol.raw v(bs) v(x1.vo) v(x1.vth) v(x1.xcmp.c)
.endc
.end
