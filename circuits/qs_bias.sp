* quollsynth beta-multiplier bias
.subckt qs_bias vdd vss pd nbias pbias

* core, 10 uA a branch
Nn1 nbias nbias vss vss nmos_rvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5.00e-7 pdej=5.00e-7 $ four 2.5 uA reference units, so nbias is the unit gate voltage
Nn2 pbias nbias src vss nmos_rvt l=40n nfin=32 asej=2.94e-14 adej=2.94e-14 psej=1.80e-6 pdej=1.80e-6 $ K = 4, moderate inversion so the current is nearly PTAT
Np2 pbias pbias vdd vdd pmos_rvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5.00e-7 pdej=5.00e-7 $ four 2.5 uA units, so pbias is the unit gate voltage
Np1 nbias pbias vdd vdd pmos_rvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=5.00e-7 pdej=5.00e-7 $ matches Np2, drain near the diode voltage
Rs src vss {5.0k*rscale}

* decoupling
Cnb nbias vss {0.5p*cscale}
Cpb pbias vdd {0.5p*cscale}

* start-up
Npu1 pux pd vdd vdd pmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7 $ off in power-down
Npu2 kick nbias pux vdd pmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7 $ weak pull-up, loses to Nsn once nbias is up
Nsn kick nbias vss vss nmos_rvt l=40n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=2.84e-7 pdej=2.84e-7 $ about 5 uA at the operating nbias
Nkd kick pd vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7 $ holds the kick off in power-down
Nst pbias kick nbias vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7 $ pulls pbias down and nbias up from the zero-current state

* power-down
Npdi pdb pd vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7 $ minimum inverter
Nndi pdb pd vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7 $ minimum inverter
Nnoff nbias pd vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7 $ discharges 1 pF in a few ns
Npoff pbias pdb vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7 $ discharges 1 pF in a few ns

Cnbias nbias vss {cwire}
Cpbias pbias vss {cwire}
Csrc src vss {cwire}
Cpux pux vss {cwire}
Ckick kick vss {cwire}
Cpdb pdb vss {cwire}
.ends qs_bias
