
## The reading

The front-end delivers V_I (PTAT) and VDACS_H (the diode MN3 fed by a 1:1 copy of the PTAT
current). The modulator's count settles to bs = V_I/(5 VDACS_H - 4 V_I) and the digital side
recovers X = 5 bs/(1 + 4 bs) = V_I/VDACS_H exactly; the error rows are gated on
**{{ reading }}**. Why: X is what the chain delivers with no further constant; at this sizing
VDACS_H is nearly flat (MN3 at 0.3 uA sits near its zero-TC point), so mu = V_I/(VDACS_H + a V_I)
with a = {{ a }} lands within a few percent of X (table below), not worth a constant the digital
side would have to carry; bs read directly is several times worse (the 4/5 feedback bends it). Monte Carlo: two populations drawn apart through the kit's
corner libraries, global process (`_stat`) and local mismatch (`_mismatch`); their errors add
(means add once, variances add) because a die's process and its devices' mismatch are
independent. A third population drawing both at once (a project library derived from the kit's
own sections) witnesses that combination.

| View | Row | Reading | Global | Local | Combined | Joint (witness) | Combined, TT master |
|---|---|---|---|---|---|---|---|
{%- for r in reading_rows %}
| {{ r.view }} | {{ r.key }} | {{ r.reading }}{{ " (gates)" if r.gates }} | {{ r.g }} | {{ r.l }} | {{ r.c }} | {{ r.j }} | {{ r.tt }} |
{%- endfor %}

Figures in C, 3 sigma over -20..80 C; master curve fitted to each population's mean (the curve
fitted to the TT part beside it).
{% if combine %}
Combination witness: {% for k, c in combine.items() %}{{ k }} combined {{ "%.3f"|format(c.combined) }} C vs joint {{ "%.3f"|format(c.joint) }} C (ratio {{ "%.3f"|format(c.ratio) }}, within 1 +- {{ "%.3f"|format(c.tolerance) }}: {{ "pass" if c.pass else "FAIL" }}){{ "; " if not loop.last }}{% endfor %}.
The tolerance is {{ sigmas }} standard errors of the ratio of two sample sigmas, each of relative standard error 1/sqrt(2(n-1)), added in quadrature: n = {{ samples }} for the combined figure and {{ joint_n if joint_n else samples }} for the joint population.
{% endif %}

## Yield

| View | Row | Population | n | 3-sigma | 95 % bound | Cpk | Yield | Yield, 95 % lower bound |
|---|---|---|---|---|---|---|---|---|
{%- for y in yields %}
| {{ y.view }} | {{ y.row }} | {{ y.population }} | {{ y.n }} | {{ y.fig }} | {{ y.ucb }} | {{ y.cpk }} | {{ y.yld }} | {{ y.lcb }} |
{%- endfor %}

Error rows: 3-sigma is max over temperature of |mean| + 3 sd; its bound takes the mean at its
95 % t-limit and each sigma at its 95 % chi-square limit (upper). Margin: mean - 3 sd of each
sample's smallest VDACS_H - V_I (lower bound). Yield counts samples within the limit; its bound is
Clopper-Pearson, one-sided 95 %. Cpk: two-sided on the signed error, one-sided on the margin.

![Temperature error after calibration, every sample]({{ png.error }})

![V_I, VDACS_H and the reading at {{ temp_nom }} C]({{ png.hist }})

## Per corner

Every MOS section crossed with every RES section, one `.lib` load of each corner library (the
CAP section follows RES). Current at {{ temp_nom }} C and {{ vdd }} V; margin is the smallest
VDACS_H - V_I over supply and temperature; X at {{ tmax }} C.

| Corner | View | MOS / RES / CAP | I_DD (uA) | V_R1 (mV) | V_I (mV) | VDACS_H (mV) | X at {{ tmax }} C | Margin (mV) | Supply shift (C) | Start-up (us) |
|---|---|---|---|---|---|---|---|---|---|---|
{%- for c in corners %}
| {{ c.name }} | {{ c.view }} | {{ c.sets }} | {{ "%.3f"|format(c.idd*1e6) }} | {{ "%.2f"|format(c.vr1*1e3) }} | {{ "%.2f"|format(c.vi*1e3) }} | {{ "%.2f"|format(c.vh*1e3) }} | {{ "%.3f"|format(c.x_tmax) }} | {{ "%.1f"|format(c.margin*1e3) }} | {{ "%.3f"|format(c.supply_shift) }} | {{ "%.2f"|format(c.startup*1e6) }} |
{%- endfor %}

Extraction uses the kit's single typical interconnect stack for every corner.

![V_I and VDACS_H over temperature per MOS corner]({{ png.vt }})

![Start-up time over temperature, every corner, against its limit]({{ png.startup }})
{% if witness %}
## Independent check: VDACS_H from the lone diode

The designed diode ({{ wit.device }}, {{ wit.geometry }}) is swept alone in .dc; the mirrored
current is that of R2's own strips held at the simulated V_I (the PTAT copies into R2 and MN3 are
equal). Its VGS at that current must equal the simulated VDACS_H within {{ "%.1f"|format(wit.tolerance*1e3) }} mV
(a factor-2 current or a 2x wider device moves it by about 20 mV).

| Corner | T (C) | I (nA) | Predicted (mV) | Simulated (mV) | Difference (mV) | Verdict |
|---|---|---|---|---|---|---|
{%- for w in witness.values() %}
| {{ w.corner }} | {{ w.temp }} | {{ "%.1f"|format(w.i_mirror*1e9) }} | {{ "%.2f"|format(w.vh_pred*1e3) }} | {{ "%.2f"|format(w.vh_sim*1e3) }} | {{ "%+.3f"|format(w.diff*1e3) }} | {{ "pass" if w.pass else "FAIL" }} |
{%- endfor %}
{% endif %}
{% if nslope %}
## Independent check: n from the subthreshold slope

n is taken from a .dc sweep of the unit pair device alone (diode-connected, bulk = source) at the
log-midpoint of the pair's current densities; n*kT/q*ln{{ ns.ratio }} must reproduce the
simulated V_R1 within {{ "%.1f"|format(ns.tolerance*100) }} %.

| Corner | n | I_op (nA) | n*kT/q*ln4 (mV) | V_R1 simulated (mV) | ratio | verdict |
|---|---|---|---|---|---|---|
{%- for cn, c in nslope.items() %}
| {{ cn }} | {{ "%.4f"|format(c.n) }} | {{ "%.1f"|format(c.i_op*1e9) }} | {{ "%.3f"|format(c.vr1_pred*1e3) }} | {{ "%.3f"|format(c.vr1_sim*1e3) }} | {{ "%.4f"|format(c.ratio) }} | {{ "pass" if c.pass else "FAIL" }} |
{%- endfor %}
{% endif %}
