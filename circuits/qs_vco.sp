* quollsynth ring oscillator, three current-starved stages and a thermometer-coded band bank
.subckt qs_vco vdd vss vctrl b0 b1 b2 rbias osc

* control current: a fixed share from rbias plus a degenerated control device.
* The whole control path runs at three times the tails' current, a copy ratio of two, because the
* mirrors' noise relative to their current falls as the square root of the current: at a ratio of
* six they alone gave 4.5 ps of the integer jitter at tt (the first jitter budget, on the circuits
* of 06ffcce).
* The fixed share is copied by slvt devices from the rvt diode of qs_ringbias on purpose. The
* reference current rises with temperature, and a like copy once moved the ring 38 % over
* temperature at a fixed vctrl. At the same gate voltage the slvt copy falls as the die warms,
* which offsets the rise of the reference, of the ring itself and of the control device near
* the bottom of the window.
* The stages, the bank, Cfix and the control path are 10/3 of their first sizes, and the
* pull-ups 3/10 of their resistance, so every current ratio, node voltage and band stays as it
* was at 10/3 the current. The ring's own noise falls with the larger current and capacitance,
* the mirrors' noise relative to their current with the square root of it, and the offsets
* with the larger area.
* The control device, the fixed share, the sum and the copy are each drawn as one instance
* with m. An instance costs the same at every time point whether it switches or not, and
* the mismatch decks give it the offset of that many devices in parallel.
Nctrl pg vctrl sdeg vss nmos_slvt l=40n nfin=8 m=40 asej=7.344e-15 adej=7.344e-15 psej=5.000e-07 pdej=5.000e-07 $ lowest threshold and 320 fins in all, so it still conducts at the bottom of the window; one instance for one evaluation a time point and the offset of forty
Rdeg sdeg vss {189.9*rscale} $ 633 ohm over 10/3 with the control device, so the gain follows R rather than the threshold
Nbias pg rbias vss vss nmos_slvt l=40n nfin=2 m=90 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ the fixed share, three times the floor of each band, 10/3 of its first 27 units. nmos_slvt l=40n at 9.0 uA/fin: 8.8 /V (tt table)
Npsum pg pg vdd vdd pmos_slvt l=40n nfin=4 m=140 asej=3.672e-15 adej=3.672e-15 psej=2.840e-07 pdej=2.840e-07 $ sums both shares for the tails, which copy it at two (1120 fins against 560). pmos_slvt l=40n at 3.8 uA/fin: 11.3 /V (tt table)
Npcopy ng pg vdd vdd pmos_slvt l=40n nfin=4 m=140 asej=3.672e-15 adej=3.672e-15 psej=2.840e-07 pdej=2.840e-07 $ copies the sum to the nmos side. pmos_slvt l=40n at 3.8 uA/fin: 11.3 /V (tt table)
Nnsum ng ng vss vss nmos_lvt l=40n nfin=3 m=120 asej=2.754e-15 adej=2.754e-15 psej=2.300e-07 pdej=2.300e-07 $ gate of the nmos tails. nmos_lvt l=40n at 5.9 uA/fin: 11.5 /V (tt table)

* band decoder: g<k> is high, and cap group k is connected, while the code is below k.
* Its devices are slvt because at -40 C the leakage of rvt stacks is too small for ngspice
* to find a DC solution for the nodes between two off devices.
* g1 = nor(b0, b1, b2)
Ndec1a g1 b0 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
Ndec1b g1 b1 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
Ndec1c g1 b2 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
Ndec1d g1 b0 u1a vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
Ndec1e u1a b1 u1b vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
Ndec1f u1b b2 vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
* g2 = nor(b1, b2)
Ndec2a g2 b1 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
Ndec2b g2 b2 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
Ndec2c g2 b1 u2 vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
Ndec2d u2 b2 vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
* g3 = not(b2 or (b1 and b0))
Ndec3a g3 b1 m3 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
Ndec3b m3 b0 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
Ndec3c g3 b2 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
Ndec3d g3 b2 u3 vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
Ndec3e u3 b1 vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
Ndec3f u3 b0 vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
* g4 = not b2
Ndec4a g4 b2 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
Ndec4b g4 b2 vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
* g5 = not(b2 and (b1 or b0))
Ndec5a g5 b2 m5 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
Ndec5b m5 b1 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
Ndec5c m5 b0 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
Ndec5d g5 b2 vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
Ndec5e g5 b1 u5 vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
Ndec5f u5 b0 vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
* g6 = nand(b2, b1)
Ndec6a g6 b2 m6 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
Ndec6b m6 b1 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
Ndec6c g6 b2 vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
Ndec6d g6 b1 vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
* g7 = nand(b0, not g6), two-high so no node sits between three off devices
Ndec7a h7 g6 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
Ndec7b h7 g6 vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
Ndec7c g7 h7 m7 vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
Ndec7d m7 b0 vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
Ndec7e g7 h7 vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins
Ndec7f g7 b0 vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ static, two fins

* stage 1, osc to n1
Nptail1 sp1 pg vdd vdd pmos_slvt l=40n nfin=1120 asej=1.0282e-12 adej=1.0282e-12 psej=6.0548e-05 pdej=6.0548e-05 $ twice the control sum, twice minimum length for flicker noise; 10/3 of the first 336 fins for the ring's own noise at ss
Npinv1 n1 osc sp1 vdd pmos_slvt l=20n nfin=427 asej=3.9199e-13 adej=3.9199e-13 psej=2.3126e-05 pdej=2.3126e-05 $ strong enough that the tail, not the switch, sets the current; 10/3 of 128 with the tails
Nninv1 n1 osc sn1 vss nmos_slvt l=20n nfin=427 asej=3.9199e-13 adej=3.9199e-13 psej=2.3126e-05 pdej=2.3126e-05 $ as the pmos
Nntail1 sn1 ng vss vss nmos_lvt l=40n nfin=720 asej=6.6096e-13 adej=6.6096e-13 psej=3.8948e-05 pdej=3.8948e-05 $ twice Nnsum, so it carries the pmos tail's current
Cfix1 n1 vss {100f*cscale} $ 10/3 of the first 30 fF with the devices, so the band plan stays the one the pump's window was centred on; a reserve cut from it moved the 5.0 GHz lock at ss down to 0.24 V, where the pump's up and down currents differ by 11 % (design failure "Layout reserve moves fractional locks to the pump's mismatched end")
Cbank11 n1 x11 {130.00f*cscale} $ 10/3 of the first bank, steps of about 1.2x
Nbank11 x11 g1 vss vss nmos_lvt l=20n nfin=130 asej=1.1934e-13 adej=1.1934e-13 psej=7.0880e-06 pdej=7.0880e-06 $ one fin a fF keeps the switch near 5 ps of RC
Cbank12 n1 x12 {110.00f*cscale}
Nbank12 x12 g2 vss vss nmos_lvt l=20n nfin=110 asej=1.0098e-13 adej=1.0098e-13 psej=6.0080e-06 pdej=6.0080e-06 $ one fin a fF
Cbank13 n1 x13 {93.33f*cscale}
Nbank13 x13 g3 vss vss nmos_lvt l=20n nfin=93 asej=8.5374e-14 adej=8.5374e-14 psej=5.0900e-06 pdej=5.0900e-06 $ one fin a fF
Cbank14 n1 x14 {79.00f*cscale}
Nbank14 x14 g4 vss vss nmos_lvt l=20n nfin=79 asej=7.2522e-14 adej=7.2522e-14 psej=4.3340e-06 pdej=4.3340e-06 $ one fin a fF
Cbank15 n1 x15 {67.00f*cscale}
Nbank15 x15 g5 vss vss nmos_lvt l=20n nfin=67 asej=6.1506e-14 adej=6.1506e-14 psej=3.6860e-06 pdej=3.6860e-06 $ one fin a fF
Cbank16 n1 x16 {56.67f*cscale}
Nbank16 x16 g6 vss vss nmos_lvt l=20n nfin=57 asej=5.2326e-14 adej=5.2326e-14 psej=3.1460e-06 pdej=3.1460e-06 $ one fin a fF
Cbank17 n1 x17 {48.00f*cscale}
Nbank17 x17 g7 vss vss nmos_lvt l=20n nfin=48 asej=4.4064e-14 adej=4.4064e-14 psej=2.6600e-06 pdej=2.6600e-06 $ one fin a fF
* off groups' pull-ups: while group k is off its switch node would float and drift cycle by
* cycle from its DC level, moving the ring by 0.1 % and more over tens of ns (design failure
* "Ring drifts from its operating-point start at ss"). A minimum pmos held by the group's own
* decoder line ties the node to vdd through a resistor while the group is off, and draws
* nothing while it is on.
Npu11 pu11 g1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ on only while group 1 is off; one fin, since it carries no more than the off switch's leakage
Rpu11 pu11 x11 {15k*rscale} $ the off switch leaks more while its drain swings above vdd, so a weak pull-up lets the node sag (at 200 kohm on the first switches the ring ran 1.9 % slower at ss); 50 kohm on the first switches over 10/3, so the sag stays where it was
Npu12 pu12 g2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ as Npu11
Rpu12 pu12 x12 {15k*rscale} $ as Rpu11
Npu13 pu13 g3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ as Npu11
Rpu13 pu13 x13 {15k*rscale} $ as Rpu11
Npu14 pu14 g4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ as Npu11
Rpu14 pu14 x14 {15k*rscale} $ as Rpu11
Npu15 pu15 g5 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ as Npu11
Rpu15 pu15 x15 {15k*rscale} $ as Rpu11
Npu16 pu16 g6 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ as Npu11
Rpu16 pu16 x16 {15k*rscale} $ as Rpu11
Npu17 pu17 g7 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ as Npu11
Rpu17 pu17 x17 {15k*rscale} $ as Rpu11

* stage 2, n1 to n2
Nptail2 sp2 pg vdd vdd pmos_slvt l=40n nfin=1120 asej=1.0282e-12 adej=1.0282e-12 psej=6.0548e-05 pdej=6.0548e-05 $ as stage 1
Npinv2 n2 n1 sp2 vdd pmos_slvt l=20n nfin=427 asej=3.9199e-13 adej=3.9199e-13 psej=2.3126e-05 pdej=2.3126e-05 $ as stage 1
Nninv2 n2 n1 sn2 vss nmos_slvt l=20n nfin=427 asej=3.9199e-13 adej=3.9199e-13 psej=2.3126e-05 pdej=2.3126e-05 $ as stage 1
Nntail2 sn2 ng vss vss nmos_lvt l=40n nfin=720 asej=6.6096e-13 adej=6.6096e-13 psej=3.8948e-05 pdej=3.8948e-05 $ as stage 1
Cfix2 n2 vss {100f*cscale}
Cbank21 n2 x21 {130.00f*cscale}
Nbank21 x21 g1 vss vss nmos_lvt l=20n nfin=130 asej=1.1934e-13 adej=1.1934e-13 psej=7.0880e-06 pdej=7.0880e-06 $ one fin a fF
Cbank22 n2 x22 {110.00f*cscale}
Nbank22 x22 g2 vss vss nmos_lvt l=20n nfin=110 asej=1.0098e-13 adej=1.0098e-13 psej=6.0080e-06 pdej=6.0080e-06 $ one fin a fF
Cbank23 n2 x23 {93.33f*cscale}
Nbank23 x23 g3 vss vss nmos_lvt l=20n nfin=93 asej=8.5374e-14 adej=8.5374e-14 psej=5.0900e-06 pdej=5.0900e-06 $ one fin a fF
Cbank24 n2 x24 {79.00f*cscale}
Nbank24 x24 g4 vss vss nmos_lvt l=20n nfin=79 asej=7.2522e-14 adej=7.2522e-14 psej=4.3340e-06 pdej=4.3340e-06 $ one fin a fF
Cbank25 n2 x25 {67.00f*cscale}
Nbank25 x25 g5 vss vss nmos_lvt l=20n nfin=67 asej=6.1506e-14 adej=6.1506e-14 psej=3.6860e-06 pdej=3.6860e-06 $ one fin a fF
Cbank26 n2 x26 {56.67f*cscale}
Nbank26 x26 g6 vss vss nmos_lvt l=20n nfin=57 asej=5.2326e-14 adej=5.2326e-14 psej=3.1460e-06 pdej=3.1460e-06 $ one fin a fF
Cbank27 n2 x27 {48.00f*cscale}
Nbank27 x27 g7 vss vss nmos_lvt l=20n nfin=48 asej=4.4064e-14 adej=4.4064e-14 psej=2.6600e-06 pdej=2.6600e-06 $ one fin a fF
Npu21 pu21 g1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ as Npu11
Rpu21 pu21 x21 {15k*rscale} $ as Rpu11
Npu22 pu22 g2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ as Npu11
Rpu22 pu22 x22 {15k*rscale} $ as Rpu11
Npu23 pu23 g3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ as Npu11
Rpu23 pu23 x23 {15k*rscale} $ as Rpu11
Npu24 pu24 g4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ as Npu11
Rpu24 pu24 x24 {15k*rscale} $ as Rpu11
Npu25 pu25 g5 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ as Npu11
Rpu25 pu25 x25 {15k*rscale} $ as Rpu11
Npu26 pu26 g6 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ as Npu11
Rpu26 pu26 x26 {15k*rscale} $ as Rpu11
Npu27 pu27 g7 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ as Npu11
Rpu27 pu27 x27 {15k*rscale} $ as Rpu11

* stage 3, n2 to osc
Nptail3 sp3 pg vdd vdd pmos_slvt l=40n nfin=1120 asej=1.0282e-12 adej=1.0282e-12 psej=6.0548e-05 pdej=6.0548e-05 $ as stage 1
Npinv3 osc n2 sp3 vdd pmos_slvt l=20n nfin=427 asej=3.9199e-13 adej=3.9199e-13 psej=2.3126e-05 pdej=2.3126e-05 $ as stage 1
Nninv3 osc n2 sn3 vss nmos_slvt l=20n nfin=427 asej=3.9199e-13 adej=3.9199e-13 psej=2.3126e-05 pdej=2.3126e-05 $ as stage 1
Nntail3 sn3 ng vss vss nmos_lvt l=40n nfin=720 asej=6.6096e-13 adej=6.6096e-13 psej=3.8948e-05 pdej=3.8948e-05 $ as stage 1
Cfix3 osc vss {100f*cscale}
Cbank31 osc x31 {130.00f*cscale}
Nbank31 x31 g1 vss vss nmos_lvt l=20n nfin=130 asej=1.1934e-13 adej=1.1934e-13 psej=7.0880e-06 pdej=7.0880e-06 $ one fin a fF
Cbank32 osc x32 {110.00f*cscale}
Nbank32 x32 g2 vss vss nmos_lvt l=20n nfin=110 asej=1.0098e-13 adej=1.0098e-13 psej=6.0080e-06 pdej=6.0080e-06 $ one fin a fF
Cbank33 osc x33 {93.33f*cscale}
Nbank33 x33 g3 vss vss nmos_lvt l=20n nfin=93 asej=8.5374e-14 adej=8.5374e-14 psej=5.0900e-06 pdej=5.0900e-06 $ one fin a fF
Cbank34 osc x34 {79.00f*cscale}
Nbank34 x34 g4 vss vss nmos_lvt l=20n nfin=79 asej=7.2522e-14 adej=7.2522e-14 psej=4.3340e-06 pdej=4.3340e-06 $ one fin a fF
Cbank35 osc x35 {67.00f*cscale}
Nbank35 x35 g5 vss vss nmos_lvt l=20n nfin=67 asej=6.1506e-14 adej=6.1506e-14 psej=3.6860e-06 pdej=3.6860e-06 $ one fin a fF
Cbank36 osc x36 {56.67f*cscale}
Nbank36 x36 g6 vss vss nmos_lvt l=20n nfin=57 asej=5.2326e-14 adej=5.2326e-14 psej=3.1460e-06 pdej=3.1460e-06 $ one fin a fF
Cbank37 osc x37 {48.00f*cscale}
Nbank37 x37 g7 vss vss nmos_lvt l=20n nfin=48 asej=4.4064e-14 adej=4.4064e-14 psej=2.6600e-06 pdej=2.6600e-06 $ one fin a fF
Npu31 pu31 g1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ as Npu11
Rpu31 pu31 x31 {15k*rscale} $ as Rpu11
Npu32 pu32 g2 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ as Npu11
Rpu32 pu32 x32 {15k*rscale} $ as Rpu11
Npu33 pu33 g3 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ as Npu11
Rpu33 pu33 x33 {15k*rscale} $ as Rpu11
Npu34 pu34 g4 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ as Npu11
Rpu34 pu34 x34 {15k*rscale} $ as Rpu11
Npu35 pu35 g5 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ as Npu11
Rpu35 pu35 x35 {15k*rscale} $ as Rpu11
Npu36 pu36 g6 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ as Npu11
Rpu36 pu36 x36 {15k*rscale} $ as Rpu11
Npu37 pu37 g7 vdd vdd pmos_lvt l=20n nfin=1 asej=9.180e-16 adej=9.180e-16 psej=1.220e-07 pdej=1.220e-07 $ as Npu11
Rpu37 pu37 x37 {15k*rscale} $ as Rpu11

* wire load
Cpg pg vss {cwire}
Csdeg sdeg vss {cwire}
Cng ng vss {cwire}
Cg1 g1 vss {cwire}
Cu1a u1a vss {cwire}
Cu1b u1b vss {cwire}
Cg2 g2 vss {cwire}
Cu2 u2 vss {cwire}
Cg3 g3 vss {cwire}
Cm3 m3 vss {cwire}
Cu3 u3 vss {cwire}
Cg4 g4 vss {cwire}
Cg5 g5 vss {cwire}
Cm5 m5 vss {cwire}
Cu5 u5 vss {cwire}
Cg6 g6 vss {cwire}
Cm6 m6 vss {cwire}
Ch7 h7 vss {cwire}
Cg7 g7 vss {cwire}
Cm7 m7 vss {cwire}
Cx11 x11 vss {cwire}
Cx12 x12 vss {cwire}
Cx13 x13 vss {cwire}
Cx14 x14 vss {cwire}
Cx15 x15 vss {cwire}
Cx16 x16 vss {cwire}
Cx17 x17 vss {cwire}
Cpu11 pu11 vss {cwire}
Cpu12 pu12 vss {cwire}
Cpu13 pu13 vss {cwire}
Cpu14 pu14 vss {cwire}
Cpu15 pu15 vss {cwire}
Cpu16 pu16 vss {cwire}
Cpu17 pu17 vss {cwire}
Cn1 n1 vss {cwire}
Csp1 sp1 vss {cwire}
Csn1 sn1 vss {cwire}
Cx21 x21 vss {cwire}
Cx22 x22 vss {cwire}
Cx23 x23 vss {cwire}
Cx24 x24 vss {cwire}
Cx25 x25 vss {cwire}
Cx26 x26 vss {cwire}
Cx27 x27 vss {cwire}
Cpu21 pu21 vss {cwire}
Cpu22 pu22 vss {cwire}
Cpu23 pu23 vss {cwire}
Cpu24 pu24 vss {cwire}
Cpu25 pu25 vss {cwire}
Cpu26 pu26 vss {cwire}
Cpu27 pu27 vss {cwire}
Cn2 n2 vss {cwire}
Csp2 sp2 vss {cwire}
Csn2 sn2 vss {cwire}
Cx31 x31 vss {cwire}
Cx32 x32 vss {cwire}
Cx33 x33 vss {cwire}
Cx34 x34 vss {cwire}
Cx35 x35 vss {cwire}
Cx36 x36 vss {cwire}
Cx37 x37 vss {cwire}
Cpu31 pu31 vss {cwire}
Cpu32 pu32 vss {cwire}
Cpu33 pu33 vss {cwire}
Cpu34 pu34 vss {cwire}
Cpu35 pu35 vss {cwire}
Cpu36 pu36 vss {cwire}
Cpu37 pu37 vss {cwire}
Cosc osc vss {cwire}
Csp3 sp3 vss {cwire}
Csn3 sn3 vss {cwire}
.ends qs_vco
