* REFERENCE BUFFER
.subckt refbuf vdd vss ref_in fref

* SQUARING CHAIN
N1 a ref_in vss vss nmos_lvt l=20n nfin=2 $ input stage, small load on the pad net
N2 a ref_in vdd vdd pmos_lvt l=20n nfin=2 $ input stage
N3 b a vss vss nmos_lvt l=20n nfin=2 $ squares the slow input edge
N4 b a vdd vdd pmos_lvt l=20n nfin=3 $ squares the slow input edge
N5 c b vss vss nmos_lvt l=20n nfin=3 $ predriver
N6 c b vdd vdd pmos_lvt l=20n nfin=4 $ predriver
N7 fref c vss vss nmos_lvt l=20n nfin=6 $ fall edge into the TDC's pulse generator and the retimer
N8 fref c vdd vdd pmos_lvt l=20n nfin=8 $ rise edge, about 18 fins of gate and the route

* WIRE LOAD
Cwa a vss {0.15f*wire_scale}
Cwb b vss {0.15f*wire_scale}
Cwc c vss {0.15f*wire_scale}
Cwf fref vss {0.15f*wire_scale}
.ends refbuf
