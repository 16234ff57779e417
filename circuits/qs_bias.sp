* quollsynth beta-multiplier bias
.subckt qs_bias vdd vss pd nbias pbias

* core, 20 uA a branch
* Every leg is eight parallel x3 stacks, each on its own line, so that the per-device
* offsets average down like the fingers of a common-centroid array.
* stack inner nodes are shared diffusion and carry no wire load
Nn11a n1_1a nbias vss vss nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ nmos_lvt l=40n x3 stack at 2.5 uA/fin: 10.4 /V (tt table), one 2.5 uA unit
Nn11b n1_1b nbias n1_1a vss nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn11c nbias nbias n1_1b vss nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn12a n1_2a nbias vss vss nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn12b n1_2b nbias n1_2a vss nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn12c nbias nbias n1_2b vss nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn13a n1_3a nbias vss vss nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn13b n1_3b nbias n1_3a vss nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn13c nbias nbias n1_3b vss nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn14a n1_4a nbias vss vss nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn14b n1_4b nbias n1_4a vss nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn14c nbias nbias n1_4b vss nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn15a n1_5a nbias vss vss nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn15b n1_5b nbias n1_5a vss nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn15c nbias nbias n1_5b vss nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn16a n1_6a nbias vss vss nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn16b n1_6b nbias n1_6a vss nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn16c nbias nbias n1_6b vss nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn17a n1_7a nbias vss vss nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn17b n1_7b nbias n1_7a vss nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn17c nbias nbias n1_7b vss nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn18a n1_8a nbias vss vss nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn18b n1_8b nbias n1_8a vss nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn18c nbias nbias n1_8b vss nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn21a n2_1a nbias src vss nmos_lvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07 $ K = 8, nmos_lvt l=40n x3 stack at 0.31 uA/fin: 24.5 /V (tt table)
Nn21b n2_1b nbias n2_1a vss nmos_lvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nn21c pbias nbias n2_1b vss nmos_lvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nn22a n2_2a nbias src vss nmos_lvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nn22b n2_2b nbias n2_2a vss nmos_lvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nn22c pbias nbias n2_2b vss nmos_lvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nn23a n2_3a nbias src vss nmos_lvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nn23b n2_3b nbias n2_3a vss nmos_lvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nn23c pbias nbias n2_3b vss nmos_lvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nn24a n2_4a nbias src vss nmos_lvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nn24b n2_4b nbias n2_4a vss nmos_lvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nn24c pbias nbias n2_4b vss nmos_lvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nn25a n2_5a nbias src vss nmos_lvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nn25b n2_5b nbias n2_5a vss nmos_lvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nn25c pbias nbias n2_5b vss nmos_lvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nn26a n2_6a nbias src vss nmos_lvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nn26b n2_6b nbias n2_6a vss nmos_lvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nn26c pbias nbias n2_6b vss nmos_lvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nn27a n2_7a nbias src vss nmos_lvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nn27b n2_7b nbias n2_7a vss nmos_lvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nn27c pbias nbias n2_7b vss nmos_lvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nn28a n2_8a nbias src vss nmos_lvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nn28b n2_8b nbias n2_8a vss nmos_lvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nn28c pbias nbias n2_8b vss nmos_lvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Np21a p2_1a pbias vdd vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ pmos_rvt l=40n x3 stack at 1.25 uA/fin: 10.7 /V (tt table), one 2.5 uA unit
Np21b p2_1b pbias p2_1a vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np21c pbias pbias p2_1b vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np22a p2_2a pbias vdd vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np22b p2_2b pbias p2_2a vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np22c pbias pbias p2_2b vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np23a p2_3a pbias vdd vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np23b p2_3b pbias p2_3a vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np23c pbias pbias p2_3b vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np24a p2_4a pbias vdd vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np24b p2_4b pbias p2_4a vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np24c pbias pbias p2_4b vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np25a p2_5a pbias vdd vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np25b p2_5b pbias p2_5a vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np25c pbias pbias p2_5b vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np26a p2_6a pbias vdd vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np26b p2_6b pbias p2_6a vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np26c pbias pbias p2_6b vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np27a p2_7a pbias vdd vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np27b p2_7b pbias p2_7a vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np27c pbias pbias p2_7b vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np28a p2_8a pbias vdd vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np28b p2_8b pbias p2_8a vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np28c pbias pbias p2_8b vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np11a p1_1a pbias vdd vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ matches Np2, drain near the diode voltage
Np11b p1_1b pbias p1_1a vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np11c nbias pbias p1_1b vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np12a p1_2a pbias vdd vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np12b p1_2b pbias p1_2a vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np12c nbias pbias p1_2b vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np13a p1_3a pbias vdd vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np13b p1_3b pbias p1_3a vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np13c nbias pbias p1_3b vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np14a p1_4a pbias vdd vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np14b p1_4b pbias p1_4a vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np14c nbias pbias p1_4b vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np15a p1_5a pbias vdd vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np15b p1_5b pbias p1_5a vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np15c nbias pbias p1_5b vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np16a p1_6a pbias vdd vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np16b p1_6b pbias p1_6a vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np16c nbias pbias p1_6b vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np17a p1_7a pbias vdd vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np17b p1_7b pbias p1_7a vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np17c nbias pbias p1_7b vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np18a p1_8a pbias vdd vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np18b p1_8b pbias p1_8a vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np18c nbias pbias p1_8b vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Rs src vss {6.0k*rscale}

* decoupling
Cnb nbias vss {0.5p*cscale}
Cpb pbias vdd {0.5p*cscale}

* start-up
Npu1 pux pd vdd vdd pmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ off in power-down
Npu2 kick nbias pux vdd pmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ weak pull-up, loses to Nsn once nbias is up
Nsn kick nbias vss vss nmos_lvt l=40n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-07 pdej=2.84e-07 $ lvt and 4 fins keep the kick low down to nbias of 0.3 V at ff
Nkd kick pd vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ holds the kick off in power-down
Nst pbias kick nbias vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ pulls pbias down and nbias up from the zero-current state

* power-down
Npdi pdb pd vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ minimum inverter
Nndi pdb pd vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ minimum inverter
Nnoff nbias pd vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ discharges the 0.5 pF line in a few ns
Npoff pbias pdb vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ discharges the 0.5 pF line in a few ns

Cnbias nbias vss {cwire}
Cpbias pbias vss {cwire}
Csrc src vss {cwire}
Cpux pux vss {cwire}
Ckick kick vss {cwire}
Cpdb pdb vss {cwire}
.ends qs_bias
