* quollsynth ring bias line, a filtered copy of the bias core that only the ring sees
.subckt qs_ringbias vdd vss pd preset pbias rbias

* copy of eight pbias units into its own diode, each side drawn as one instance with m=8
* An instance costs the same at every time point whether it switches or not, and the mismatch
* decks give it the offset of eight devices in parallel. The stack's inner nodes are shared
* diffusion and carry no wire load.
Ncopya ca pbias vdd vdd pmos_rvt l=40n nfin=2 m=8 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ eight pbias units, about 2.6 uA each at tt; pmos_rvt l=40n x3 stack at 1.3 uA/fin: 10.5 /V (tt table); m=8 for one evaluation a time point and the offset of eight
Ncopyb cb pbias ca vdd pmos_rvt l=40n nfin=2 m=8 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Ncopyc diode pbias cb vdd pmos_rvt l=40n nfin=2 m=8 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
* The diode runs at high gm/ID on purpose: a copy error reaches the fixed share scaled by the
* ratio of their gm/ID (9 against 22), while the diode's own offset moves rbias one for one
* whatever its gm/ID.
Ndiode diode diode vss vss nmos_rvt l=40n nfin=2 m=8 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7 $ rbias near 0.36 V, where the ring's slvt fixed share runs at 9 uA/fin. nmos_rvt l=40n at 1.3 uA/fin: 22 /V (tt table); m=8 as Ncopya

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
