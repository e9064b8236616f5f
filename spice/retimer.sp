* REFERENCE RETIMER
.subckt retimer vdd vss fref ckv ckr

* INPUT BUFFERS
N1 frefb fref vss vss nmos_lvt l=20n nfin=1 $ fref input buffer
N2 frefb fref vdd vdd pmos_lvt l=20n nfin=1 $ fref input buffer
N3 ckvb ckv vss vss nmos_lvt l=20n nfin=2 $ single load on ckv
N4 ckvb ckv vdd vdd pmos_lvt l=20n nfin=2 $ single load on ckv
N5 ckvd ckvb vss vss nmos_lvt l=20n nfin=2 $ true clock
N6 ckvd ckvb vdd vdd pmos_lvt l=20n nfin=2 $ true clock

* FIRST FLOP ON CKV RISE
N7 a1 frefb vdd vdd pmos_lvt l=20n nfin=2 $ stage 1 pull-up
N8 x1 ckvd a1 vdd pmos_lvt l=20n nfin=2 $ stage 1 clock
N9 x1 frefb vss vss nmos_lvt l=20n nfin=2 $ stage 1 pull-down
N10 y1 ckvd vdd vdd pmos_lvt l=20n nfin=2 $ stage 2 precharge
N11 y1 x1 b1 vss nmos_lvt l=20n nfin=2 $ stage 2 evaluate
N12 b1 ckvd vss vss nmos_lvt l=20n nfin=2 $ stage 2 clock
N13 q1 y1 vdd vdd pmos_lvt l=20n nfin=2 $ stage 3 pull-up
N14 q1 ckvd c1 vss nmos_lvt l=20n nfin=2 $ stage 3 clock
N15 c1 y1 vss vss nmos_lvt l=20n nfin=2 $ stage 3 pull-down

* SECOND FLOP ON CKV FALL
* A FREF edge on the sampling CKV rise leaves the TSPC flop with a middle level
* that it never restores. The second flop is a static master-slave so that the
* master, cut off from q1 at the CKV fall, regenerates on its own loop gain.
N16 q1 ckvd m vss nmos_lvt l=20n nfin=1 $ master pass, open while ckv is high
N17 q1 ckvb m vdd pmos_lvt l=20n nfin=1 $ master pass
N18 mb m vss vss nmos_lvt l=20n nfin=1 $ master latch
N19 mb m vdd vdd pmos_lvt l=20n nfin=1 $ master latch
N20 mf mb vss vss nmos_lvt l=20n nfin=1 $ master feedback
N21 mf mb vdd vdd pmos_lvt l=20n nfin=1 $ master feedback
N22 mf ckvb m vss nmos_lvt l=20n nfin=1 $ master hold, closed while ckv is low
N23 mf ckvd m vdd pmos_lvt l=20n nfin=1 $ master hold
N24 mb ckvb s vss nmos_lvt l=20n nfin=1 $ slave pass, open while ckv is low
N25 mb ckvd s vdd pmos_lvt l=20n nfin=1 $ slave pass
N26 ckr s vss vss nmos_lvt l=20n nfin=3 $ output driver and slave latch
N27 ckr s vdd vdd pmos_lvt l=20n nfin=3 $ output driver and slave latch
N28 sf ckr vss vss nmos_lvt l=20n nfin=1 $ slave feedback
N29 sf ckr vdd vdd pmos_lvt l=20n nfin=1 $ slave feedback
N30 sf ckvd s vss nmos_lvt l=20n nfin=1 $ slave hold, closed while ckv is high
N31 sf ckvb s vdd pmos_lvt l=20n nfin=1 $ slave hold

* WIRE LOAD
Cw1 frefb vss {0.15f*wire_scale}
Cw2 ckvb vss {0.15f*wire_scale}
Cw3 ckvd vss {0.15f*wire_scale}
Cw4 a1 vss {0.15f*wire_scale}
Cw5 x1 vss {0.15f*wire_scale}
Cw6 y1 vss {0.15f*wire_scale}
Cw7 b1 vss {0.15f*wire_scale}
Cw8 q1 vss {0.15f*wire_scale}
Cw9 c1 vss {0.15f*wire_scale}
Cw10 m vss {0.15f*wire_scale}
Cw11 mb vss {0.15f*wire_scale}
Cw12 mf vss {0.15f*wire_scale}
Cw13 s vss {0.15f*wire_scale}
Cw14 sf vss {0.15f*wire_scale}
Cw15 ckr vss {0.15f*wire_scale}
.ends retimer
