
## How it works

A first-order incremental modulator. Each cycle both capacitor groups (1C and 4C, 200 fF units)
sample V_I in phase 1 with their top plates at VCM (bottom-plate sampling: the top-plate switch
opens first). In phase 2 the top plates join the integrator's virtual ground; after a 1 both
groups' bottom plates go to VDACS_H, after a 0 the 1C group goes to ground and the 4C group
stays on V_I. The integrator gains C V_I/Cint after a 0 and loses 5C (VH - V_I)/Cint after a 1,
so the count settles to bs = V_I/(5 VH - 4 V_I) and X = 5 bs/(1 + 4 bs) = V_I/VH. A static
comparator watches the integrator against VTH, 44 mV above VCM; a transmission gate passes its
decision onto a held node in the window between the clock's fall and phase 2 reaching the top
plates (the slow inverters of the clock generator hold it open 15 to 40 ns), and the node holds it
through phase 2. The first decision after the reset (Cint shorted, output at VCM) is therefore 0.
Clock {{ "%.0f"|format(c.f_clk / 1e3) }} kHz; design N = {{ c.n_design }} cycles
({{ "%.1f"|format(c.n_design / c.f_clk * 1e3) }} ms a conversion); transistor-level runs use {{ c.n_short }} cycles.

## OTA (folded cascode, NMOS input) and comparator (static, two stages, dynamic capture)

| Corner | Gain (dB) | UGBW (MHz) | PM (deg) | Linear swing (V) | Offset (mV) |
|---|---|---|---|---|---|
{%- for cn, o in r.ota.items() %}
| {{ cn }} | {{ "%.1f"|format(o.gain_db) }} | {{ "%.2f"|format(o.ugbw / 1e6) }} | {{ "%.1f"|format(o.pm) }} | {{ "%.3f"|format(o.swing[0]) }}..{{ "%.3f"|format(o.swing[1]) }} | {{ "%+.2f"|format(o.offset * 1e3) }} |
{%- endfor %}

Linear swing: where the open-loop gain stays within {{ chk.ota.swing_drop_db }} dB of its value at VCM.
{% if r.comp_delay %}Comparator settling, 10 mV past VTH from 30 mV on the other side: {% for k, d in r.comp_delay.items() %}{{ k }} {{ "%.0f"|format(d * 1e9) }} ns{{ ", " if not loop.last }}{% endfor %}.{% endif %}
{% if r.mc %}Monte Carlo (local mismatch, {{ r.mc.samples }} samples): OTA offset 3-sigma {{ "%.1f"|format(r.mc.ota_offset.figure * 1e3) }} mV, comparator offset 3-sigma {{ "%.1f"|format(r.mc.comp_offset.figure * 1e3) }} mV.{% endif %}

## Counts against the bit-true model

The model (avocet.dsm_model) is fed each run's V_I, VH, VCM, VTH, reset level and the OTA's gain
and offset at that corner. Every decision must be the one the simulated state calls for (outside a
{{ "%.0f"|format(chk.model.decision_band * 1e3) }} mV band around VTH), every step the model's charge step from the simulated state
within {{ "%.1f"|format(chk.model.step_tol * 1e3) }} mV, the count within {{ chk.model.count_tol }} counts of the free-running model.

| Run | Corner | T (C) | V_I (V) | VH (V) | Count | Model | N bs | Step error (mV) | State (V) | Swing margin (mV) | Agrees |
|---|---|---|---|---|---|---|---|---|---|---|---|
{%- for name, x in r.runs.items() %}
| {{ name }} | {{ x.corner }} | {{ x.temp }} | {{ x.vi }} | {{ x.vh }} | {{ x.model.count }} | {{ x.model.model }} | {{ "%.2f"|format(x.model.ideal) }} | {{ "%.2f"|format(x.model.step_err_max * 1e3) }} | {{ "%.3f"|format(x.overflow.vmin) }}..{{ "%.3f"|format(x.overflow.vmax) }} | {{ "%+.0f"|format(x.overflow.margin * 1e3) }} | {{ "yes" if x.model.pass else "NO" }} |
{%- endfor %}

Overflow gate's own cases: {% for k, p in r.overflow_probe.items() %}V_I {{ k }} VH: {{ "tripped" if p.tripped else "not tripped" }} ({{ "as it must" if p.pass else "WRONG" }}){{ "; " if not loop.last }}{% endfor %}.
{% if r.chain %}
## The chain (tsense_fe driving dsm1, {{ c.chain_corner }})

| T (C) | V_I (mV) | VDACS_H (mV) | Count | Model | X from count | V_I/VDACS_H | Error (counts) | Sampling error (mV) | Loading shift of V_I (mV) |
|---|---|---|---|---|---|---|---|---|---|
{%- for t, v in r.chain.temps.items() %}
| {{ t }} | {{ "%.2f"|format(v.vi * 1e3) }} | {{ "%.2f"|format(v.vh * 1e3) }} | {{ v.count }} | {{ v.model }} | {{ "%.4f"|format(v.x_count) }} | {{ "%.4f"|format(v.x_true) }} | {{ "%+.2f"|format(v.x_err_counts) }} | {{ "%.3f"|format(v.sampling_error * 1e3) }} | {{ "%+.3f"|format(v.loading.vi * 1e3) }} |
{%- endfor %}

At the design N: {{ "%.2f"|format(r.chain.counts_per_degree) }} counts per C, {{ "%.3f"|format(r.chain.c_per_count) }} C a count.
{% endif %}
