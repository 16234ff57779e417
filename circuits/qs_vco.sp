* quollsynth ring oscillator, three current-starved stages and a thermometer-coded band bank
.subckt qs_vco vdd vss vctrl b0 b1 b2 nbias osc

* control current: a fixed share from nbias plus a degenerated control device.
* The fixed share is copied by slvt devices from the rvt reference diode on purpose. The
* reference current is nearly PTAT (1.95 to 3.43 uA from -40 to 125 C at tt), and a like
* copy moved the ring 38 % over temperature at a fixed vctrl. At the same gate voltage the
* slvt copy falls 10 % from -40 to 125 C, which offsets the rise of the ring itself and of
* the control device near the bottom of the window.
Nctrl pg vctrl sdeg vss nmos_slvt l=40n nfin=32 asej=2.938e-14 adej=2.938e-14 psej=1.796e-06 pdej=1.796e-06 $ lowest threshold and 32 fins, so it still conducts about 10 uA at vctrl = 0.2 V
Rdeg sdeg vss {2.3k*rscale} $ about 0.28 mA/V over the window, so the gain follows R rather than the threshold
Nbias pg nbias vss vss nmos_slvt l=40n nfin=18 asej=1.652e-14 adej=1.652e-14 psej=1.040e-06 pdej=1.040e-06 $ 18 slvt fins at the reference gate voltage give 160 uA, the floor of each band
Npsum pg pg vdd vdd pmos_slvt l=40n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ sums 170 to 260 uA near 4 uA a fin, leaving the control device 0.2 V of drain headroom at ss
Npcopy ng pg vdd vdd pmos_slvt l=40n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ copies the sum to the nmos side
Nnsum ng ng vss vss nmos_lvt l=40n nfin=64 asej=5.875e-14 adej=5.875e-14 psej=3.524e-06 pdej=3.524e-06 $ gate of the nmos tails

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
Nptail1 sp1 pg vdd vdd pmos_slvt l=40n nfin=384 asej=3.525e-13 adej=3.525e-13 psej=2.080e-05 pdej=2.080e-05 $ six times the control sum, twice minimum length for flicker noise
Npinv1 n1 osc sp1 vdd pmos_slvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.980e-06 pdej=6.980e-06 $ strong enough that the tail, not the switch, sets the current
Nninv1 n1 osc sn1 vss nmos_slvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.980e-06 pdej=6.980e-06 $ as the pmos
Nntail1 sn1 ng vss vss nmos_lvt l=40n nfin=384 asej=3.525e-13 adej=3.525e-13 psej=2.080e-05 pdej=2.080e-05 $ as the pmos tail
Cfix1 n1 vss {33f*cscale} $ with about 35 fF of device load, puts the top band near 7.7 GHz at ss
Cbank11 n1 x11 {36.1f*cscale}
Nbank11 x11 g1 vss vss nmos_lvt l=20n nfin=36 asej=3.305e-14 adej=3.305e-14 psej=2.012e-06 pdej=2.012e-06 $ one fin a fF keeps the switch near 5 ps of RC
Cbank12 n1 x12 {30.6f*cscale}
Nbank12 x12 g2 vss vss nmos_lvt l=20n nfin=31 asej=2.846e-14 adej=2.846e-14 psej=1.742e-06 pdej=1.742e-06 $ one fin a fF
Cbank13 n1 x13 {25.9f*cscale}
Nbank13 x13 g3 vss vss nmos_lvt l=20n nfin=26 asej=2.387e-14 adej=2.387e-14 psej=1.472e-06 pdej=1.472e-06 $ one fin a fF
Cbank14 n1 x14 {21.9f*cscale}
Nbank14 x14 g4 vss vss nmos_lvt l=20n nfin=22 asej=2.020e-14 adej=2.020e-14 psej=1.256e-06 pdej=1.256e-06 $ one fin a fF
Cbank15 n1 x15 {18.6f*cscale}
Nbank15 x15 g5 vss vss nmos_lvt l=20n nfin=19 asej=1.744e-14 adej=1.744e-14 psej=1.094e-06 pdej=1.094e-06 $ one fin a fF
Cbank16 n1 x16 {15.7f*cscale}
Nbank16 x16 g6 vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.320e-07 pdej=9.320e-07 $ one fin a fF
Cbank17 n1 x17 {13.3f*cscale}
Nbank17 x17 g7 vss vss nmos_lvt l=20n nfin=13 asej=1.193e-14 adej=1.193e-14 psej=7.700e-07 pdej=7.700e-07 $ one fin a fF

* stage 2, n1 to n2
Nptail2 sp2 pg vdd vdd pmos_slvt l=40n nfin=384 asej=3.525e-13 adej=3.525e-13 psej=2.080e-05 pdej=2.080e-05 $ as stage 1
Npinv2 n2 n1 sp2 vdd pmos_slvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.980e-06 pdej=6.980e-06 $ as stage 1
Nninv2 n2 n1 sn2 vss nmos_slvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.980e-06 pdej=6.980e-06 $ as stage 1
Nntail2 sn2 ng vss vss nmos_lvt l=40n nfin=384 asej=3.525e-13 adej=3.525e-13 psej=2.080e-05 pdej=2.080e-05 $ as stage 1
Cfix2 n2 vss {33f*cscale}
Cbank21 n2 x21 {36.1f*cscale}
Nbank21 x21 g1 vss vss nmos_lvt l=20n nfin=36 asej=3.305e-14 adej=3.305e-14 psej=2.012e-06 pdej=2.012e-06 $ one fin a fF
Cbank22 n2 x22 {30.6f*cscale}
Nbank22 x22 g2 vss vss nmos_lvt l=20n nfin=31 asej=2.846e-14 adej=2.846e-14 psej=1.742e-06 pdej=1.742e-06 $ one fin a fF
Cbank23 n2 x23 {25.9f*cscale}
Nbank23 x23 g3 vss vss nmos_lvt l=20n nfin=26 asej=2.387e-14 adej=2.387e-14 psej=1.472e-06 pdej=1.472e-06 $ one fin a fF
Cbank24 n2 x24 {21.9f*cscale}
Nbank24 x24 g4 vss vss nmos_lvt l=20n nfin=22 asej=2.020e-14 adej=2.020e-14 psej=1.256e-06 pdej=1.256e-06 $ one fin a fF
Cbank25 n2 x25 {18.6f*cscale}
Nbank25 x25 g5 vss vss nmos_lvt l=20n nfin=19 asej=1.744e-14 adej=1.744e-14 psej=1.094e-06 pdej=1.094e-06 $ one fin a fF
Cbank26 n2 x26 {15.7f*cscale}
Nbank26 x26 g6 vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.320e-07 pdej=9.320e-07 $ one fin a fF
Cbank27 n2 x27 {13.3f*cscale}
Nbank27 x27 g7 vss vss nmos_lvt l=20n nfin=13 asej=1.193e-14 adej=1.193e-14 psej=7.700e-07 pdej=7.700e-07 $ one fin a fF

* stage 3, n2 to osc
Nptail3 sp3 pg vdd vdd pmos_slvt l=40n nfin=384 asej=3.525e-13 adej=3.525e-13 psej=2.080e-05 pdej=2.080e-05 $ as stage 1
Npinv3 osc n2 sp3 vdd pmos_slvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.980e-06 pdej=6.980e-06 $ as stage 1
Nninv3 osc n2 sn3 vss nmos_slvt l=20n nfin=128 asej=1.175e-13 adej=1.175e-13 psej=6.980e-06 pdej=6.980e-06 $ as stage 1
Nntail3 sn3 ng vss vss nmos_lvt l=40n nfin=384 asej=3.525e-13 adej=3.525e-13 psej=2.080e-05 pdej=2.080e-05 $ as stage 1
Cfix3 osc vss {33f*cscale}
Cbank31 osc x31 {36.1f*cscale}
Nbank31 x31 g1 vss vss nmos_lvt l=20n nfin=36 asej=3.305e-14 adej=3.305e-14 psej=2.012e-06 pdej=2.012e-06 $ one fin a fF
Cbank32 osc x32 {30.6f*cscale}
Nbank32 x32 g2 vss vss nmos_lvt l=20n nfin=31 asej=2.846e-14 adej=2.846e-14 psej=1.742e-06 pdej=1.742e-06 $ one fin a fF
Cbank33 osc x33 {25.9f*cscale}
Nbank33 x33 g3 vss vss nmos_lvt l=20n nfin=26 asej=2.387e-14 adej=2.387e-14 psej=1.472e-06 pdej=1.472e-06 $ one fin a fF
Cbank34 osc x34 {21.9f*cscale}
Nbank34 x34 g4 vss vss nmos_lvt l=20n nfin=22 asej=2.020e-14 adej=2.020e-14 psej=1.256e-06 pdej=1.256e-06 $ one fin a fF
Cbank35 osc x35 {18.6f*cscale}
Nbank35 x35 g5 vss vss nmos_lvt l=20n nfin=19 asej=1.744e-14 adej=1.744e-14 psej=1.094e-06 pdej=1.094e-06 $ one fin a fF
Cbank36 osc x36 {15.7f*cscale}
Nbank36 x36 g6 vss vss nmos_lvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.320e-07 pdej=9.320e-07 $ one fin a fF
Cbank37 osc x37 {13.3f*cscale}
Nbank37 x37 g7 vss vss nmos_lvt l=20n nfin=13 asej=1.193e-14 adej=1.193e-14 psej=7.700e-07 pdej=7.700e-07 $ one fin a fF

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
Cosc osc vss {cwire}
Csp3 sp3 vss {cwire}
Csn3 sn3 vss {cwire}
.ends qs_vco
