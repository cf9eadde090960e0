## The sensor's digital reading

The front-end (tsense_fe) drives the modulator (dsm1) without buffers; the reading is the count of
ones over dsm1's design N = {{ r.n_design }} cycles. Each die is one draw of the joint Monte Carlo set
(global process and every device's local mismatch together) on the sensor's own netlist: its die
deck measures V_I, VDACS_H, VCM, VTH and the OTA's offset over {{ c.temp_range[0] }}..{{ c.temp_range[1] }} C
(every {{ c.temp_step }} C), the capacitor groups (the kit's cmim model with its mismatch), the OTA's
open-loop gain and the comparator's offset; the bit-true model (avocet/dsm_model.py) turns them into
the count at each temperature. Calibration acts on what the count gives, X = 5 bs/(1 + 4 bs) with
bs = count/N ({{ c.reading }}), as the product's digital side would: it holds the count and nothing
else, and one division a conversion costs it nothing. A die's front-end differs from the typical one
by a gain and an offset of X, which a gain and an offset (two points, {{ c.cal_two_point[0] }} and
{{ c.cal_two_point[1] }} C) remove; a trim on bs itself would leave the bend of bs = X/(5 - 4 X) in
every die. One point ({{ c.cal_one_point }} C) trims a gain. The master curve is of second order in X.
{% if r.mc %}
| Reading error | 3 sigma | 95 % bound | at | Dies within the limit | Without quantisation | Dark current misstated (3 sigma) | (bound) |
|---|---|---|---|---|---|---|---|
{%- for key, e in r.mc.rows.items() %}
| {{ key }} (limit {{ spec.row(key).limit }} C) | {{ "%.3f"|format(e.figure) }} C | {{ "%.3f"|format(e.figure_ucb) }} C | {{ e.temp }} C | {{ e.passes }}/{{ e.n }} (95 % LCB {{ "%.3f"|format(e.yield_lcb) }}) | {{ "%.3f"|format(e.fine_figure) }} C | {{ "%.1f"|format(e.dark * 100) }} % | {{ "%.1f"|format(e.dark_ucb * 100) }} % |
{%- endfor %}
| supply_shift (limit {{ spec.row("supply_shift").limit }} C) | {{ "%.3f"|format(r.figures.supply_shift) }} C (one part, worst corner) | - | - | - | - | {{ "%.1f"|format(r.mc.dark_supply * 100) }} % | - |

{{ r.mc.samples }} dies, seeds {{ r.mc.seed0 }}..{{ r.mc.seed0 + r.mc.samples - 1 }}. Dark current doubles about
every {{ chk.dark_doubling }} C (the specification's message of 2026-12-16): an error of e C misstates it
by 2^(e/{{ chk.dark_doubling }}) - 1. "Without quantisation" adds each conversion's residue (the state it
ends on) back to its count.

Error after calibration over temperature (mean and sd over the dies, C):

| T (C) |{% for key in r.mc.rows %} {{ key }} mean | {{ key }} sd |{% endfor %}
|---|{% for key in r.mc.rows %}---|---|{% endfor %}
{%- for t in r.mc.temps %}{% set i = loop.index0 %}
| {{ t }} |{% for key, e in r.mc.rows.items() %} {{ "%+.3f"|format(e.mean[i]) }} | {{ "%.3f"|format(e.sd[i]) }} |{% endfor %}
{%- endfor %}

## Error budget (two-point)

Each source switched on alone in the model (every other parameter at the typical part's, tt at
{{ c.vdd }} V), on the same dies, without quantisation; quantisation is the counted reading's error
less the quantisation-free one with every source on. Variances over the dies at {{ r.budget.temp }} C,
where the whole's 3-sigma figure is worst. The sources are not independent: one global draw moves
the front-end and the OTA together (their covariance), and the OTA's offset is read through each
die's own VDACS_H and ones density (their interaction: the two on together, less each alone and
their covariance).

| Source | sd (C) | Variance (C2) | Share of the whole's variance | Alone, 3 sigma (C) |
|---|---|---|---|---|
{%- for name, s in r.budget.sources.items() %}
| {{ name }} | {{ "%.4f"|format(s.sd) }} | {{ "%.5f"|format(s.sd ** 2) }} | {{ "%.1f"|format(s.share * 100) }} % | {{ "%.3f"|format(s.figure) }} |
{%- endfor %}
{%- for pop, s in r.budget.front_end_split.items() %}
| front-end, {{ pop }} alone ({{ s.n }} samples drawn apart) | {{ "%.4f"|format(s.sd) }} | {{ "%.5f"|format(s.sd ** 2) }} | - | {{ "%.3f"|format(s.figure) }} |
{%- endfor %}
{%- for pair, v in r.budget.covariances.items() if v|abs >= 0.001 * r.budget.var_whole %}
| covariance, {{ pair }} (twice) | - | {{ "%+.5f"|format(v) }} | {{ "%+.1f"|format(v / r.budget.var_whole * 100) }} % | - |
{%- endfor %}
{%- for pair, v in r.budget.interactions.items() %}
| interaction, {{ pair }} | - | {{ "%+.5f"|format(v) }} | {{ "%+.1f"|format(v / r.budget.var_whole * 100) }} % | - |
{%- endfor %}
| all sources together (the row) | {{ "%.4f"|format(r.budget.whole.sd) }} | {{ "%.5f"|format(r.budget.var_whole) }} | 100 % | {{ "%.3f"|format(r.budget.whole.figure) }} |

The budget's sum {{ "%.5f"|format(r.budget.budget_sum) }} C2 against the whole's {{ "%.5f"|format(r.budget.var_whole) }} C2:
ratio {{ "%.4f"|format(r.budget.ratio) }}, within 1 +- {{ r.budget.tolerance }}: {{ "agrees" if r.budget.pass else "DISAGREES" }}.
{% endif %}
## Supply

One part per corner at {{ c.vdd_range[0] }}, {{ c.vdd }} and {{ c.vdd_range[1] }} V, read through the master curve
fitted to its counts at {{ c.vdd }} V.

| Corner | Shift (C) | at | Without quantisation (C) | OTA offset at 27 C by supply (mV) |
|---|---|---|---|---|
{%- for cn, s in r.supply.items() %}
| {{ cn }} | {{ "%.3f"|format(s.shift) }} | {{ s.temp }} C | {{ "%.3f"|format(s.shift_fine) }} | {% for v, o in s.vos_27.items() %}{{ v }} V: {{ "%+.3f"|format(o * 1e3) }}{{ ", " if not loop.last }}{% endfor %} |
{%- endfor %}
{% if r.overflow %}
## No overflow

Every conversion's states (all N cycles) against the OTA's linear swing at its corner (dsm1's full
sign-off, 27 C, 1.2 V; the dies, drawn around typical, against tt's {{ r.overflow.swing[0] }}..{{ r.overflow.swing[1] }} V). The comparator's
offset over the dies has sd {{ "%.2f"|format(r.overflow.cmp_sd * 1e3) }} mV; the dies are run again with it at
{{ chk.cmp_sigmas }} sigma either way.

| Case | Swing (V) | Least margin (mV) | Where | Verdict |
|---|---|---|---|---|
{%- for case, v in r.overflow.cases.items() %}
| {{ case }} | {{ v.swing[0] }}..{{ v.swing[1] }} | {{ "%+.1f"|format(v.margin * 1e3) }} | {% if v.die is defined %}die {{ v.die }}{% else %}{{ v.vdd }} V{% endif %}, {{ v.temp }} C | {{ "inside" if v.ok else "OVERFLOW" }} |
{%- endfor %}
{% endif %}
## Area

The front-end's signed-off layout is 0.0158 mm2 (tsense_fe datasheet); the modulator's layout is
not built yet, so the sensor's area is not measured.
{% if r.die_chain %}
## Chain runs against the model

Transistor-level conversions of {{ chk.witness.dies|length }} dies at {{ chk.witness.temps|join(", ") }} C (the front-end driving
the modulator, dsm1's 64 cycles, the die's own seed), each against the bit-true model fed that die's
parameters from its die deck; dsm1's model check (count within 3, the first 2 decisions identical,
every decision clear of VTH the one the state calls for, every step within 2 mV of the charge equation).
The chain's operating point against the die deck's says the same die was drawn.

| Die | T (C) | Count | Model | First difference | Wrong decisions | Largest step error (mV) | Operating point off by (uV) | Verdict |
|---|---|---|---|---|---|---|---|---|
{%- for name, w in r.die_chain.items() %}
| {{ w.die }} | {{ w.temp }} | {{ w.count }} | {{ w.model }} | {{ w.first_diff if w.first_diff is not none else "none" }} | {{ w.bad_decisions }} | {{ "%.2f"|format(w.step_err_max * 1e3) }} | {{ "%.2f"|format(w.same_die_dv * 1e6) }} | {{ "agrees" if w.pass else "DISAGREES" }} |
{%- endfor %}
{% endif %}
