* REFERENCE RETIMER
.subckt retimer vdd vss fref ckv ckr

* INPUT BUFFERS
N1 frefb fref vss vss nmos_lvt l=20n nfin=1 $ fref input buffer
N2 frefb fref vdd vdd pmos_lvt l=20n nfin=1 $ fref input buffer
N3 ckvb ckv vss vss nmos_lvt l=20n nfin=1 $ with N7, the ckv load of one 2-fin inverter
N4 ckvb ckv vdd vdd pmos_lvt l=20n nfin=1 $ with N8, the ckv load of one 2-fin inverter
N5 ckvd ckvb vss vss nmos_lvt l=20n nfin=2 $ true clock of the flop
N6 ckvd ckvb vdd vdd pmos_lvt l=20n nfin=2 $ true clock of the flop

* REPLICA OF THE TDC INPUT PATH
* The latch is clocked through a copy of the TDC's path from ckv to tap 1, so
* that it samples fref as late after the ckv rise as tap 0 sees that rise, at
* every corner and wire load. The flop keeps the undelayed clock, so the ckv
* fall to ckr delay does not change.
N7 rb ckv vss vss nmos_lvt l=20n nfin=1 $ as the tdc's ckv input stage
N8 rb ckv vdd vdd pmos_lvt l=20n nfin=1 $ as the tdc's ckv input stage
N9 rin rb vss vss nmos_lvt l=20n nfin=2 $ as the tdc's stage into tap 0
N10 rin rb vdd vdd pmos_lvt l=20n nfin=2 $ as the tdc's stage into tap 0
N11 r0 rin vss vss nmos_lvt l=40n nfin=2 $ as the tap 0 delay stage
N12 r0 rin vdd vdd pmos_lvt l=40n nfin=4 $ as the tap 0 delay stage
N13 vdd r0 vdd vdd pmos_lvt l=20n nfin=6 $ gate load of the tap 0 flop's data pull-up
N14 vss r0 vss vss nmos_lvt l=28n nfin=1 $ gate load of the tap 0 flop's data pull-down
N15 r1 r0 vss vss nmos_lvt l=40n nfin=2 $ as the tap 1 delay stage
N16 r1 r0 vdd vdd pmos_lvt l=40n nfin=4 $ as the tap 1 delay stage
N17 r2 r1 vss vss nmos_lvt l=40n nfin=2 $ chain-like stage
N18 r2 r1 vdd vdd pmos_lvt l=40n nfin=4 $ chain-like stage
N19 ck1 r2 vss vss nmos_lvt l=40n nfin=2 $ chain-like stage
N20 ck1 r2 vdd vdd pmos_lvt l=40n nfin=4 $ chain-like stage
N21 ck1b ck1 vss vss nmos_lvt l=20n nfin=1 $ latch clock complement
N22 ck1b ck1 vdd vdd pmos_lvt l=20n nfin=1 $ latch clock complement

* LATCH ON THE DELAYED CKV
* A static latch that closes on the delayed rise and regenerates on its own loop,
* so that q1 has settled well before the flop takes it at the ckv fall, even for
* fref right on the sampling instant.
N23 frefb ck1b la vss nmos_lvt l=20n nfin=1 $ input pass, open while ck1 is low
N24 frefb ck1 la vdd pmos_lvt l=20n nfin=1 $ input pass
N25 q1 la vss vss nmos_lvt l=20n nfin=1 $ latch
N26 q1 la vdd vdd pmos_lvt l=20n nfin=1 $ latch
N27 lf q1 vss vss nmos_lvt l=20n nfin=1 $ latch feedback
N28 lf q1 vdd vdd pmos_lvt l=20n nfin=1 $ latch feedback
N29 lf ck1 la vss nmos_lvt l=20n nfin=1 $ latch hold, closed while ck1 is high
N30 lf ck1b la vdd pmos_lvt l=20n nfin=1 $ latch hold

* FLOP ON CKV FALL
N31 q1 ckvd m vss nmos_lvt l=20n nfin=1 $ master pass, open while ckv is high
N32 q1 ckvb m vdd pmos_lvt l=20n nfin=1 $ master pass
N33 mb m vss vss nmos_lvt l=20n nfin=1 $ master latch
N34 mb m vdd vdd pmos_lvt l=20n nfin=1 $ master latch
N35 mf mb vss vss nmos_lvt l=20n nfin=1 $ master feedback
N36 mf mb vdd vdd pmos_lvt l=20n nfin=1 $ master feedback
N37 mf ckvb m vss nmos_lvt l=20n nfin=1 $ master hold, closed while ckv is low
N38 mf ckvd m vdd pmos_lvt l=20n nfin=1 $ master hold
N39 mb ckvb s vss nmos_lvt l=20n nfin=1 $ slave pass, open while ckv is low
N40 mb ckvd s vdd pmos_lvt l=20n nfin=1 $ slave pass
N41 ckr s vss vss nmos_lvt l=20n nfin=3 $ output driver and slave latch
N42 ckr s vdd vdd pmos_lvt l=20n nfin=3 $ output driver and slave latch
N43 sf ckr vss vss nmos_lvt l=20n nfin=1 $ slave feedback
N44 sf ckr vdd vdd pmos_lvt l=20n nfin=1 $ slave feedback
N45 sf ckvd s vss nmos_lvt l=20n nfin=1 $ slave hold, closed while ckv is high
N46 sf ckvb s vdd pmos_lvt l=20n nfin=1 $ slave hold

* WIRE LOAD
Cw1 frefb vss {0.15f*wire_scale}
Cw2 ckvb vss {0.15f*wire_scale}
Cw3 ckvd vss {0.15f*wire_scale}
Cw4 rb vss {0.15f*wire_scale}
Cw5 rin vss {0.15f*wire_scale}
Cw6 r0 vss {0.15f*wire_scale}
Cw7 ck1 vss {0.15f*wire_scale}
Cw8 ck1b vss {0.15f*wire_scale}
Cw9 la vss {0.15f*wire_scale}
Cw10 q1 vss {0.15f*wire_scale}
Cw11 lf vss {0.15f*wire_scale}
Cw12 m vss {0.15f*wire_scale}
Cw13 mb vss {0.15f*wire_scale}
Cw14 mf vss {0.15f*wire_scale}
Cw15 s vss {0.15f*wire_scale}
Cw16 sf vss {0.15f*wire_scale}
Cw17 ckr vss {0.15f*wire_scale}
Cw18 r1 vss {0.15f*wire_scale}
Cw19 r2 vss {0.15f*wire_scale}
.ends retimer
