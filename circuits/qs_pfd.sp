* quollsynth phase-frequency detector
.subckt qs_pfd vdd vss ref div up upb dn dnb
* ref flop, a D flop with D tied high, set by the rising edge of ref and cleared while rstb is low
* u1 = nand(u4, u2)
Nu1p0 u1 u4 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nu1p1 u1 u2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nu1n0 u1 u4 u1x0 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nu1n1 u1x0 u2 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
* u2 = nand(u1, rstb, ref), falls on the ref edge and sets qu
Nu2p0 u2 u1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nu2p1 u2 rstb vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nu2p2 u2 ref vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ ref input
Nu2n0 u2 u1 u2x0 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nu2n1 u2x0 rstb u2x1 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nu2n2 u2x1 ref vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ ref input
* u3 = nand(u2, ref, u4) stays low from a reset until ref falls, so one ref edge sets qu once
Nu3p0 u3 u2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nu3p1 u3 ref vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ ref input
Nu3p2 u3 u4 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nu3n0 u3 u2 u3x0 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nu3n1 u3x0 ref u3x1 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ ref input
Nu3n2 u3x1 u4 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
* u4 = nand(u3, rstb)
Nu4p0 u4 u3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nu4p1 u4 rstb vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nu4n0 u4 u3 u4x0 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nu4n1 u4x0 rstb vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
* output latch, qu = nand(u2, qub) and qub = nand(qu, rstb, u3)
Nuqp0 qu u2 vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins, qu drives the reset nand and both output paths
Nuqp1 qu qub vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nuqn0 qu u2 uqx0 vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nuqn1 uqx0 qub vss vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nuqbp0 qub qu vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins, on the path from rstb to qu
Nuqbp1 qub rstb vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nuqbp2 qub u3 vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nuqbn0 qub qu uqbx0 vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nuqbn1 uqbx0 rstb uqbx1 vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nuqbn2 uqbx1 u3 vss vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07

* div flop, as the ref flop
* d1 = nand(d4, d2)
Nd1p0 d1 d4 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nd1p1 d1 d2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nd1n0 d1 d4 d1x0 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nd1n1 d1x0 d2 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
* d2 = nand(d1, rstb, div), falls on the div edge and sets qd
Nd2p0 d2 d1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nd2p1 d2 rstb vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nd2p2 d2 div vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ div input
Nd2n0 d2 d1 d2x0 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nd2n1 d2x0 rstb d2x1 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nd2n2 d2x1 div vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ div input
* d3 = nand(d2, div, d4) stays low from a reset until div falls, so one div edge sets qd once
Nd3p0 d3 d2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nd3p1 d3 div vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ div input
Nd3p2 d3 d4 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nd3n0 d3 d2 d3x0 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nd3n1 d3x0 div d3x1 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ div input
Nd3n2 d3x1 d4 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
* d4 = nand(d3, rstb)
Nd4p0 d4 d3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nd4p1 d4 rstb vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nd4n0 d4 d3 d4x0 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nd4n1 d4x0 rstb vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
* output latch, qd = nand(d2, qdb) and qdb = nand(qd, rstb, d3)
Ndqp0 qd d2 vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins, qd drives the reset nand and both output paths
Ndqp1 qd qdb vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Ndqn0 qd d2 dqx0 vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Ndqn1 dqx0 qdb vss vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Ndqbp0 qdb qd vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins, on the path from rstb to qd
Ndqbp1 qdb rstb vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Ndqbp2 qdb d3 vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Ndqbn0 qdb qd dqbx0 vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Ndqbn1 dqbx0 rstb dqbx1 vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Ndqbn2 dqbx1 d3 vss vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07

* reset, rstb falls three gate delays after both flops are set
* rst0 = nand(qu, qd)
Nrp0 rst0 qu vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nrp1 rst0 qd vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nrn0 rst0 qu rx0 vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nrn1 rx0 qd vss vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nrd0p rst1 rst0 vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ rst1 = not rst0
Nrd0n rst1 rst0 vss vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nrd1p rstb rst1 vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins, rstb drives the six clear inputs
Nrd1n rstb rst1 vss vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07

* outputs, true and complement with equal delay
* up = qu through two inverters
Nou1p ua qu vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nou1n ua qu vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nou2p up ua vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins, drives a 16-fin pump switch in about 10 ps
Nou2n up ua vss vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
* upb = not qu through a pass gate and one inverter
Ntun ut vdd qu vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ always on, stands in for one inverter delay
Ntup ut vss qu vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nou3p upb ut vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ 4 fins, matches Nou2p
Nou3n upb ut vss vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
* dn and dnb, as up and upb
Nod1p da qd vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nod1n da qd vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nod2p dn da vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ as Nou2p
Nod2n dn da vss vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Ntdn dt vdd qd vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ always on, as Ntun
Ntdp dt vss qd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nod3p dnb dt vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ as Nou3p
Nod3n dnb dt vss vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07

Cd1 d1 vss {cwire}
Cd1x0 d1x0 vss {cwire}
Cd2 d2 vss {cwire}
Cd2x0 d2x0 vss {cwire}
Cd2x1 d2x1 vss {cwire}
Cd3 d3 vss {cwire}
Cd3x0 d3x0 vss {cwire}
Cd3x1 d3x1 vss {cwire}
Cd4 d4 vss {cwire}
Cd4x0 d4x0 vss {cwire}
Cda da vss {cwire}
Cdn dn vss {cwire}
Cdnb dnb vss {cwire}
Cdqbx0 dqbx0 vss {cwire}
Cdqbx1 dqbx1 vss {cwire}
Cdqx0 dqx0 vss {cwire}
Cdt dt vss {cwire}
Cqd qd vss {cwire}
Cqdb qdb vss {cwire}
Cqu qu vss {cwire}
Cqub qub vss {cwire}
Crst0 rst0 vss {cwire}
Crst1 rst1 vss {cwire}
Crstb rstb vss {cwire}
Crx0 rx0 vss {cwire}
Cu1 u1 vss {cwire}
Cu1x0 u1x0 vss {cwire}
Cu2 u2 vss {cwire}
Cu2x0 u2x0 vss {cwire}
Cu2x1 u2x1 vss {cwire}
Cu3 u3 vss {cwire}
Cu3x0 u3x0 vss {cwire}
Cu3x1 u3x1 vss {cwire}
Cu4 u4 vss {cwire}
Cu4x0 u4x0 vss {cwire}
Cua ua vss {cwire}
Cup up vss {cwire}
Cupb upb vss {cwire}
Cuqbx0 uqbx0 vss {cwire}
Cuqbx1 uqbx1 vss {cwire}
Cuqx0 uqx0 vss {cwire}
Cut ut vss {cwire}
.ends qs_pfd
