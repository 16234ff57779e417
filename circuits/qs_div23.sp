* divide-by-2/3 cell with phase-shift and strobe flops
.subckt qs_div23 vdd vss ck mod load q end_in end_out

* local clocks
NIckp ckb ck vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, local inverted clock for the A and B flops
NIckn ckb ck vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, local inverted clock for the A and B flops
NIldp loadb load vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, inverted strobe for the C flop
NIldn loadb load vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, inverted strobe for the C flop

* A flop, toggles unless B holds it high for one more period
NGapa ad q vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, A's next state (toggle unless B holds it)
NGapb ad bb vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, A's next state (toggle unless B holds it)
NGana ad q Gax vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, A's next state (toggle unless B holds it)
NGanb Gax bb vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, A's next state (toggle unless B holds it)
Nain am ckb ad vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, the cells still divide a 12 GHz input at ss
Naip am ck ad vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, the cells still divide a 12 GHz input at ss
Namp amb am vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, drives only the slave gate and the keeper
Namn amb am vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, drives only the slave gate and the keeper
Nakpa aku amb vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, master keeper only holds the node
Nakpb am ckb aku vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, master keeper only holds the node
Naknb am ck akd vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, master keeper only holds the node
Nakna akd amb vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, master keeper only holds the node
Nasn ab ck amb vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, the cells still divide a 12 GHz input at ss
Nasp ab ckb amb vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, the cells still divide a 12 GHz input at ss
Naqp q ab vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07  $ two fins, q also clocks the next cell
Naqn q ab vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07  $ two fins, q also clocks the next cell
Nalpa alu q vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, slave keeper only holds the node
Nalpb ab ck alu vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, slave keeper only holds the node
Nalnb ab ckb ald vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, slave keeper only holds the node
Nalna ald q vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, slave keeper only holds the node

* end-of-cycle chain
* end_out is high while this cell and every later one sit at zero. The chain starts at the
* last cell, so in the first cell only A's own edge goes through the final gate.
NGepa endb end_in vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, end-of-cycle AND of this cell and the later ones
NGepb endb ab vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, end-of-cycle AND of this cell and the later ones
NGena endb end_in Gex vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, end-of-cycle AND of this cell and the later ones
NGenb Gex ab vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, end-of-cycle AND of this cell and the later ones
NIep end_out endb vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07  $ two fins, end1 clocks all three C flops and feeds the resync
NIen end_out endb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07  $ two fins, end1 clocks all three C flops and feeds the resync

* B flop, set on the wrap edge when the strobe loaded a one
* B's input is gated by end_out rather than B clearing C as in Chen and Wu, so B can only
* fire on the wrap edge and no asynchronous clear races the strobe.
NGbpa Gbx cb vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, B is set only on the wrap edge while C holds a one
NGbpb bd endb Gbx vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, B is set only on the wrap edge while C holds a one
NGbna bd cb vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, B is set only on the wrap edge while C holds a one
NGbnb bd endb vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, B is set only on the wrap edge while C holds a one
Nbin bm ckb bd vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, the cells still divide a 12 GHz input at ss
Nbip bm ck bd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, the cells still divide a 12 GHz input at ss
Nbmp bmb bm vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, drives only the slave gate and the keeper
Nbmn bmb bm vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, drives only the slave gate and the keeper
Nbkpa bku bmb vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, master keeper only holds the node
Nbkpb bm ckb bku vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, master keeper only holds the node
Nbknb bm ck bkd vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, master keeper only holds the node
Nbkna bkd bmb vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, master keeper only holds the node
Nbsn bb ck bmb vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, the cells still divide a 12 GHz input at ss
Nbsp bb ckb bmb vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, the cells still divide a 12 GHz input at ss
Nbqp b bb vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, drives only the keeper
Nbqn b bb vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, drives only the keeper
Nblpa blu b vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, slave keeper only holds the node
Nblpb bb ck blu vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, slave keeper only holds the node
Nblnb bb ckb bld vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, slave keeper only holds the node
Nblna bld b vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, slave keeper only holds the node

* C flop, takes mod on the rising edge of load
Ncin cm loadb mod vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, the cells still divide a 12 GHz input at ss
Ncip cm load mod vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, the cells still divide a 12 GHz input at ss
Ncmp cmb cm vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, drives only the slave gate and the keeper
Ncmn cmb cm vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, drives only the slave gate and the keeper
Nckpa cku cmb vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, master keeper only holds the node
Nckpb cm loadb cku vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, master keeper only holds the node
Ncknb cm load ckd vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, master keeper only holds the node
Nckna ckd cmb vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, master keeper only holds the node
Ncsn cb load cmb vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, the cells still divide a 12 GHz input at ss
Ncsp cb loadb cmb vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, the cells still divide a 12 GHz input at ss
Ncqp c cb vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, drives only the keeper
Ncqn c cb vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, drives only the keeper
Nclpa clu c vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, slave keeper only holds the node
Nclpb cb load clu vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, slave keeper only holds the node
Nclnb cb loadb cld vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, slave keeper only holds the node
Nclna cld c vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ one fin, slave keeper only holds the node

Cckb ckb vss {cwire}
Cloadb loadb vss {cwire}
CGax Gax vss {cwire}
Cad ad vss {cwire}
Cam am vss {cwire}
Camb amb vss {cwire}
Caku aku vss {cwire}
Cakd akd vss {cwire}
Cab ab vss {cwire}
Calu alu vss {cwire}
Cald ald vss {cwire}
CGex Gex vss {cwire}
Cendb endb vss {cwire}
CGbx Gbx vss {cwire}
Cbd bd vss {cwire}
Cbm bm vss {cwire}
Cbmb bmb vss {cwire}
Cbku bku vss {cwire}
Cbkd bkd vss {cwire}
Cbb bb vss {cwire}
Cb b vss {cwire}
Cblu blu vss {cwire}
Cbld bld vss {cwire}
Ccm cm vss {cwire}
Ccmb cmb vss {cwire}
Ccku cku vss {cwire}
Cckd ckd vss {cwire}
Ccb cb vss {cwire}
Cc c vss {cwire}
Cclu clu vss {cwire}
Ccld cld vss {cwire}
Cq q vss {cwire}
Cend_out end_out vss {cwire}
.ends
