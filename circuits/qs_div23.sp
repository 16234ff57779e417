* divide-by-2/3 cell with phase-shift and strobe flops
.subckt qs_div23 vdd vss ck mod load q end_in end_out

* local clocks
NIckp ckb ck vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ local inverted clock for the A and B flops
NIckn ckb ck vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ local inverted clock for the A and B flops
NIldp loadb load vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ inverted strobe for the C flop
NIldn loadb load vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ inverted strobe for the C flop

* A flop, toggles unless B holds it high for one more period
NGapa ad q vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ pulls ad high while q is low, so A toggles
NGapb ad bb vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ pulls ad high while B is set, so A stays high
NGana ad q Gax vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ with NGanb, pulls ad low while q is high and B is clear
NGanb Gax bb vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ in series with NGana
Nain am ckb ad vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ master pass gate, takes ad while ck is low
Naip am ck ad vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ pmos half of the master pass gate
Namp amb am vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ amb drives the slave pass gate and the master keeper
Namn amb am vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ as Namp
Nakpa aku amb vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ master keeper, holds am while ck is high
Nakpb am ckb aku vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ master keeper, on while ck is high
Naknb am ck akd vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ master keeper, on while ck is high
Nakna akd amb vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ master keeper, holds am while ck is high
Nasn ab ck amb vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ slave pass gate, passes amb to ab while ck is high
Nasp ab ckb amb vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ pmos half of the slave pass gate
Naqp q ab vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07  $ two fins, q also clocks the next cell
Naqn q ab vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07  $ two fins, as Naqp
Nalpa alu q vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ slave keeper, holds ab while ck is low
Nalpb ab ck alu vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ slave keeper, on while ck is low
Nalnb ab ckb ald vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ slave keeper, on while ck is low
Nalna ald q vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ slave keeper, holds ab while ck is low

* end-of-cycle chain
* end_out is high while this cell and every later one sit at zero. The chain starts at the
* last cell, so in the first cell only A's own edge goes through the final gate.
NGepa endb end_in vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ end_in input of the end-of-cycle nand
NGepb endb ab vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ ab input of the end-of-cycle nand
NGena endb end_in Gex vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ with NGenb, pulls endb low while end_in and ab are high
NGenb Gex ab vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ in series with NGena
NIep end_out endb vdd vdd pmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07  $ two fins, because in the first cell this is end1, which clocks every C flop and the resync
NIen end_out endb vss vss nmos_lvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07  $ two fins, as NIep

* B flop, set on the wrap edge when the strobe loaded a one
* B's input is gated by end_out rather than B clearing C as in Chen and Wu, so B can only
* fire on the wrap edge and no asynchronous clear races the strobe.
NGbpa Gbx cb vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ with NGbpb, raises bd while C holds a one (cb low)
NGbpb bd endb Gbx vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ and while end_out is high (endb low)
NGbna bd cb vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ pulls bd low while C holds a zero
NGbnb bd endb vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ pulls bd low outside the wrap
Nbin bm ckb bd vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ master pass gate, takes bd while ck is low
Nbip bm ck bd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ pmos half of the master pass gate
Nbmp bmb bm vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ bmb drives the slave pass gate and the master keeper
Nbmn bmb bm vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ as Nbmp
Nbkpa bku bmb vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ master keeper, holds bm while ck is high
Nbkpb bm ckb bku vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ master keeper, on while ck is high
Nbknb bm ck bkd vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ master keeper, on while ck is high
Nbkna bkd bmb vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ master keeper, holds bm while ck is high
Nbsn bb ck bmb vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ slave pass gate, passes bmb to bb while ck is high
Nbsp bb ckb bmb vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ pmos half of the slave pass gate
Nbqp b bb vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ b drives only the slave keeper
Nbqn b bb vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ as Nbqp
Nblpa blu b vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ slave keeper, holds bb while ck is low
Nblpb bb ck blu vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ slave keeper, on while ck is low
Nblnb bb ckb bld vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ slave keeper, on while ck is low
Nblna bld b vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ slave keeper, holds bb while ck is low

* C flop, takes mod on the rising edge of load
Ncin cm loadb mod vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ master pass gate, takes mod while load is low
Ncip cm load mod vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ pmos half of the master pass gate
Ncmp cmb cm vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ cmb drives the slave pass gate and the master keeper
Ncmn cmb cm vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ as Ncmp
Nckpa cku cmb vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ master keeper, holds cm while load is high
Nckpb cm loadb cku vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ master keeper, on while load is high
Ncknb cm load ckd vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ master keeper, on while load is high
Nckna ckd cmb vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ master keeper, holds cm while load is high
Ncsn cb load cmb vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ slave pass gate, passes cmb to cb while load is high
Ncsp cb loadb cmb vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ pmos half of the slave pass gate
Ncqp c cb vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ c drives only the slave keeper
Ncqn c cb vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ as Ncqp
Nclpa clu c vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ slave keeper, holds cb while load is low
Nclpb cb load clu vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ slave keeper, on while load is low
Nclnb cb loadb cld vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ slave keeper, on while load is low
Nclna cld c vss vss nmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07  $ slave keeper, holds cb while load is low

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
