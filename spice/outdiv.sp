* OUTPUT DIVIDER
.subckt outdiv vdd vss ckv en clkout

* INPUT GATING
N1 enb en vss vss nmos_lvt l=20n nfin=1 $ en input buffer
N2 enb en vdd vdd pmos_lvt l=20n nfin=1 $ en input buffer
N3 g1 ckv vdd vdd pmos_lvt l=20n nfin=2 $ clock gate pull-up, single load on ckv
N4 clk enb g1 vdd pmos_lvt l=20n nfin=2 $ clock gate pull-up
N5 clk ckv vss vss nmos_lvt l=20n nfin=1 $ clock gate pull-down
N6 clk enb vss vss nmos_lvt l=20n nfin=1 $ hold clock low when disabled

* DIVIDE BY 2
N7 da t vdd vdd pmos_lvt l=20n nfin=2 $ stage 1 pull-up
N8 dx clk da vdd pmos_lvt l=20n nfin=2 $ stage 1 clock
N9 dx t vss vss nmos_lvt l=20n nfin=2 $ stage 1 pull-down
N10 dy clk vdd vdd pmos_lvt l=20n nfin=2 $ stage 2 precharge
N11 dy dx db vss nmos_lvt l=20n nfin=2 $ stage 2 evaluate
N12 db clk vss vss nmos_lvt l=20n nfin=2 $ stage 2 clock
N13 t dy vdd vdd pmos_lvt l=20n nfin=2 $ stage 3 pull-up
N14 t clk dc vss nmos_lvt l=20n nfin=2 $ stage 3 clock
N15 dc dy vss vss nmos_lvt l=20n nfin=2 $ stage 3 pull-down
N16 t enb vss vss nmos_lvt l=20n nfin=1 $ park output low when disabled

* DRIVER
N17 o1 t vss vss nmos_lvt l=20n nfin=2 $ driver stage 1
N18 o1 t vdd vdd pmos_lvt l=20n nfin=2 $ driver stage 1
N19 o2 o1 vss vss nmos_lvt l=20n nfin=6 $ driver stage 2
N20 o2 o1 vdd vdd pmos_lvt l=20n nfin=6 $ driver stage 2
N21 clkout o2 vss vss nmos_lvt l=20n nfin=18 $ into 50 fF
N22 clkout o2 vdd vdd pmos_lvt l=20n nfin=20 $ into 50 fF

* WIRE LOAD
Cw1 enb vss {0.15f*wire_scale}
Cw2 g1 vss {0.15f*wire_scale}
Cw3 clk vss {0.15f*wire_scale}
Cw4 da vss {0.15f*wire_scale}
Cw5 dx vss {0.15f*wire_scale}
Cw6 dy vss {0.15f*wire_scale}
Cw7 db vss {0.15f*wire_scale}
Cw8 dc vss {0.15f*wire_scale}
Cw9 t vss {0.15f*wire_scale}
Cw10 o1 vss {0.15f*wire_scale}
Cw11 o2 vss {0.15f*wire_scale}
Cw12 clkout vss {0.15f*wire_scale}
.ends outdiv
