* REFERENCE BUFFER
.subckt refbuf vdd vss ref_in fref

* SQUARING CHAIN
N1 a ref_in vss vss nmos_lvt l=20n nfin=2 $ input stage, small load on the pad net
N2 a ref_in vdd vdd pmos_lvt l=20n nfin=2 $ input stage
N3 b a vss vss nmos_lvt l=20n nfin=4 $ taper x2.5
N4 b a vdd vdd pmos_lvt l=20n nfin=6 $ taper x2.5
N5 c b vss vss nmos_lvt l=20n nfin=14 $ predriver
N6 c b vdd vdd pmos_lvt l=20n nfin=12 $ predriver
N7 fref c vss vss nmos_lvt l=20n nfin=32 $ fall edge into TDC flops
N8 fref c vdd vdd pmos_lvt l=20n nfin=48 $ rise edge into TDC flops

* WIRE LOAD
Cwa a vss {0.15f*wire_scale}
Cwb b vss {0.15f*wire_scale}
Cwc c vss {0.15f*wire_scale}
Cwf fref vss {0.15f*wire_scale}
.ends refbuf
