* quollsynth beta-multiplier bias
.subckt qs_bias vdd vss pd nbias pbias

* core, 20 uA a branch
* Every leg is eight parallel x3 stacks drawn as one stack with m=8. An instance costs the
* same at every time point whether it switches or not, so the array is one instance, and the
* mismatch decks give it the offset of eight devices in parallel.
* stack inner nodes are shared diffusion and carry no wire load
Nn1a n1a nbias vss vss nmos_lvt l=40n nfin=1 m=8 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 $ nmos_lvt l=40n x3 stack at 2.5 uA/fin: 10.4 /V (tt table), eight 2.5 uA units; m=8 for one evaluation a time point and the offset of eight
Nn1b n1b nbias n1a vss nmos_lvt l=40n nfin=1 m=8 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn1c nbias nbias n1b vss nmos_lvt l=40n nfin=1 m=8 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Nn2a n2a nbias src vss nmos_lvt l=40n nfin=8 m=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07 $ K = 8, nmos_lvt l=40n x3 stack at 0.31 uA/fin: 24.5 /V (tt table); m=8 as Nn1a
Nn2b n2b nbias n2a vss nmos_lvt l=40n nfin=8 m=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Nn2c pbias nbias n2b vss nmos_lvt l=40n nfin=8 m=8 asej=7.34e-15 adej=7.34e-15 psej=5e-07 pdej=5e-07
Np2a p2a pbias vdd vdd pmos_rvt l=40n nfin=2 m=8 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ pmos_rvt l=40n x3 stack at 1.25 uA/fin: 10.7 /V (tt table), eight 2.5 uA units; m=8 as Nn1a
Np2b p2b pbias p2a vdd pmos_rvt l=40n nfin=2 m=8 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np2c pbias pbias p2b vdd pmos_rvt l=40n nfin=2 m=8 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np1a p1a pbias vdd vdd pmos_rvt l=40n nfin=2 m=8 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ matches Np2a, drain near the diode voltage; m=8 as Nn1a
Np1b p1b pbias p1a vdd pmos_rvt l=40n nfin=2 m=8 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Np1c nbias pbias p1b vdd pmos_rvt l=40n nfin=2 m=8 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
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
