* resynchronized multimodulus divider, N = 16 + 2k
.subckt qs_divider vdd vss ck k0 k1 k2 div

Xpre vdd vss ck p pb qs_prescaler

* ripple chain, the end-of-cycle AND runs from the last cell back to the first
* The word is taken on the rising edge of end1, about 150 ps before div rises at 6 GHz, and
* the C flops need it about 35 ps before that edge at ss.
Xd1 vdd vss p k0 end1 q1 end2 end1 qs_div23
Xd2 vdd vss q1 k1 end1 q2 end3 end2 qs_div23
Xd3 vdd vss q2 k2 end1 q3 vdd end3 qs_div23

* end1 is sampled on the other prescaler phase, near the middle of its one-period pulse
Xres vdd vss pb end1 div qs_resync
.ends
