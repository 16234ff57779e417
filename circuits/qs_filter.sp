* quollsynth third-order passive loop filter
* Sized for 4.2 MHz closed-loop bandwidth at trim code 16 (24 pump units, about 60 uA) with the
* measured ring gain; the trimmed code then stays within 11 to 21 over bands and corners.
.subckt qs_filter in out c1 vss
R1 in c1 {1.0k*rscale} $ zero at fc/4 (660 kHz), so the tail that sets the settling before trim is 0.24 us
C1 c1 vss {240p*cscale} $ with R1 sets the zero; integrates the pump charge; MOM or MIM, because a thin-oxide MOS capacitor this size leaks tenths of a uA into the loop
C2 in vss {8p*cscale} $ C1/C2 = 30 puts the pole at 20 MHz, keeping 59 deg at the worst corner
R3 in out {1.0k*rscale} $ third pole at 66 MHz, 25 fc
C3 out vss {2.4p*cscale} $ with R3, and the ring's control input in parallel

Cin in vss {cwire}
Cc1 c1 vss {cwire}
Cout out vss {cwire}
.ends qs_filter
