* quollsynth ring bias line, a filtered copy of the bias core that only the ring sees
.subckt qs_ringbias vdd vss pd preset pbias rbias

* copy of 64 pbias units into its own diode, each side drawn as one instance with m=64
* An instance costs the same at every time point whether it switches or not, and the mismatch
* decks give it the offset of 64 devices in parallel. The stack's inner nodes are shared
* diffusion and carry no wire load.
* This one pair sets rbias both while preset is high and after it falls, so no offset of a
* second pair can step the line at hand-over. Its size is set by how fast it must charge Cfilt
* through the bypass, not by the current the ring needs.
Ncopya ca pbias vdd vdd pmos_rvt l=40n nfin=2 m=64 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07 $ 64 pbias units (about 170 uA at tt), enough to settle 12 pF in 153 ns at ss and -40 C
Ncopyb cb pbias ca vdd pmos_rvt l=40n nfin=2 m=64 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
Ncopyc diode pbias cb vdd pmos_rvt l=40n nfin=2 m=64 asej=1.84e-15 adej=1.84e-15 psej=1.76e-07 pdej=1.76e-07
* The diode runs at high gm/ID on purpose: a copy error reaches the fixed share scaled by the
* ratio of their gm/ID (9 against 22), while the diode's own offset moves rbias one for one
* whatever its gm/ID.
Ndiode diode diode vss vss nmos_rvt l=40n nfin=2 m=64 asej=1.84e-15 adej=1.84e-15 psej=1.76e-7 pdej=1.76e-7 $ same current density as the copy at 1.3 uA/fin, so rbias stays near 0.36 V

* filter, corner near 1.3 kHz
* Every node carries the solver's 10 Gohm shunt, and three sit at rbias's level (rbias and one
* inside each bypass device), so an operating point with preset low puts rbias 1.1 mV low
* through 10 Mohm. With a 1 Tohm shunt the real leakage moves it by less than 0.05 mV.
Rfilt diode rbias {10e6*rscale} $ noise above the corner goes as 1/(C sqrt(R)), so a large R keeps Cfilt and its charge small
Cfilt rbias vss {12p*cscale} $ ten times below the 500 kohm, 2 pF line at 100 kHz at ff, the corner that sat closest; MOM or MIM, because a thin-oxide MOS capacitor this size would drop 0.1 V or more across Rfilt

* bypass while preset is high
Npinv presetb preset vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7 $ minimum inverter
Nninv presetb preset vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7 $ minimum inverter
Nbyn diode preset rbias vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ small, because its gate leakage when off pulls rbias down through Rfilt
Nbyp diode presetb rbias vdd pmos_slvt l=20n nfin=8 m=8 asej=7.34e-15 adej=7.34e-15 psej=5.0e-7 pdej=5.0e-7 $ carries the line's charge; more fins leave more charge on rbias when preset falls

* power-down
* No pull-down sits on rbias itself because its leakage through Rfilt would move the line.
Noffd diode pd vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-7 pdej=1.22e-7 $ the filter empties through Rfilt, or at once with preset high

Cdiode diode vss {cwire}
Crbias rbias vss {cwire}
Cpresetb presetb vss {cwire}
.ends qs_ringbias
