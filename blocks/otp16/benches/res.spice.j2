* otp16 fuse link and reference alone: {{ corner.name }}, {{ temp_range[0] }}..{{ temp_range[1] }} C
{%- if seed is defined and seed is not none %}
* Monte Carlo sample: the seed must be set before the models' agauss() are drawn at parse time
.option seed={{ seed }}
{%- endif %}
* each drawn as in the block, 0.1 V across, so the read benches can place a fuse's total
* resistance (link + programmed gap) exactly at the window's edges, and the trip be held
* against the reference it compares with
{{ models }}
.option klu
Vl l 0 0.1
Vr r 0 0.1
Vss vss 0 0
XL l vss vss rsil w={{ fuse_w }} l={{ fuse_l }} m=1 b=0
XR r vss vss rppd w={{ ref_w }} l={{ ref_l }} m=1 b=0
.control
set num_threads=1
dc temp {{ temp_range[0] }} {{ temp_range[1] }} 1
let r_link = 0.1 / (-i(vl))
let r_ref = 0.1 / (-i(vr))
write res.raw r_link r_ref
.endc
.end
