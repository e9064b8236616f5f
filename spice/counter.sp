* CKV COUNTER
.subckt counter vdd vss ckv ckr s0 s1 s2 q2

* INPUT BUFFERS
N1 ckvb ckv vss vss nmos_lvt l=20n nfin=2 $ single load on ckv
N2 ckvb ckv vdd vdd pmos_lvt l=20n nfin=2 $ single load on ckv
N65 ckva ckvb vss vss nmos_lvt l=20n nfin=1 $ delay pair, moves the ripple clear of a late sample
N66 ckva ckvb vdd vdd pmos_lvt l=20n nfin=1 $ delay pair
N67 ckvc ckva vss vss nmos_lvt l=20n nfin=2 $ delay pair
N68 ckvc ckva vdd vdd pmos_lvt l=20n nfin=2 $ delay pair
N3 ckvd ckvc vss vss nmos_lvt l=20n nfin=3 $ drives the bit 0 clock
N4 ckvd ckvc vdd vdd pmos_lvt l=20n nfin=3 $ drives the bit 0 clock
N5 ckrb ckr vss vss nmos_lvt l=20n nfin=2 $ ckr input buffer, fast so the sample trails ckr little
N6 ckrb ckr vdd vdd pmos_lvt l=20n nfin=2 $ ckr input buffer
N7 ckrd ckrb vss vss nmos_lvt l=20n nfin=4 $ sample clock into twelve 2-fin gates
N8 ckrd ckrb vdd vdd pmos_lvt l=20n nfin=4 $ sample clock

* RIPPLE BITS
* Each stage output is the inverted bit, so its rise clocks the next bit up.
N9 r0a t0 vdd vdd pmos_lvt l=20n nfin=2 $ stage 1 pull-up
N10 r0x ckvd r0a vdd pmos_lvt l=20n nfin=2 $ stage 1 clock
N11 r0x t0 vss vss nmos_lvt l=20n nfin=2 $ stage 1 pull-down
N12 r0y ckvd vdd vdd pmos_lvt l=20n nfin=2 $ stage 2 precharge
N13 r0y r0x r0b vss nmos_lvt l=20n nfin=2 $ stage 2 evaluate
N14 r0b ckvd vss vss nmos_lvt l=20n nfin=2 $ stage 2 clock
N15 t0 r0y vdd vdd pmos_lvt l=20n nfin=2 $ stage 3 pull-up
N16 t0 ckvd r0c vss nmos_lvt l=20n nfin=2 $ stage 3 clock
N17 r0c r0y vss vss nmos_lvt l=20n nfin=2 $ stage 3 pull-down
N18 r1a t1 vdd vdd pmos_lvt l=20n nfin=2 $ stage 1 pull-up
N19 r1x t0 r1a vdd pmos_lvt l=20n nfin=2 $ stage 1 clock
N20 r1x t1 vss vss nmos_lvt l=20n nfin=2 $ stage 1 pull-down
N21 r1y t0 vdd vdd pmos_lvt l=20n nfin=2 $ stage 2 precharge
N22 r1y r1x r1b vss nmos_lvt l=20n nfin=2 $ stage 2 evaluate
N23 r1b t0 vss vss nmos_lvt l=20n nfin=2 $ stage 2 clock
N24 t1 r1y vdd vdd pmos_lvt l=20n nfin=2 $ stage 3 pull-up
N25 t1 t0 r1c vss nmos_lvt l=20n nfin=2 $ stage 3 clock
N26 r1c r1y vss vss nmos_lvt l=20n nfin=2 $ stage 3 pull-down
N27 r2a t2 vdd vdd pmos_lvt l=20n nfin=2 $ stage 1 pull-up
N28 r2x t1 r2a vdd pmos_lvt l=20n nfin=2 $ stage 1 clock
N29 r2x t2 vss vss nmos_lvt l=20n nfin=2 $ stage 1 pull-down
N30 r2y t1 vdd vdd pmos_lvt l=20n nfin=2 $ stage 2 precharge
N31 r2y r2x r2b vss nmos_lvt l=20n nfin=2 $ stage 2 evaluate
N32 r2b t1 vss vss nmos_lvt l=20n nfin=2 $ stage 2 clock
N33 t2 r2y vdd vdd pmos_lvt l=20n nfin=2 $ stage 3 pull-up
N34 t2 t1 r2c vss nmos_lvt l=20n nfin=2 $ stage 3 clock
N35 r2c r2y vss vss nmos_lvt l=20n nfin=2 $ stage 3 pull-down

* SAMPLE ON CKR RISE
N36 m0a t0 vdd vdd pmos_lvt l=20n nfin=2 $ stage 1 pull-up
N37 m0x ckrd m0a vdd pmos_lvt l=20n nfin=2 $ stage 1 clock
N38 m0x t0 vss vss nmos_lvt l=20n nfin=2 $ stage 1 pull-down
N39 m0y ckrd vdd vdd pmos_lvt l=20n nfin=2 $ stage 2 precharge
N40 m0y m0x m0b vss nmos_lvt l=20n nfin=2 $ stage 2 evaluate
N41 m0b ckrd vss vss nmos_lvt l=20n nfin=2 $ stage 2 clock
N42 s0 m0y vdd vdd pmos_lvt l=20n nfin=2 $ stage 3 pull-up
N43 s0 ckrd m0c vss nmos_lvt l=20n nfin=2 $ stage 3 clock
N44 m0c m0y vss vss nmos_lvt l=20n nfin=2 $ stage 3 pull-down
N45 m1a t1 vdd vdd pmos_lvt l=20n nfin=2 $ stage 1 pull-up
N46 m1x ckrd m1a vdd pmos_lvt l=20n nfin=2 $ stage 1 clock
N47 m1x t1 vss vss nmos_lvt l=20n nfin=2 $ stage 1 pull-down
N48 m1y ckrd vdd vdd pmos_lvt l=20n nfin=2 $ stage 2 precharge
N49 m1y m1x m1b vss nmos_lvt l=20n nfin=2 $ stage 2 evaluate
N50 m1b ckrd vss vss nmos_lvt l=20n nfin=2 $ stage 2 clock
N51 s1 m1y vdd vdd pmos_lvt l=20n nfin=2 $ stage 3 pull-up
N52 s1 ckrd m1c vss nmos_lvt l=20n nfin=2 $ stage 3 clock
N53 m1c m1y vss vss nmos_lvt l=20n nfin=2 $ stage 3 pull-down
N54 m2a t2 vdd vdd pmos_lvt l=20n nfin=2 $ stage 1 pull-up
N55 m2x ckrd m2a vdd pmos_lvt l=20n nfin=2 $ stage 1 clock
N56 m2x t2 vss vss nmos_lvt l=20n nfin=2 $ stage 1 pull-down
N57 m2y ckrd vdd vdd pmos_lvt l=20n nfin=2 $ stage 2 precharge
N58 m2y m2x m2b vss nmos_lvt l=20n nfin=2 $ stage 2 evaluate
N59 m2b ckrd vss vss nmos_lvt l=20n nfin=2 $ stage 2 clock
N60 s2 m2y vdd vdd pmos_lvt l=20n nfin=2 $ stage 3 pull-up
N61 s2 ckrd m2c vss nmos_lvt l=20n nfin=2 $ stage 3 clock
N62 m2c m2y vss vss nmos_lvt l=20n nfin=2 $ stage 3 pull-down

* UPPER COUNTER CLOCK
N63 q2 t2 vss vss nmos_lvt l=20n nfin=2 $ bit 2 out
N64 q2 t2 vdd vdd pmos_lvt l=20n nfin=2 $ bit 2 out

* WIRE LOAD
Cw1 ckvb vss {0.15f*wire_scale}
Cw2 ckvd vss {0.15f*wire_scale}
Cw3 ckrb vss {0.15f*wire_scale}
Cw4 ckrd vss {0.15f*wire_scale}
Cw5 r0a vss {0.15f*wire_scale}
Cw6 r0x vss {0.15f*wire_scale}
Cw7 r0y vss {0.15f*wire_scale}
Cw8 r0b vss {0.15f*wire_scale}
Cw9 r0c vss {0.15f*wire_scale}
Cw10 t0 vss {0.15f*wire_scale}
Cw11 r1a vss {0.15f*wire_scale}
Cw12 r1x vss {0.15f*wire_scale}
Cw13 r1y vss {0.15f*wire_scale}
Cw14 r1b vss {0.15f*wire_scale}
Cw15 r1c vss {0.15f*wire_scale}
Cw16 t1 vss {0.15f*wire_scale}
Cw17 r2a vss {0.15f*wire_scale}
Cw18 r2x vss {0.15f*wire_scale}
Cw19 r2y vss {0.15f*wire_scale}
Cw20 r2b vss {0.15f*wire_scale}
Cw21 r2c vss {0.15f*wire_scale}
Cw22 t2 vss {0.15f*wire_scale}
Cw23 m0a vss {0.15f*wire_scale}
Cw24 m0x vss {0.15f*wire_scale}
Cw25 m0y vss {0.15f*wire_scale}
Cw26 m0b vss {0.15f*wire_scale}
Cw27 m0c vss {0.15f*wire_scale}
Cw28 m1a vss {0.15f*wire_scale}
Cw29 m1x vss {0.15f*wire_scale}
Cw30 m1y vss {0.15f*wire_scale}
Cw31 m1b vss {0.15f*wire_scale}
Cw32 m1c vss {0.15f*wire_scale}
Cw33 m2a vss {0.15f*wire_scale}
Cw34 m2x vss {0.15f*wire_scale}
Cw35 m2y vss {0.15f*wire_scale}
Cw36 m2b vss {0.15f*wire_scale}
Cw37 m2c vss {0.15f*wire_scale}
Cw38 s0 vss {0.15f*wire_scale}
Cw39 s1 vss {0.15f*wire_scale}
Cw40 s2 vss {0.15f*wire_scale}
Cw41 q2 vss {0.15f*wire_scale}
Cw42 ckva vss {0.15f*wire_scale}
Cw43 ckvc vss {0.15f*wire_scale}
.ends counter
