
{%- set tm = chk.timing %}
{%- set w = chk.window %}
## The read path

Sixteen fuse links, the kit's rsil drawn {{ "%.1f"|format(chk.fuse.w * 1e6) }} x {{ "%.1f"|format(chk.fuse.l * 1e6) }} um, each read against a reference of its own, an rppd
resistor {{ "%.1f"|format(chk.reference.w * 1e6) }} x {{ "%.1f"|format(chk.reference.l * 1e6) }} um. The sense of each bit is a precharged cross-coupled latch: while the strobe is
low both latch nodes sit at the supply; when it rises, the latch discharges through a pair of thick-oxide
switches, one into the fuse and one into the reference, the side with the lower resistance falls first and
the latch regenerates. A kit flop, sg13g2_dfrbp_1 (by reference, from sg13g2_stdcell), takes each decision on
the clock's rising edge; the benches clock {{ "%.1f"|format(tm.t_sc * 1e9) }} ns after the strobe rises. A thick-oxide header (MH,
{{ "%.0f"|format(chk.header.w * 1e6) }} um / {{ "%.1f"|format(chk.header.l * 1e6) }} um, {{ chk.header.ng }} fingers) powers the whole read path down while sleep is high; the word is
not held asleep but read again on wake (rst_n, then one strobe and clock). The program device of each fuse,
a thick-oxide PMOS from vpp, is drawn and held off (its gate on vpp), with a matching dummy on the
reference's node.

The fuse's programmed state is a model of physics the kit lacks: the kit has no model of a blown link. The
rsil link is in the schematic and the layout; its simulation view (otp16_fuse.spice) adds the programmed
gap in series, a resistor whose value a state node carries as log10 of the gap in ohms (-1: an intact
link, 9: an open one), while the LVS netlist holds the link alone. The window is stated on the total
fuse resistance (link plus gap) at every corner and temperature: intact at most {{ "%.0f"|format(w.intact_max) }} ohm, blown at
least {{ "%.0f"|format(w.blown_min / 1e3) }} kohm; the reference sits near its geometric middle ({{ "%.0f"|format((w.intact_max * w.blown_min) ** 0.5) }} ohm).

## The bit slice and its witness

The sixteen bits are one repeated cell, so the corner reads, the trip searches, the spacing sweep, the
Monte Carlo and the planted faults run on a slice cut from the block's netlist: bit 0 as drawn and bit 1
with the multiplier m = 15 standing for the other fifteen bits, so the strobe and clock drivers and the
header carry sixteen bits' load while ngspice solves two bits' devices. A slice's figures are bit 0's
(its trip, its Monte Carlo draws); both bits' reads must be right. The whole array runs the pattern test,
the corner reads and trip searches of the cases below, and a local-mismatch Monte Carlo of
{{ chk.slice.array_mc }} samples (sixteen draws each) at typical. The slice is held against the array at each case:
strobe edge (10-90 % of the header's output), strobe to decision, clock to q and energy per bit (a read's
energy over sixteen) within {{ "%.0f"|format(chk.slice.tol * 100) }} %, and the trip within one step of the search's grid; the
Monte Carlo sigma within {{ chk.slice.sigma_k }} standard errors of the ratio of two sigmas.
{% if r.slice_witness is defined %}
| Case | Term | Slice | Array | Slice / array or difference | Tolerance | Verdict |
|---|---|---|---|---|---|---|
{%- for case, x in r.slice_witness.items() %}{% for term, y in x.terms.items() %}
| {{ case }} | {{ term }} | {% if term == "trip" or term == "sigma" %}{{ "%.4f"|format(y.slice) }} | {{ "%.4f"|format(y.array) }}{% elif term == "energy" %}{{ "%.3f"|format(y.slice * 1e12) }} pJ | {{ "%.3f"|format(y.array * 1e12) }} pJ{% else %}{{ "%.3f"|format(y.slice * 1e9) }} ns | {{ "%.3f"|format(y.array * 1e9) }} ns{% endif %} | {% if term == "trip" %}{{ "%+.4f"|format(y.diff) }}{% else %}{{ "%.3f"|format(y.ratio) }}{% endif %} | {% if term == "sigma" %}ln ratio within {{ "%.3f"|format(y.tol) }} ({{ y.n_slice }} and {{ y.n_array }} draws){% elif term == "trip" %}{{ "%.4f"|format(y.tol) }}{% else %}{{ "%.0f"|format(y.tol * 100) }} %{% endif %} | {{ "pass" if y.pass else "FAIL" }} |
{%- endfor %}{% endfor %}
{% endif %}
## Link and reference

The link as drawn (no gap) and the reference, from the kit's models at each corner and temperature.

| Corner | T (C) | Link (ohm) | Reference (ohm) |
|---|---|---|---|
{%- for cn, ts in r.res.items() %}{% for t, x in ts.items() %}
| {{ cn }} | {{ t }} | {{ "%.1f"|format(x.r_link) }} | {{ "%.0f"|format(x.r_ref) }} |
{%- endfor %}{% endfor %}

## Corner reads

Each run reads the word {{ "0x%04X"|format(chk.word) }} and its complement by turns, three times with every fuse at an edge of
the window (intact at {{ "%.0f"|format(w.intact_max) }} ohm, blown at {{ "%.0f"|format(w.blown_min / 1e3) }} kohm) and three times with an intact link and an open one,
so every bit reads both states, each time from the other. A read is right when q just before its clock
edge is still the previous word and q after it is the word the fuses hold. Times and energy are the worst
of the run's reads: strobe to decision (the latch nodes half a supply apart), clock to q, and the energy
one read draws from vdd and vpp; vddi is the header's output, lowest over the reads.

| Run | On | Corner | T (C) | VDD (V) | Reads | Strobe to decision (ns) | Clock to q (ns) | Strobe edge (ns) | Energy (pJ) | vddi min (V) |
|---|---|---|---|---|---|---|---|---|---|---|
{%- for name, x in r.reads.items() %}
| {{ name }} | {{ x.on }} | {{ x.corner }} | {{ x.temp }} | {{ "%.2f"|format(x.vdd) }} | {{ "right" if x.ok else "WRONG" }} | {{ "%.2f"|format(x.decision * 1e9) }} | {{ "%.2f"|format(x.clk_to_q * 1e9) }} | {{ "%.2f"|format(x.stb_edge * 1e9) }} | {{ "%.2f"|format(x.energy * 1e12) }} | {{ "%.3f"|format(x.vddi_min) }} |
{%- endfor %}
{%- for name, x in r.reads.items() if not x.ok %}
{%- if loop.first %}

Misread:
{%- endif %}
- {{ name }}: {% for b in x.bad %}read {{ b[0] }} ({{ b[1] }}) bits {{ b[2]|join(", ") }}{{ "; " if not loop.last }}{% endfor %}
{%- endfor %}

## Trip point

Each bit's trip is found by successive approximation at {{ c.vdd }} V: its fuse's total resistance is set
to x R_ref (the reference's own value there), x first the middle of {{ chk.trip.sar_range[0] }}..{{ chk.trip.sar_range[1] }}, then a step down after
a blown read or up after an intact one, halved each time, {{ chk.trip.sar_reads }} reads in all; the trip ratio is the last
interval's middle (0 or inf: every read one way, the trip outside the
range). Witness: every bit's trip within {{ "%.0f"|format(chk.trip.tol * 100) }} % of the reference it compares with. Margin: the smaller
of R_trip / {{ "%.0f"|format(w.intact_max) }} ohm and {{ "%.0f"|format(w.blown_min) }} ohm / R_trip, worst bit.

| On | Corner | T (C) | R_ref (ohm) | Trip ratio min..max | R_trip min..max (ohm) | Margin (x) | Witness |
|---|---|---|---|---|---|---|---|
{%- for name, x in r.trips.items() %}
| {{ x.on }} ({{ x.ratios|length }} bits) | {{ x.corner }} | {{ x.temp }} | {{ "%.0f"|format(x.r_ref) }} | {{ "%.3f"|format(x.ratios.values()|min) }}..{{ "%.3f"|format(x.ratios.values()|max) }} | {{ "%.0f"|format(x.r_trip.values()|min) }}..{{ "%.0f"|format(x.r_trip.values()|max) }} | {{ "%.2f"|format(x.margin) }} | {{ "pass" if x.witness.pass else "FAIL" }} (tol {{ "%.2f"|format(x.witness.tol) }}{% if x.witness.bad %}; bits {{ x.witness.bad.keys()|map("int")|sort|join(", ") }}{% endif %}) |
{%- endfor %}
{% if r.mc is defined %}
## Monte Carlo

At {{ c.temp_nom }} C, {{ c.vdd }} V: global process and local mismatch at typical and, in the full sign-off, local
mismatch around {{ chk.mc.worst_corner }} too (the kit's mismatch sections of that corner). Each sample reads the word at the
window's edges twice (from the reset ~W, then W: every bit in both states, misreads counted bit by bit),
then searches each bit's trip as above, on the slice: a sample is one draw of bit 0's trip, and the
misreads count both bits of the slice. Trip ratios are to the reference of the population's corner.

| Population | Corner | Samples | Seeds | Misread bits | Edge yield (95 % CP lower bound) | Trip ratio mean (nominal) | Sigma (95 % UCB) | Min..max | Bits outside the range |
|---|---|---|---|---|---|---|---|---|---|
{%- for pop, p in r.mc.populations.items() %}
| {{ pop }} | {{ p.corner }} | {{ p.samples }} | {{ p.seed0 }}..{{ p.seed0 + p.samples - 1 }} | {{ p.misreads }} | {{ "%.3f"|format(p.edge_yield_lcb * 100) }} % | {{ "%.3f"|format(p.mean) }} ({{ "%.3f"|format(p.nominal) }}) | {{ "%.3f"|format(p.sigma) }} ({{ "%.3f"|format(p.sigma_ucb) }}) | {{ "%.3f"|format(p.min) }}..{{ "%.3f"|format(p.max) }} | {{ p.outside_ramp }} |
{%- endfor %}

The global population combined with each local one, its shift from typical's nominal trip added once
and the variances added (a die's process and its devices' mismatch are independent); the wider is the
trip_spread figure. The upper bounds count samples, not bits (a global draw moves a die's bits together).

| Local mismatch at | Mean | Sigma | 3 sigma (95 % UCB) | Trip range (x R_ref) | Window margin |
|---|---|---|---|---|---|
{%- for at, cb in r.mc.by_corner.items() %}
{%- if cb.sigma < 1e30 %}
| {{ at }}{{ " (the figure)" if at == r.mc.combined_at }} | {{ "%.3f"|format(cb.mean) }} | {{ "%.3f"|format(cb.sigma) }} | {{ "%.3f"|format(cb.three_sigma) }} ({{ "%.3f"|format(cb.three_sigma_ucb) }}) | {{ "%.3f"|format(cb.lo) }}..{{ "%.3f"|format(cb.hi) }} | {{ "%.2f"|format(cb.margin) }} |
{%- else %}
| {{ at }}{{ " (the figure)" if at == r.mc.combined_at }} | - | unbounded: a trip fell outside the search's range | - | - | 0 |
{%- endif %}
{%- endfor %}

Misread bits at the window's edges, all samples: {{ r.mc.misreads }}.
{% endif %}
## Pattern test

All-1, all-0, both checkerboards, walking 1 and walking 0, every fuse at an edge of the window, in one
transient per case; each read is checked before and after its clock edge as above.
{% for name, p in r.pattern.items() %}
### {{ p.corner }}, {{ p.temp }} C, {{ "%.2f"|format(p.vdd) }} V: {{ p.reads|selectattr("ok")|list|length }} of {{ p.reads|length }} reads right

| Pattern | Word | Read | Result |
|---|---|---|---|
{%- for x in p.reads %}
| {{ x.pattern }} | {{ "0x%04X"|format(x.word) }} | {{ "0x%04X"|format(x.after) }} | {{ "right" if x.ok else "WRONG" }} |
{%- endfor %}
{% endfor %}
## Idle leakage

Sleep high, {{ c.vdd }} V, {{ c.temp_range[0] }} to {{ c.temp_range[1] }} C in steps of {{ c.temp_step }} C, the current from vdd and vpp together; beside it the header
alone (MH as drawn, off) at the same temperature, the independent check of the idle row.

| Corner | Worst leakage (nA) | At (C) | Header alone there (nA) |
|---|---|---|---|
{%- for cn, x in r.idle.items() %}
| {{ cn }} | {{ "%.3f"|format(x.worst * 1e9) }} | {{ "%.0f"|format(x.at) }} | {{ "%.3f"|format(hdr[cn] * 1e9) if hdr[cn] is not none else "-" }} |
{%- endfor %}
{%- set worst = r.idle.values()|map(attribute="worst")|max %}
{%- for cn, x in r.idle.items() if x.worst == worst %}{% if loop.first %}

Worst: {{ cn }}, {{ "%.3f"|format(x.worst * 1e9) }} nA at {{ "%.0f"|format(x.at) }} C.
{%- endif %}{% endfor %}

## Read timing

{% set sw = r.worst_at.stb_clk_spacing if r.worst_at is defined and r.worst_at.stb_clk_spacing is defined else chk.spacing -%}
The strobe-to-clock spacing swept at {{ sw.corner }}, {{ sw.temp }} C, {{ sw.vdd }} V{% if r.slowest is defined %} (the slowest corner read by strobe to decision: {{ r.slowest.run }}, {{ "%.2f"|format(r.slowest.decision * 1e9) }} ns){% endif %}, the word and its complement read at the
window's edges; the sense needs the smallest spacing from which every larger one reads right.

| Spacing (ns) | Reads | Strobe to decision (ns) |
|---|---|---|
{%- for s, x in r.spacing.items() %}
| {{ "%.2f"|format(s|float * 1e9) }} | {{ "right" if x.ok else "WRONG" }} | {{ "%.2f"|format(x.decision * 1e9) }} |
{%- endfor %}
{% set need = r.figures.stb_clk_spacing %}
{% if need < 1 %}Needed: {{ "%.2f"|format(need * 1e9) }} ns; the benches read with {{ "%.1f"|format(tm.t_sc * 1e9) }} ns.{% else %}No spacing tried reads right together with every larger one.{% endif %}
