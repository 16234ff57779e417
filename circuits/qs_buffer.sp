* quollsynth output buffer, three inverters into 20 fF
.subckt qs_buffer vdd vss in out

* first stage, the only load the buffer puts on the ring
Nn1 a in vss vss nmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ two fins, small beside the 35 fF of each ring node
Np1 a in vdd vdd pmos_slvt l=20n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=1.760e-07 pdej=1.760e-07 $ as Nn1, squares up the starved ring edge

* taper at a fanout near three
Nn2 b a vss vss nmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ fanout three from the first stage
Np2 b a vdd vdd pmos_slvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.920e-07 pdej=3.920e-07 $ as Nn2
Nn3 out b vss vss nmos_slvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.320e-07 pdej=9.320e-07 $ 18 ps rise and 15 ps fall (20 to 80 %) into 20 fF at tt, 6 GHz
Np3 out b vdd vdd pmos_slvt l=20n nfin=16 asej=1.469e-14 adej=1.469e-14 psej=9.320e-07 pdej=9.320e-07 $ as Nn3

Ca a vss {cwire}
Cb b vss {cwire}
Cout out vss {cwire}
.ends qs_buffer
