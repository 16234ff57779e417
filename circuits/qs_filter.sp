* quollsynth third-order passive loop filter
.subckt qs_filter in out c1 vss
R1 in c1 {2.4k*rscale}
C1 c1 vss {180p*cscale}
C2 in vss {3.7p*cscale}
R3 in out {2.4k*rscale}
C3 out vss {1.4p*cscale}

Cin in vss {cwire}
Cc1 c1 vss {cwire}
Cout out vss {cwire}
.ends qs_filter
