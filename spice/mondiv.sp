* MONITOR DIVIDER
.subckt mondiv vdd vss clkout en mon

* INPUT GATING
N1 enb en vss vss nmos_lvt l=20n nfin=1 $ en input buffer
N2 enb en vdd vdd pmos_lvt l=20n nfin=1 $ en input buffer
N3 g1 clkout vdd vdd pmos_lvt l=20n nfin=2 $ clock gate pull-up, single load on clkout
N4 clk enb g1 vdd pmos_lvt l=20n nfin=2 $ clock gate pull-up
N5 clk clkout vss vss nmos_lvt l=20n nfin=1 $ clock gate pull-down
N6 clk enb vss vss nmos_lvt l=20n nfin=1 $ hold clock low when disabled

* DIVIDE BY 8
N7 d0a t0 vdd vdd pmos_lvt l=20n nfin=2 $ stage 1 pull-up
N8 d0x clk d0a vdd pmos_lvt l=20n nfin=2 $ stage 1 clock
N9 d0x t0 vss vss nmos_lvt l=20n nfin=2 $ stage 1 pull-down
N10 d0y clk vdd vdd pmos_lvt l=20n nfin=2 $ stage 2 precharge
N11 d0y d0x d0b vss nmos_lvt l=20n nfin=2 $ stage 2 evaluate
N12 d0b clk vss vss nmos_lvt l=20n nfin=2 $ stage 2 clock
N13 t0 d0y vdd vdd pmos_lvt l=20n nfin=2 $ stage 3 pull-up
N14 t0 clk d0c vss nmos_lvt l=20n nfin=2 $ stage 3 clock
N15 d0c d0y vss vss nmos_lvt l=20n nfin=2 $ stage 3 pull-down
N16 t0 enb vss vss nmos_lvt l=20n nfin=1 $ park low when disabled
N17 d1a t1 vdd vdd pmos_lvt l=20n nfin=2 $ stage 1 pull-up
N18 d1x t0 d1a vdd pmos_lvt l=20n nfin=2 $ stage 1 clock
N19 d1x t1 vss vss nmos_lvt l=20n nfin=2 $ stage 1 pull-down
N20 d1y t0 vdd vdd pmos_lvt l=20n nfin=2 $ stage 2 precharge
N21 d1y d1x d1b vss nmos_lvt l=20n nfin=2 $ stage 2 evaluate
N22 d1b t0 vss vss nmos_lvt l=20n nfin=2 $ stage 2 clock
N23 t1 d1y vdd vdd pmos_lvt l=20n nfin=2 $ stage 3 pull-up
N24 t1 t0 d1c vss nmos_lvt l=20n nfin=2 $ stage 3 clock
N25 d1c d1y vss vss nmos_lvt l=20n nfin=2 $ stage 3 pull-down
N26 t1 enb vss vss nmos_lvt l=20n nfin=1 $ park low when disabled
N27 d2a t2 vdd vdd pmos_lvt l=20n nfin=2 $ stage 1 pull-up
N28 d2x t1 d2a vdd pmos_lvt l=20n nfin=2 $ stage 1 clock
N29 d2x t2 vss vss nmos_lvt l=20n nfin=2 $ stage 1 pull-down
N30 d2y t1 vdd vdd pmos_lvt l=20n nfin=2 $ stage 2 precharge
N31 d2y d2x d2b vss nmos_lvt l=20n nfin=2 $ stage 2 evaluate
N32 d2b t1 vss vss nmos_lvt l=20n nfin=2 $ stage 2 clock
N33 t2 d2y vdd vdd pmos_lvt l=20n nfin=2 $ stage 3 pull-up
N34 t2 t1 d2c vss nmos_lvt l=20n nfin=2 $ stage 3 clock
N35 d2c d2y vss vss nmos_lvt l=20n nfin=2 $ stage 3 pull-down
N36 t2 enb vss vss nmos_lvt l=20n nfin=1 $ park low when disabled

* OUTPUT
N37 mon t2 vss vss nmos_lvt l=20n nfin=2 $ mon driver
N38 mon t2 vdd vdd pmos_lvt l=20n nfin=2 $ mon driver

* WIRE LOAD
Cw1 enb vss {0.15f*wire_scale}
Cw2 g1 vss {0.15f*wire_scale}
Cw3 clk vss {0.15f*wire_scale}
Cw4 d0a vss {0.15f*wire_scale}
Cw5 d0x vss {0.15f*wire_scale}
Cw6 d0y vss {0.15f*wire_scale}
Cw7 d0b vss {0.15f*wire_scale}
Cw8 d0c vss {0.15f*wire_scale}
Cw9 t0 vss {0.15f*wire_scale}
Cw10 d1a vss {0.15f*wire_scale}
Cw11 d1x vss {0.15f*wire_scale}
Cw12 d1y vss {0.15f*wire_scale}
Cw13 d1b vss {0.15f*wire_scale}
Cw14 d1c vss {0.15f*wire_scale}
Cw15 t1 vss {0.15f*wire_scale}
Cw16 d2a vss {0.15f*wire_scale}
Cw17 d2x vss {0.15f*wire_scale}
Cw18 d2y vss {0.15f*wire_scale}
Cw19 d2b vss {0.15f*wire_scale}
Cw20 d2c vss {0.15f*wire_scale}
Cw21 t2 vss {0.15f*wire_scale}
Cw22 mon vss {0.15f*wire_scale}
.ends mondiv
