* quollsynth ring bias line, a filtered copy of the bias core that only the ring sees
.subckt qs_ringbias vdd vss pd preset pbias rbias

* copy of eight pbias units into its own diode, both drawn as eight instances so their
* offsets average; the stacks' inner nodes are shared diffusion and carry no wire load
Ncopy1a c1a pbias vdd vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ one pbias unit, about 2.6 uA at tt; pmos_rvt l=40n x3 stack at 1.3 uA/fin: 10.5 /V (tt table)
Ncopy1b c1b pbias c1a vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Ncopy1c diode pbias c1b vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Ncopy2a c2a pbias vdd vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ as Ncopy1a
Ncopy2b c2b pbias c2a vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Ncopy2c diode pbias c2b vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Ncopy3a c3a pbias vdd vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ as Ncopy1a
Ncopy3b c3b pbias c3a vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Ncopy3c diode pbias c3b vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Ncopy4a c4a pbias vdd vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ as Ncopy1a
Ncopy4b c4b pbias c4a vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Ncopy4c diode pbias c4b vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Ncopy5a c5a pbias vdd vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ as Ncopy1a
Ncopy5b c5b pbias c5a vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Ncopy5c diode pbias c5b vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Ncopy6a c6a pbias vdd vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ as Ncopy1a
Ncopy6b c6b pbias c6a vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Ncopy6c diode pbias c6b vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Ncopy7a c7a pbias vdd vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ as Ncopy1a
Ncopy7b c7b pbias c7a vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Ncopy7c diode pbias c7b vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Ncopy8a c8a pbias vdd vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ as Ncopy1a
Ncopy8b c8b pbias c8a vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Ncopy8c diode pbias c8b vdd pmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
* The diode runs at high gm/ID on purpose: a copy error reaches the fixed share scaled by the
* ratio of their gm/ID (9 against 22), while the diode's own offset moves rbias one for one
* whatever its gm/ID.
Ndiode1 diode diode vss vss nmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7 $ rbias near 0.36 V, where the ring's slvt fixed share runs at 9 uA/fin. nmos_rvt l=40n at 1.3 uA/fin: 22 /V (tt table)
Ndiode2 diode diode vss vss nmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7 $ as Ndiode1
Ndiode3 diode diode vss vss nmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7 $ as Ndiode1
Ndiode4 diode diode vss vss nmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7 $ as Ndiode1
Ndiode5 diode diode vss vss nmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7 $ as Ndiode1
Ndiode6 diode diode vss vss nmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7 $ as Ndiode1
Ndiode7 diode diode vss vss nmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7 $ as Ndiode1
Ndiode8 diode diode vss vss nmos_rvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7 $ as Ndiode1

* filter, corner near 160 kHz
Rfilt diode rbias {500k*rscale}
Cfilt rbias vss {2p*cscale}

* bypass while preset is high
Npinv presetb preset vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7 $ minimum inverter
Nninv presetb preset vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7 $ minimum inverter
Nbyn diode preset rbias vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ slvt pair, so the switch still conducts near 0.35 V
Nbyp diode presetb rbias vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ as Nbyn, its charge cancels Nbyn's when preset falls

* power-down
* No pull-down sits on rbias itself because its leakage through Rfilt moved rbias by 0.16 mV
* at ss, about 5 MHz of ring frequency.
Noffd diode pd vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7 $ the filter empties through Rfilt, or at once with preset high

Cdiode diode vss {cwire}
Crbias rbias vss {cwire}
Cpresetb presetb vss {cwire}
.ends qs_ringbias
