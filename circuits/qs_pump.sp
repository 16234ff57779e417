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

* sink and source units, x3 stacks of one or two units each
* The top device of each stack is also its trim switch. A group of equal stacks is drawn as
* one stack with m. An instance costs the same at every time point whether it switches or
* not, and the mismatch decks give it the offset of that many devices in parallel.
* stack inner nodes are shared diffusion and carry no wire load
Nsfa nsf_a nbias vss vss nmos_lvt l=40n nfin=2 m=4 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ fixed 8 units as 4 stacks of 2, nmos_lvt l=40n x3 stack at 2.5 uA/fin: 10.4 /V (tt table); m=4 for one evaluation a time point and the offset of four in parallel
Nsfb nsf_b nbias nsf_a vss nmos_lvt l=40n nfin=2 m=4 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nsfc ns nbe nsf_b vss nmos_lvt l=40n nfin=2 m=4 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Ncfa psf_a pbias vdd vdd pmos_rvt l=40n nfin=4 m=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ fixed 8 units as 4 stacks of 2, pmos_rvt l=40n x3 stack at 1.25 uA/fin: 10.7 /V (tt table); m=4 as Nsfa
Ncfb psf_b pbias psf_a vdd pmos_rvt l=40n nfin=4 m=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Ncfc ps pbe psf_b vdd pmos_rvt l=40n nfin=4 m=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Ns01a ns0_1a nbias vss vss nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ t0 with 1 unit, nmos_lvt l=40n x3 stack at 2.5 uA/fin: 10.4 /V (tt table)
Ns01b ns0_1b nbias ns0_1a vss nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Ns01c ns nb0 ns0_1b vss nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nc01a ps0_1a pbias vdd vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ t0 with 1 unit, pmos_rvt l=40n x3 stack at 1.25 uA/fin: 10.7 /V (tt table)
Nc01b ps0_1b pbias ps0_1a vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nc01c ps pb0 ps0_1b vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Ns11a ns1_1a nbias vss vss nmos_lvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ t1 with 2 units, nmos_lvt l=40n x3 stack at 2.5 uA/fin: 10.4 /V (tt table)
Ns11b ns1_1b nbias ns1_1a vss nmos_lvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Ns11c ns nb1 ns1_1b vss nmos_lvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nc11a ps1_1a pbias vdd vdd pmos_rvt l=40n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ t1 with 2 units, pmos_rvt l=40n x3 stack at 1.25 uA/fin: 10.7 /V (tt table)
Nc11b ps1_1b pbias ps1_1a vdd pmos_rvt l=40n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nc11c ps pb1 ps1_1b vdd pmos_rvt l=40n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Ns2a ns2_a nbias vss vss nmos_lvt l=40n nfin=2 m=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ t2 with 4 units as 2 stacks of 2, nmos_lvt l=40n x3 stack at 2.5 uA/fin: 10.4 /V (tt table); m=2 as Nsfa
Ns2b ns2_b nbias ns2_a vss nmos_lvt l=40n nfin=2 m=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Ns2c ns nb2 ns2_b vss nmos_lvt l=40n nfin=2 m=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nc2a ps2_a pbias vdd vdd pmos_rvt l=40n nfin=4 m=2 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ t2 with 4 units as 2 stacks of 2, pmos_rvt l=40n x3 stack at 1.25 uA/fin: 10.7 /V (tt table); m=2 as Nsfa
Nc2b ps2_b pbias ps2_a vdd pmos_rvt l=40n nfin=4 m=2 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nc2c ps pb2 ps2_b vdd pmos_rvt l=40n nfin=4 m=2 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Ns3a ns3_a nbias vss vss nmos_lvt l=40n nfin=2 m=4 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ t3 with 8 units as 4 stacks of 2, nmos_lvt l=40n x3 stack at 2.5 uA/fin: 10.4 /V (tt table); m=4 as Nsfa
Ns3b ns3_b nbias ns3_a vss nmos_lvt l=40n nfin=2 m=4 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Ns3c ns nb3 ns3_b vss nmos_lvt l=40n nfin=2 m=4 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nc3a ps3_a pbias vdd vdd pmos_rvt l=40n nfin=4 m=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ t3 with 8 units as 4 stacks of 2, pmos_rvt l=40n x3 stack at 1.25 uA/fin: 10.7 /V (tt table); m=4 as Nsfa
Nc3b ps3_b pbias ps3_a vdd pmos_rvt l=40n nfin=4 m=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nc3c ps pb3 ps3_b vdd pmos_rvt l=40n nfin=4 m=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Ns4a ns4_a nbias vss vss nmos_lvt l=40n nfin=2 m=8 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ t4 with 16 units as 8 stacks of 2, nmos_lvt l=40n x3 stack at 2.5 uA/fin: 10.4 /V (tt table); m=8 as Nsfa
Ns4b ns4_b nbias ns4_a vss nmos_lvt l=40n nfin=2 m=8 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Ns4c ns nb4 ns4_b vss nmos_lvt l=40n nfin=2 m=8 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Nc4a ps4_a pbias vdd vdd pmos_rvt l=40n nfin=4 m=8 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ t4 with 16 units as 8 stacks of 2, pmos_rvt l=40n x3 stack at 1.25 uA/fin: 10.7 /V (tt table); m=8 as Nsfa
Nc4b ps4_b pbias ps4_a vdd pmos_rvt l=40n nfin=4 m=8 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07
Nc4c ps pb4 ps4_b vdd pmos_rvt l=40n nfin=4 m=8 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07

* steering
Nwu out upb ps vdd pmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-07 pdej=9.32e-07 $ 16 fins keep the window edge within 10 mV of the bare source
Nwud dump up ps vdd pmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-07 pdej=9.32e-07 $ matches the output switch
Nwd out dn ns vss nmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-07 pdej=9.32e-07 $ 16 fins keep the window edge within 10 mV of the bare sink
Nwdd dump dnb ns vss nmos_slvt l=20n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=9.32e-07 pdej=9.32e-07 $ matches the output switch

* dump buffer, n and p input followers in parallel
* Each tail is one x3 stack of 32 units (80 uA), so that dump still follows out
* while acquisition or a trim probe holds one side on at the highest trimmed code (21).
Nant1a ant_1a nbias vss vss nmos_lvt l=40n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=1.8e-06 pdej=1.8e-06 $ nmos_lvt l=40n x3 stack at 2.5 uA/fin: 10.4 /V (tt table)
Nant1b ant_1b nbias ant_1a vss nmos_lvt l=40n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=1.8e-06 pdej=1.8e-06
Nant1c ant nbias ant_1b vss nmos_lvt l=40n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=1.8e-06 pdej=1.8e-06
Nana ana out ant vss nmos_slvt l=40n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=1.8e-06 pdej=1.8e-06 $ slvt for the lowest common mode, 40n for gain
Nanb dump dump ant vss nmos_slvt l=40n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=1.8e-06 pdej=1.8e-06 $ pair of the device above
Nanl ana ana vdd vdd pmos_rvt l=40n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=1.8e-06 pdej=1.8e-06 $ mirror load, 40n for gain
Nanm dump ana vdd vdd pmos_rvt l=40n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=1.8e-06 pdej=1.8e-06 $ mirror load, 40n for gain
Napt1a apt_1a pbias vdd vdd pmos_rvt l=40n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=3.52e-06 pdej=3.52e-06 $ pmos_rvt l=40n x3 stack at 1.25 uA/fin: 10.7 /V (tt table)
Napt1b apt_1b pbias apt_1a vdd pmos_rvt l=40n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=3.52e-06 pdej=3.52e-06
Napt1c apt pbias apt_1b vdd pmos_rvt l=40n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=3.52e-06 pdej=3.52e-06
Napa apa out apt vdd pmos_slvt l=40n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=1.8e-06 pdej=1.8e-06 $ slvt for the highest common mode, 40n for gain
Napb dump dump apt vdd pmos_slvt l=40n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=1.8e-06 pdej=1.8e-06 $ pair of the device above
Napl apa apa vss vss nmos_rvt l=40n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=1.8e-06 pdej=1.8e-06 $ mirror load, 40n for gain
Napm dump apa vss vss nmos_rvt l=40n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=1.8e-06 pdej=1.8e-06 $ mirror load, 40n for gain
* The hold capacitor takes the full current of one side while the other is switched to out.
Chold dump vss {1p*cscale}

* preset divider
* Each switch is a stack of two whose middle is held at dump while the preset is off, so
* the device next to c1 sees only the few mV between dump and c1 and hardly leaks.
Npru1 prtm presetb vdd vdd pmos_rvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=1.39e-05 pdej=1.39e-05 $ rvt for low leakage when off
Npru2 prt presetb prtm vdd pmos_rvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=1.39e-05 pdej=1.39e-05
Nprd1 prbm preset vss vss nmos_rvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=1.39e-05 pdej=1.39e-05 $ rvt for low leakage when off
Nprd2 prb preset prbm vss nmos_rvt l=20n nfin=256 asej=2.35e-13 adej=2.35e-13 psej=1.39e-05 pdej=1.39e-05
Ngdt prtm presetb dump vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ guard, takes the outer device's leakage
Ngdb prbm presetb dump vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ guard, takes the outer device's leakage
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
Ct0b t0b vss {cwire}
Ct1b t1b vss {cwire}
Ct2b t2b vss {cwire}
Ct3b t3b vss {cwire}
Ct4b t4b vss {cwire}
Cprtm prtm vss {cwire}
Cprbm prbm vss {cwire}
.ends qs_pump
