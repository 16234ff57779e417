* resynchronizing flop on the prescaler clock
.subckt qs_resync vdd vss ck d q

* local clock
NIckp ckb ck vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, local inverted clock
NIckn ckb ck vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, local inverted clock

* master, transparent while ck is low
Nrin rm ckb d vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, the cells still divide a 12 GHz input at ss
Nrip rm ck d vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, the cells still divide a 12 GHz input at ss
Nrmp rmb rm vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, drives only the slave gate and the keeper
Nrmn rmb rm vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, drives only the slave gate and the keeper
Nrkpa rku rmb vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, master keeper only holds the node
Nrkpb rm ckb rku vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, master keeper only holds the node
Nrknb rm ck rkd vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, master keeper only holds the node
Nrkna rkd rmb vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, master keeper only holds the node

* slave, div rises when s is pulled down through Nrsn
Nrsn s ck rmb vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, the cells still divide a 12 GHz input at ss
Nrsp s ckb rmb vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, the cells still divide a 12 GHz input at ss
Nrqp q s vdd vdd pmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07  $ three fins, div drives the detector inputs
Nrqn q s vss vss nmos_lvt l=20n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07  $ three fins, div drives the detector inputs
Nrlpa rlu q vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, slave keeper only holds the node
Nrlpb s ck rlu vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, slave keeper only holds the node
Nrlnb s ckb rld vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, slave keeper only holds the node
Nrlna rld q vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, slave keeper only holds the node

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
