* quollsynth charge pump
.subckt qs_pump vdd vss up upb dn dnb nbias pbias t0 t1 t2 t3 t4 en preset out c1
* control inverters
Nienp enb en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ minimum, static control
Nienn enb en vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ minimum, static control
Nit0p t0b t0 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ minimum, static control
Nit0n t0b t0 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ minimum, static control
Nit1p t1b t1 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ minimum, static control
Nit1n t1b t1 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ minimum, static control
Nit2p t2b t2 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ minimum, static control
Nit2n t2b t2 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ minimum, static control
Nit3p t3b t3 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ minimum, static control
Nit3n t3b t3 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ minimum, static control
Nit4p t4b t4 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ minimum, static control
Nit4n t4b t4 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ minimum, static control
Nipresetp presetb preset vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ minimum, static control
Nipresetn presetb preset vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ minimum, static control

* enable on the bias lines
Ngen nbias en nbe vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ gate line only, no DC current
Ngep nbias enb nbe vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ gate line only, no DC current
Ngeo nbe enb vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ holds the sink gates off
Nhen pbias en pbe vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ gate line only, no DC current
Nhep pbias enb pbe vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ gate line only, no DC current
Nheo pbe en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ holds the source gates off

* trim gates
Ng0n nbe t0 nb0 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ gate line only
Ng0p nbe t0b nb0 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ gate line only
Ng0o nb0 t0b vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ holds the group off
Nh0n pbe t0 pb0 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ gate line only
Nh0p pbe t0b pb0 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ gate line only
Nh0o pb0 t0 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ holds the group off
Ng1n nbe t1 nb1 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ gate line only
Ng1p nbe t1b nb1 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ gate line only
Ng1o nb1 t1b vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ holds the group off
Nh1n pbe t1 pb1 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ gate line only
Nh1p pbe t1b pb1 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ gate line only
Nh1o pb1 t1 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ holds the group off
Ng2n nbe t2 nb2 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ gate line only
Ng2p nbe t2b nb2 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ gate line only
Ng2o nb2 t2b vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ holds the group off
Nh2n pbe t2 pb2 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ gate line only
Nh2p pbe t2b pb2 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ gate line only
Nh2o pb2 t2 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ holds the group off
Ng3n nbe t3 nb3 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ gate line only
Ng3p nbe t3b nb3 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ gate line only
Ng3o nb3 t3b vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ holds the group off
Nh3n pbe t3 pb3 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ gate line only
Nh3p pbe t3b pb3 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ gate line only
Nh3o pb3 t3 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ holds the group off
Ng4n nbe t4 nb4 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ gate line only
Ng4p nbe t4b nb4 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ gate line only
Ng4o nb4 t4b vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ holds the group off
Nh4n pbe t4 pb4 vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ gate line only
Nh4p pbe t4b pb4 vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ gate line only
Nh4o pb4 t4 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ holds the group off

* sink and source units
Nsfl nsf nbias vss vss nmos_rvt l=40n nfin=24 asej=2.2e-14 adej=2.2e-14 psej=1.36e-06 pdej=1.36e-06 $ 8 units of 3 fins, always on
Nsfu ns nbe nsf vss nmos_rvt l=40n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=3.52e-06 pdej=3.52e-06 $ 8 units of 8 fins, self-cascode with the device below
Ncfl psf pbias vdd vdd pmos_rvt l=40n nfin=24 asej=2.2e-14 adej=2.2e-14 psej=1.36e-06 pdej=1.36e-06 $ 8 units of 3 fins, always on
Ncfu ps pbe psf vdd pmos_rvt l=40n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=3.52e-06 pdej=3.52e-06 $ 8 units of 8 fins, self-cascode with the device above
Ns0l ns0 nbias vss vss nmos_rvt l=40n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07 $ 1 unit of 3 fins, always on
Ns0u ns nb0 ns0 vss nmos_rvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07 $ 1 unit of 8 fins, self-cascode with the device below
Nc0l ps0 pbias vdd vdd pmos_rvt l=40n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=2.3e-07 pdej=2.3e-07 $ 1 unit of 3 fins, always on
Nc0u ps pb0 ps0 vdd pmos_rvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07 $ 1 unit of 8 fins, self-cascode with the device above
Ns1l ns1 nbias vss vss nmos_rvt l=40n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=3.92e-07 pdej=3.92e-07 $ 2 units of 3 fins, always on
Ns1u ns nb1 ns1 vss nmos_rvt l=40n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-07 pdej=9.32e-07 $ 2 units of 8 fins, self-cascode with the device below
Nc1l ps1 pbias vdd vdd pmos_rvt l=40n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=3.92e-07 pdej=3.92e-07 $ 2 units of 3 fins, always on
Nc1u ps pb1 ps1 vdd pmos_rvt l=40n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-07 pdej=9.32e-07 $ 2 units of 8 fins, self-cascode with the device above
Ns2l ns2 nbias vss vss nmos_rvt l=40n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=7.16e-07 pdej=7.16e-07 $ 4 units of 3 fins, always on
Ns2u ns nb2 ns2 vss nmos_rvt l=40n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=1.8e-06 pdej=1.8e-06 $ 4 units of 8 fins, self-cascode with the device below
Nc2l ps2 pbias vdd vdd pmos_rvt l=40n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=7.16e-07 pdej=7.16e-07 $ 4 units of 3 fins, always on
Nc2u ps pb2 ps2 vdd pmos_rvt l=40n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=1.8e-06 pdej=1.8e-06 $ 4 units of 8 fins, self-cascode with the device above
Ns3l ns3 nbias vss vss nmos_rvt l=40n nfin=24 asej=2.2e-14 adej=2.2e-14 psej=1.36e-06 pdej=1.36e-06 $ 8 units of 3 fins, always on
Ns3u ns nb3 ns3 vss nmos_rvt l=40n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=3.52e-06 pdej=3.52e-06 $ 8 units of 8 fins, self-cascode with the device below
Nc3l ps3 pbias vdd vdd pmos_rvt l=40n nfin=24 asej=2.2e-14 adej=2.2e-14 psej=1.36e-06 pdej=1.36e-06 $ 8 units of 3 fins, always on
Nc3u ps pb3 ps3 vdd pmos_rvt l=40n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=3.52e-06 pdej=3.52e-06 $ 8 units of 8 fins, self-cascode with the device above
Ns4l ns4 nbias vss vss nmos_rvt l=40n nfin=48 asej=4.41e-14 adej=4.41e-14 psej=2.66e-06 pdej=2.66e-06 $ 16 units of 3 fins, always on
Ns4u ns nb4 ns4 vss nmos_rvt l=40n nfin=128 asej=1.18e-13 adej=1.18e-13 psej=6.98e-06 pdej=6.98e-06 $ 16 units of 8 fins, self-cascode with the device below
Nc4l ps4 pbias vdd vdd pmos_rvt l=40n nfin=48 asej=4.41e-14 adej=4.41e-14 psej=2.66e-06 pdej=2.66e-06 $ 16 units of 3 fins, always on
Nc4u ps pb4 ps4 vdd pmos_rvt l=40n nfin=128 asej=1.18e-13 adej=1.18e-13 psej=6.98e-06 pdej=6.98e-06 $ 16 units of 8 fins, self-cascode with the device above

* steering
Nwu out upb ps vdd pmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-07 pdej=9.32e-07 $ 16 fins keep the window edge within 10 mV of the bare source
Nwud dump up ps vdd pmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-07 pdej=9.32e-07 $ matches the output switch
Nwd out dn ns vss nmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-07 pdej=9.32e-07 $ 16 fins keep the window edge within 10 mV of the bare sink
Nwdd dump dnb ns vss nmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-07 pdej=9.32e-07 $ matches the output switch

* dump buffer, n and p input followers in parallel
Nant ant nbias vss vss nmos_rvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07 $ 10 uA tail, covers the up-down mismatch at code 31
Nana ana out ant vss nmos_slvt l=40n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ slvt for the lowest common mode, 40n for gain
Nanb dump dump ant vss nmos_slvt l=40n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ pair of the device above
Nanl ana ana vdd vdd pmos_rvt l=40n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ mirror load, 40n for gain
Nanm dump ana vdd vdd pmos_rvt l=40n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ mirror load, 40n for gain
Napt apt pbias vdd vdd pmos_rvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07 $ 10 uA tail, covers the up-down mismatch at code 31
Napa apa out apt vdd pmos_slvt l=40n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ slvt for the highest common mode, 40n for gain
Napb dump dump apt vdd pmos_slvt l=40n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ pair of the device above
Napl apa apa vss vss nmos_rvt l=40n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ mirror load, 40n for gain
Napm dump apa vss vss nmos_rvt l=40n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ mirror load, 40n for gain
* The hold capacitor takes the full current of one side while the other is switched to out.
Chold dump vss {1p*cscale}

* preset divider
Npru prt presetb vdd vdd pmos_rvt l=20n nfin=128 asej=1.18e-13 adej=1.18e-13 psej=6.98e-06 pdej=6.98e-06 $ rvt for low leakage when off, 128 fins keep the preset under 200 ohm at ss
Nprd prb preset vss vss nmos_rvt l=20n nfin=128 asej=1.18e-13 adej=1.18e-13 psej=6.98e-06 pdej=6.98e-06 $ rvt for low leakage when off, 128 fins keep the preset under 200 ohm at ss
Rpt prt c1 {180*rscale}
Rpb c1 prb {180*rscale}

Cana ana vss {cwire}
Cant ant vss {cwire}
Capa apa vss {cwire}
Capt apt vss {cwire}
Cdump dump vss {cwire}
Cenb enb vss {cwire}
Cnb0 nb0 vss {cwire}
Cnb1 nb1 vss {cwire}
Cnb2 nb2 vss {cwire}
Cnb3 nb3 vss {cwire}
Cnb4 nb4 vss {cwire}
Cnbe nbe vss {cwire}
Cns ns vss {cwire}
Cns0 ns0 vss {cwire}
Cns1 ns1 vss {cwire}
Cns2 ns2 vss {cwire}
Cns3 ns3 vss {cwire}
Cns4 ns4 vss {cwire}
Cnsf nsf vss {cwire}
Cout out vss {cwire}
Cpb0 pb0 vss {cwire}
Cpb1 pb1 vss {cwire}
Cpb2 pb2 vss {cwire}
Cpb3 pb3 vss {cwire}
Cpb4 pb4 vss {cwire}
Cpbe pbe vss {cwire}
Cprb prb vss {cwire}
Cpresetb presetb vss {cwire}
Cprt prt vss {cwire}
Cps ps vss {cwire}
Cps0 ps0 vss {cwire}
Cps1 ps1 vss {cwire}
Cps2 ps2 vss {cwire}
Cps3 ps3 vss {cwire}
Cps4 ps4 vss {cwire}
Cpsf psf vss {cwire}
Ct0b t0b vss {cwire}
Ct1b t1b vss {cwire}
Ct2b t2b vss {cwire}
Ct3b t3b vss {cwire}
Ct4b t4b vss {cwire}
.ends qs_pump
