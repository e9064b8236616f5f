* REFERENCE RETIMER
.subckt retimer vdd vss fref ckv ckr

* INPUT BUFFERS
N1 ckvb ckv vss vss nmos_lvt l=20n nfin=1 $ with the replica input, the ckv load of one 2-fin inverter
N2 ckvb ckv vdd vdd pmos_lvt l=20n nfin=1 $ with the replica input, the ckv load of one 2-fin inverter
N3 ckvd ckvb vss vss nmos_lvt l=20n nfin=2 $ true clock of the flop
N4 ckvd ckvb vdd vdd pmos_lvt l=20n nfin=2 $ true clock of the flop

* REPLICA OF THE TDC INPUT PATH
* The latch is clocked through a copy of the TDC's path from ckv to tap 1 with
* its loads, so that it samples fref about as late after a ckv rise as tap 0
* sees that rise, and the two boundaries move together over corners and wire
* loads. The flop keeps the undelayed clock, so ckr still follows the ckv fall
* at a fixed delay.
N5 rb ckv vss vss nmos_lvt l=20n nfin=1 $ as the tdc's ckv input stage
N6 rb ckv vdd vdd pmos_lvt l=20n nfin=1 $ as the tdc's ckv input stage
N7 rin rb vss vss nmos_lvt l=20n nfin=2 $ as the tdc's stage into tap 0
N8 rin rb vdd vdd pmos_lvt l=20n nfin=2 $ as the tdc's stage into tap 0
N9 r0 rin vss vss nmos_lvt l=40n nfin=2 $ as the tap 0 delay stage
N10 r0 rin vdd vdd pmos_lvt l=40n nfin=4 $ as the tap 0 delay stage
N11 vdd r0 vdd vdd pmos_lvt l=20n nfin=6 $ gate load of the tap 0 flop's data pull-up
N12 vss r0 vss vss nmos_lvt l=28n nfin=1 $ gate load of the tap 0 flop's data pull-down
N13 ck1 r0 vss vss nmos_lvt l=40n nfin=2 $ as the tap 1 delay stage
N14 ck1 r0 vdd vdd pmos_lvt l=40n nfin=4 $ as the tap 1 delay stage
N15 vdd ck1 vdd vdd pmos_lvt l=20n nfin=6 $ gate load of the tap 1 flop's data pull-up
N16 vss ck1 vss vss nmos_lvt l=28n nfin=1 $ gate load of the tap 1 flop's data pull-down
N17 vdd ck1 vdd vdd pmos_lvt l=40n nfin=4 $ gate load of the tap 2 delay stage
N18 vss ck1 vss vss nmos_lvt l=40n nfin=2 $ gate load of the tap 2 delay stage
N19 ck1b ck1 vss vss nmos_lvt l=40n nfin=2 $ chain-like, so the pass gate closes late enough
N20 ck1b ck1 vdd vdd pmos_lvt l=40n nfin=4 $ chain-like, so the pass gate closes late enough

* LATCH ON THE DELAYED CKV
* fref drives the pass gate directly, because an input inverter would add its
* delay and a weak driver's setup to the boundary. The latch regenerates from
* the delayed rise, which leaves q1 most of the high phase to settle before the
* flop takes it at the ckv fall.
N21 fref ck1b la vss nmos_lvt l=20n nfin=2 $ input pass, open while ck1 is low, wide for a short setup
N22 fref ck1 la vdd pmos_lvt l=20n nfin=2 $ input pass, wide for a short setup
N23 lb la vss vss nmos_lvt l=20n nfin=1 $ latch
N24 lb la vdd vdd pmos_lvt l=20n nfin=1 $ latch
N25 q1 lb vss vss nmos_lvt l=20n nfin=1 $ latch feedback and output
N26 q1 lb vdd vdd pmos_lvt l=20n nfin=1 $ latch feedback and output
N27 q1 ck1 la vss nmos_lvt l=20n nfin=1 $ latch hold, closed while ck1 is high
N28 q1 ck1b la vdd pmos_lvt l=20n nfin=1 $ latch hold

* FLOP ON CKV FALL
* A static master-slave, so that a master cut off from a late q1 at the ckv fall
* still regenerates on its own loop.
N29 q1 ckvd m vss nmos_lvt l=20n nfin=1 $ master pass, open while ckv is high
N30 q1 ckvb m vdd pmos_lvt l=20n nfin=1 $ master pass
N31 mb m vss vss nmos_lvt l=20n nfin=1 $ master latch
N32 mb m vdd vdd pmos_lvt l=20n nfin=1 $ master latch
N33 mf mb vss vss nmos_lvt l=20n nfin=1 $ master feedback
N34 mf mb vdd vdd pmos_lvt l=20n nfin=1 $ master feedback
N35 mf ckvb m vss nmos_lvt l=20n nfin=1 $ master hold, closed while ckv is low
N36 mf ckvd m vdd pmos_lvt l=20n nfin=1 $ master hold
N37 mb ckvb s vss nmos_lvt l=20n nfin=1 $ slave pass, open while ckv is low
N38 mb ckvd s vdd pmos_lvt l=20n nfin=1 $ slave pass
N39 ckr s vss vss nmos_lvt l=20n nfin=3 $ output driver and slave latch
N40 ckr s vdd vdd pmos_lvt l=20n nfin=3 $ output driver and slave latch
N41 sf ckr vss vss nmos_lvt l=20n nfin=1 $ slave feedback
N42 sf ckr vdd vdd pmos_lvt l=20n nfin=1 $ slave feedback
N43 sf ckvd s vss nmos_lvt l=20n nfin=1 $ slave hold, closed while ckv is high
N44 sf ckvb s vdd pmos_lvt l=20n nfin=1 $ slave hold

* WIRE LOAD
Cw1 ckvb vss {0.15f*wire_scale}
Cw2 ckvd vss {0.15f*wire_scale}
Cw3 rb vss {0.15f*wire_scale}
Cw4 rin vss {0.15f*wire_scale}
Cw5 r0 vss {0.15f*wire_scale}
Cw6 ck1 vss {0.15f*wire_scale}
Cw7 ck1b vss {0.15f*wire_scale}
Cw8 la vss {0.15f*wire_scale}
Cw9 lb vss {0.15f*wire_scale}
Cw10 q1 vss {0.15f*wire_scale}
Cw11 m vss {0.15f*wire_scale}
Cw12 mb vss {0.15f*wire_scale}
Cw13 mf vss {0.15f*wire_scale}
Cw14 s vss {0.15f*wire_scale}
Cw15 sf vss {0.15f*wire_scale}
Cw16 ckr vss {0.15f*wire_scale}
.ends retimer
