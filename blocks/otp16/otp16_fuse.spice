* otp16_fuse: simulation view of the fuse symbol. The kit has no model of a programmed fuse, so the
* link (the kit's rsil, as drawn and as LVS sees it) gets the programmed gap in series: the node
* `state` carries log10 of the gap in ohms (-1: an intact link; 3.7: a 5 k gap; 9: an open link).
* The benches drive each state node (fs0..fs15) from a source; LVS and the layout hold the link alone.
.subckt otp16_fuse p m state bn w=0.5e-6 l=2e-6
XL p g bn rsil w={w} l={l} m=1 b=0
Rgap g m r='pow(10, v(state))'
.ends otp16_fuse
