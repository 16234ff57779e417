* TSPC divide-by-two prescaler
.subckt qs_prescaler vdd vss ck q qb

* precharged input stage, fed back from n3
Np1 x1 n3 vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07  $ two fins in series so n1 recharges within half a 12 GHz period at ss
Np2 n1 ck x1 vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07  $ matches Np1
Nn1 n1 n3 vss vss nmos_slvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, n1 falls through a single device

* evaluate stage
Np3 n2 ck vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07  $ precharge of n2 while ck is low
Nn2 n2 n1 x2 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07  $ two-high stack, sized with Nn3
Nn3 x2 ck vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07  $ clocked foot, kept small to limit the load on the ring

* output stage
Np4 n3 n2 vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07  $ n3 rises two gate delays after ck, and this edge times div through qb
Nn4 n3 ck x3 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07  $ n3 falls one gate delay after ck
Nn5 x3 n2 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07  $ matches Nn4

* output buffers
Np5 q n3 vdd vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07  $ three fins, q clocks the first 2/3 cell
Nn6 q n3 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07  $ two fins, q falls after the slow n3 edge
Np6 qb q vdd vdd pmos_slvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07  $ three fins, qb clocks the resync
Nn7 qb q vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07  $ as Nn6

* DC bleeds
* Each dynamic node gets a 10 Mohm path to the rail it would sit at with ck held, so the
* operating point is defined. Droop over a half period at 3.5 GHz stays under 3%.
Rn1 n1 vss {10meg*rscale}
Rn2 n2 vdd {10meg*rscale}
Rn3 n3 vss {10meg*rscale}

Cx1 x1 vss {cwire}
Cn1 n1 vss {cwire}
Cx2 x2 vss {cwire}
Cn2 n2 vss {cwire}
Cx3 x3 vss {cwire}
Cn3 n3 vss {cwire}
Cq q vss {cwire}
Cqb qb vss {cwire}
.ends
