quollsynth step at tt
* test input for tests/test_power.py: the shape of the loop bench's step deck, cut down
.subckt qs_divider vdd vss ck k0 k1 k2 div
Xpre vdd vss ck p pb qs_prescaler
Xd1 vdd vss p k0 end1 q1 end2 end1 qs_div23
Xd3 vdd vss q2 k2 end1 q3 vdd end3 qs_div23
Xres vdd vss pb end1 div qs_resync
.ends
.subckt qs_core vdd vss ref pd en preset t0 t1 t2 t3 t4 b0 b1 b2 k0 k1 k2 div early clk_out
Xbias vdd vss pd nbias pbias qs_bias
Xpump vdd vss up upb dn dnb nbias pbias t0 t1 t2 t3 t4 en preset cp c1 qs_pump
Xfil cp vctrl c1 vss qs_filter
Xdiv vdd vss osc k0 k1 k2 div qs_divider
.ends qs_core
Vdd vdd 0 {vdd}
Vref ref_src 0 pwl(0 0 2.500000e-09 0 2.520000e-09 0.7 4.5e-09 0.7 4.52e-09 0)
.control
tran 1p 230.5n 0 6.667e-13
wrdata step.txt v(ref) v(div) i(Vdd)
.endc
