* quollsynth analog loop
.subckt qs_core vdd vss ref pd en preset t0 t1 t2 t3 t4 b0 b1 b2 k0 k1 k2 div early clk_out

Xbias vdd vss pd nbias pbias qs_bias

* detector and sampler share the ref and div nets
Xpfd vdd vss ref div up upb dn dnb qs_pfd
Xsmp vdd vss ref div early qs_sampler

Xpump vdd vss up upb dn dnb nbias pbias t0 t1 t2 t3 t4 en preset cp c1 qs_pump
Xfil cp vctrl c1 vss qs_filter

Xringbias vdd vss pd preset pbias rbias qs_ringbias
Xvco vdd vss vctrl b0 b1 b2 rbias osc qs_vco
Xbuf vdd vss osc clk_out qs_buffer
Xdiv vdd vss osc k0 k1 k2 div qs_divider
.ends qs_core
