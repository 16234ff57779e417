* quollsynth bang-bang sampler
.subckt qs_sampler vdd vss ref div early
* reference delays
* The clock to the read flop copies the edge flop's clock-to-output path, so the read point
* follows it over corners, and the clear comes three steps later so it never races the read.
Nrap0 rd1 ref vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ replica of the edge flop input gate
Nrap1 rd1 vdd vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ replica of the edge flop input gate
Nrap2 rd1 vdd vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ replica of the edge flop input gate
Nran0 rd1 ref rax0 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ replica of the edge flop input gate
Nran1 rax0 vdd rax1 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ replica of the edge flop input gate
Nran2 rax1 vdd vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ replica of the edge flop input gate
Nrbp0 rd2 rd1 vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ replica of the edge flop output gate
Nrbp1 rd2 vdd vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ replica of the edge flop output gate
Nrbn0 rd2 rd1 rbx0 vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ replica of the edge flop output gate
Nrbn1 rbx0 vdd vss vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ replica of the edge flop output gate
Nk0p r1 rd2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ minimum lvt delay step
Nk0n r1 rd2 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ minimum lvt delay step
* Gate load on r1: it moves the read and the clear later, which centres the switch point on
* the pump's zero-charge point over the spur bench's eight seeds at every corner. Fanout +7.5
* of a minimum inverter in the lvt fanout table. With 13 fins seed 1 at ss sat at -10.4 ps,
* with 17 seed 5 at ff at +9.7 ps (spur bench with the buffered slave, schematic).
Nd1n vss r1 vss vss nmos_lvt l=20n nfin=15 asej=1.377e-14 adej=1.377e-14 psej=8.780e-07 pdej=8.780e-07 $ 15 fins with its pair: fanout +7.5, centres R6's offsets over corners and seeds
Nd1p vdd r1 vdd vdd pmos_lvt l=20n nfin=15 asej=1.377e-14 adej=1.377e-14 psej=8.780e-07 pdej=8.780e-07 $ 15 fins with its pair: fanout +7.5, centres R6's offsets over corners and seeds
Nk1p r2 r1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ minimum lvt delay step
Nk1n r2 r1 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ minimum lvt delay step
Nk2p r3 r2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ minimum lvt delay step
Nk2n r3 r2 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ minimum lvt delay step
Nk3p r4 r3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ minimum lvt delay step
Nk3n r4 r3 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ minimum lvt delay step
Nk4p r5 r4 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ minimum lvt delay step
Nk4n r5 r4 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ minimum lvt delay step
Nk5p r6 r5 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ minimum lvt delay step
Nk5n r6 r5 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ minimum lvt delay step
Nk6p r7 r6 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ minimum lvt delay step
Nk6n r7 r6 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ minimum lvt delay step
* div edge flop, held clear while ref is high
Na1p0 a1 a4 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ same cell as the detector flop
Na1p1 a1 a2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ same cell as the detector flop
Na1n0 a1 a4 a1x0 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ same cell as the detector flop
Na1n1 a1x0 a2 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ same cell as the detector flop
Na2p0 a2 a1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ same cell as the detector flop
Na2p1 a2 r7 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ same cell as the detector flop
Na2p2 a2 div vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ same cell as the detector flop
Na2n0 a2 a1 a2x0 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ same cell as the detector flop
Na2n1 a2x0 r7 a2x1 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ same cell as the detector flop
Na2n2 a2x1 div vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ same cell as the detector flop
Na3p0 a3 a2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ same cell as the detector flop
Na3p1 a3 div vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ same cell as the detector flop
Na3p2 a3 a4 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ same cell as the detector flop
Na3n0 a3 a2 a3x0 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ same cell as the detector flop
Na3n1 a3x0 div a3x1 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ same cell as the detector flop
Na3n2 a3x1 a4 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ same cell as the detector flop
Na4p0 a4 a3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ same cell as the detector flop
Na4p1 a4 r7 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ same cell as the detector flop
Na4n0 a4 a3 a4x0 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ same cell as the detector flop
Na4n1 a4x0 r7 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ same cell as the detector flop
Naqp0 seen a2 vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ same cell as the detector flop
Naqp1 seen seenb vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ same cell as the detector flop
Naqn0 seen a2 aqx0 vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ same cell as the detector flop
Naqn1 aqx0 seenb vss vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ same cell as the detector flop
Naqbp0 seenb seen vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ same cell as the detector flop
Naqbp1 seenb r7 vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ same cell as the detector flop
Naqbp2 seenb a3 vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ same cell as the detector flop
Naqbn0 seenb seen aqbx0 vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ same cell as the detector flop
Naqbn1 aqbx0 r7 aqbx1 vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ same cell as the detector flop
Naqbn2 aqbx1 a3 vss vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ same cell as the detector flop

* master-slave flop on the delayed reference
Ntan m1 r3 seen vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ minimum pass gate
Ntap m1 r4 seen vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ minimum pass gate
Nm1p m2 m1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ regenerates with the weak feedback inverter
Nm1n m2 m1 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ regenerates with the weak feedback inverter
Nm2p m3 m2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ weak feedback, the pass gate overrides it
Nm2n m3 m2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ weak feedback, the pass gate overrides it
Ntbn m1 r4 m3 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ minimum pass gate
Ntbp m1 r3 m3 vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ minimum pass gate
* The slave samples a buffer of the master, not the master's own node: on m2 its pass gate
* let the slave's stored charge kick the master back to the last decision while the master
* was still resolving, a hysteresis of about 6 ps at ss (design failure "Sampler keeps its last
* decision").
Nmbp mb m2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ minimum lvt buffer, isolates the master
Nmbn mb m2 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ minimum lvt buffer, isolates the master
Ntcn s1 r4 mb vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ minimum pass gate
Ntcp s1 r3 mb vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ minimum pass gate
Ns1p s2 s1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ regenerates with the weak feedback inverter
Ns1n s2 s1 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ regenerates with the weak feedback inverter
Ns2p s3 s2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ weak feedback, the pass gate overrides it
Ns2n s3 s2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ weak feedback, the pass gate overrides it
Ntdn s1 r3 s3 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ minimum pass gate
Ntdp s1 r4 s3 vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ minimum pass gate
Nop early s2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ drives a logic input, from the slave's strong node
Non early s2 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ drives a logic input, from the slave's strong node

Ca1 a1 vss {cwire}
Ca1x0 a1x0 vss {cwire}
Ca2 a2 vss {cwire}
Ca2x0 a2x0 vss {cwire}
Ca2x1 a2x1 vss {cwire}
Ca3 a3 vss {cwire}
Ca3x0 a3x0 vss {cwire}
Ca3x1 a3x1 vss {cwire}
Ca4 a4 vss {cwire}
Ca4x0 a4x0 vss {cwire}
Caqbx0 aqbx0 vss {cwire}
Caqbx1 aqbx1 vss {cwire}
Caqx0 aqx0 vss {cwire}
Cearly early vss {cwire}
Cm1 m1 vss {cwire}
Cm2 m2 vss {cwire}
Cm3 m3 vss {cwire}
Cmb mb vss {cwire}
Cr1 r1 vss {cwire}
Cr2 r2 vss {cwire}
Cr3 r3 vss {cwire}
Cr4 r4 vss {cwire}
Cr5 r5 vss {cwire}
Cr6 r6 vss {cwire}
Cr7 r7 vss {cwire}
Crax0 rax0 vss {cwire}
Crax1 rax1 vss {cwire}
Crbx0 rbx0 vss {cwire}
Crd1 rd1 vss {cwire}
Crd2 rd2 vss {cwire}
Cs1 s1 vss {cwire}
Cs2 s2 vss {cwire}
Cs3 s3 vss {cwire}
Cseen seen vss {cwire}
Cseenb seenb vss {cwire}
.ends qs_sampler
