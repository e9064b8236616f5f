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
N11 vdd r0 vdd vdd pmos_lvt l=20n nfin=5 $ gate load of the tap 0 latch's data pull-up
N12 vss r0 vss vss nmos_lvt l=20n nfin=3 $ gate load of the tap 0 latch's data pull-down
N13 ck1 r0 vss vss nmos_lvt l=40n nfin=2 $ as the tap 1 delay stage
N14 ck1 r0 vdd vdd pmos_lvt l=40n nfin=4 $ as the tap 1 delay stage
N15 vdd ck1 vdd vdd pmos_lvt l=20n nfin=5 $ gate load of the tap 1 latch's data pull-up
N16 vss ck1 vss vss nmos_lvt l=20n nfin=3 $ gate load of the tap 1 latch's data pull-down
N17 ck2 ck1 vdd vdd pmos_lvt l=40n nfin=4 $ as the tap 2 delay stage, a whole inverter so no node of it is left singular
N18 ck2 ck1 vss vss nmos_lvt l=40n nfin=2 $ as the tap 2 delay stage
N19 ck1b ck1 vss vss nmos_lvt l=40n nfin=2 $ chain-like, so the pass gate closes late enough
N20 ck1b ck1 vdd vdd pmos_lvt l=40n nfin=4 $ chain-like, so the pass gate closes late enough

* The TDC's latches sample some tens of ps after the fref rise, as their pulse
* closes, so fref reaches the latch below through a copy of the TDC's pb delay
* line with its loads. The line ends about where the TDC samples, because the
* nor and driver that follow it in the TDC take about as long as a latch input
* takes to follow its chain node.
N45 rfb fref vss vss nmos_lvt l=20n nfin=2 $ as the tdc's fb
N46 rfb fref vdd vdd pmos_lvt l=20n nfin=2 $ as the tdc's fb
N47 rb2 rfb vss vss nmos_lvt l=80n nfin=1 $ as the tdc's pb delay line
N48 rb2 rfb vdd vdd pmos_lvt l=80n nfin=1 $ as the tdc's pb delay line
N49 rb3 rb2 vss vss nmos_lvt l=63n nfin=1 $ as the tdc's pb delay line
N50 rb3 rb2 vdd vdd pmos_lvt l=20n nfin=2 $ as the tdc's pb delay line
N51 rb4 rb3 vss vss nmos_lvt l=20n nfin=3 $ as the tdc's pb delay line
N52 rb4 rb3 vdd vdd pmos_lvt l=20n nfin=8 $ as the tdc's pb delay line
N53 vdd rfb vdd vdd pmos_lvt l=20n nfin=12 $ gate load of the nor on fb
N54 vss rfb vss vss nmos_lvt l=20n nfin=6 $ gate load of the p delay line and nor hold on fb
N55 vdd rb4 vdd vdd pmos_lvt l=20n nfin=11 $ gate load of the nor and of x on b4
N56 vss rb4 vss vss nmos_lvt l=20n nfin=24 $ gate load of the nor and of x on b4
Cw17 rfb vss {0.15f*wire_scale}
Cw18 rb2 vss {0.15f*wire_scale}
Cw19 rb3 vss {0.15f*wire_scale}
Cw20 rb4 vss {0.15f*wire_scale}

* LATCH ON THE DELAYED CKV
* The delayed fref drives the pass gate directly, because an input inverter
* would add a weak driver's setup to the boundary. The input stays connected
* until ck1b falls, which at ss with doubled wire loads is close to the ckv
* fall, so the loop is sized against its wire loads to regenerate quickly.
N21 rb4 ck1b la vss nmos_lvt l=20n nfin=2 $ input pass, open while ck1 is low, wide for a short setup
N22 rb4 ck1 la vdd pmos_lvt l=20n nfin=2 $ input pass, wide for a short setup
N23 lb la vss vss nmos_lvt l=20n nfin=3 $ latch, three fins against the wire and master loads
N24 lb la vdd vdd pmos_lvt l=20n nfin=3 $ latch
N25 q1 lb vss vss nmos_lvt l=20n nfin=4 $ latch feedback, four fins to pull la round quickly
N26 q1 lb vdd vdd pmos_lvt l=20n nfin=4 $ latch feedback
N27 q1 ck1 la vss nmos_lvt l=20n nfin=2 $ latch hold, on while ck1 is high
N28 q1 ck1b la vdd pmos_lvt l=20n nfin=2 $ latch hold

* FLOP ON CKV FALL
* The master takes lb through a clocked inverter and the slave takes m, so a
* late decision of the latch reaches ckr two stages sooner than through q1 and
* mb. The master holds through a clocked inverter whose data devices sit next
* to m, so no stored charge lands on m when the hold turns on. cb closes the
* master one stage after ckvd for more time to resolve, still well before the
* latch reopens on the ck1 fall.
N103 cb ckvd vss vss nmos_lvt l=20n nfin=2 $ late master clock
N104 cb ckvd vdd vdd pmos_lvt l=20n nfin=2 $ late master clock
N29 m ckvd mi vss nmos_lvt l=20n nfin=3 $ master input clock, on while ckv is high
N30 mi lb vss vss nmos_lvt l=20n nfin=3 $ master input, three fins so m follows a late lb
N101 m cb mp vdd pmos_lvt l=20n nfin=3 $ master input clock
N102 mp lb vdd vdd pmos_lvt l=20n nfin=3 $ master input
N31 mb m vss vss nmos_lvt l=20n nfin=4 $ master latch, four fins so mb keeps up with m
N32 mb m vdd vdd pmos_lvt l=20n nfin=4 $ master latch
N33 m mb mf vss nmos_lvt l=20n nfin=3 $ master hold data, next to m, three fins to regenerate through the stack
N34 mf cb vss vss nmos_lvt l=20n nfin=3 $ master hold clock, on while ckv is low
N35 m mb mh vdd pmos_lvt l=20n nfin=3 $ master hold data, next to m
N36 mh ckvd vdd vdd pmos_lvt l=20n nfin=3 $ master hold clock
N37 s ckvb sn vss nmos_lvt l=20n nfin=2 $ slave clock, on while ckv is low
N38 sn m vss vss nmos_lvt l=20n nfin=2 $ slave data
N105 s ckvd sp vdd pmos_lvt l=20n nfin=2 $ slave clock
N106 sp m vdd vdd pmos_lvt l=20n nfin=2 $ slave data
N39 ckr s vss vss nmos_lvt l=20n nfin=4 $ output driver and slave latch, four fins for the counter and route
N40 ckr s vdd vdd pmos_lvt l=20n nfin=4 $ output driver and slave latch
N41 sf ckr vss vss nmos_lvt l=20n nfin=1 $ slave feedback
N42 sf ckr vdd vdd pmos_lvt l=20n nfin=1 $ slave feedback
N43 sf ckvd s vss nmos_lvt l=20n nfin=1 $ slave hold, closed while ckv is high
N44 sf ckvb s vdd pmos_lvt l=20n nfin=1 $ slave hold
Cw101 cb vss {0.15f*wire_scale}
Cw102 mi vss {0.15f*wire_scale}
Cw103 mp vss {0.15f*wire_scale}
Cw104 mh vss {0.15f*wire_scale}
Cw105 sn vss {0.15f*wire_scale}
Cw106 sp vss {0.15f*wire_scale}

* WIRE LOAD
Cw1 ckvb vss {0.15f*wire_scale}
Cw2 ckvd vss {0.15f*wire_scale}
Cw3 rb vss {0.15f*wire_scale}
Cw4 rin vss {0.15f*wire_scale}
Cw5 r0 vss {0.15f*wire_scale}
Cw6 ck1 vss {0.15f*wire_scale}
Cw7 ck1b vss {0.15f*wire_scale}
Cw21 ck2 vss {0.15f*wire_scale}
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
