* resynchronizing flop on the prescaler clock
.subckt qs_resync vdd vss ck d q

* local clock
NIckp ckb ck vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, local inverted clock
NIckn ckb ck vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, local inverted clock

* master, transparent while ck is low
Nrin rm ckb d vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ master pass gate, takes d while ck is low
Nrip rm ck d vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ pmos half of the master pass gate
Nrmp rmb rm vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ rmb drives the slave pass gate and the master keeper
Nrmn rmb rm vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ as Nrmp
Nrkpa rku rmb vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ master keeper, holds rm while ck is high
Nrkpb rm ckb rku vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ master keeper, on while ck is high
Nrknb rm ck rkd vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ master keeper, on while ck is high
Nrkna rkd rmb vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ master keeper, holds rm while ck is high

* slave, div rises when s is pulled down through Nrsn
Nrsn s ck rmb vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ slave pass gate, passes rmb to s while ck is high
Nrsp s ckb rmb vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ pmos half of the slave pass gate
Nrqp q s vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07  $ three fins, div drives the detector inputs
Nrqn q s vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07  $ three fins, div drives the detector inputs
Nrlpa rlu q vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ slave keeper, holds s while ck is low
Nrlpb s ck rlu vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ slave keeper, on while ck is low
Nrlnb s ckb rld vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ slave keeper, on while ck is low
Nrlna rld q vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ slave keeper, holds s while ck is low

Cckb ckb vss {cwire}
Crm rm vss {cwire}
Crmb rmb vss {cwire}
Crku rku vss {cwire}
Crkd rkd vss {cwire}
Cs s vss {cwire}
Crlu rlu vss {cwire}
Crld rld vss {cwire}
Cq q vss {cwire}
.ends
