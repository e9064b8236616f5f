* TIME-TO-DIGITAL CONVERTER
* Tap i is CKV as it was about ckv_to_tap0 + i steps before the sampling
* instant, with t0 nearest the ckv input. Even taps read CKV true and odd taps
* read it inverted, so a CKV rise shows as a run of equal bits ending where the
* edge had reached. The outputs hold from the fref rise until the next one.
.subckt tdc vdd vss ckv fref
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47

* INPUT BUFFER
N1 ckvb ckv vss vss nmos_lvt l=20n nfin=1 $ one small gate on ckv
N2 ckvb ckv vdd vdd pmos_lvt l=20n nfin=1 $ one small gate on ckv
N3 d_in ckvb vss vss nmos_lvt l=20n nfin=2 $ chain-like edge into tap 0
N4 d_in ckvb vdd vdd pmos_lvt l=20n nfin=2 $ chain-like edge into tap 0

* CHAIN
Xtap0 vdd vss d_in d0 fref t0 tdc_tap
Xtap1 vdd vss d0 d1 fref t1 tdc_tap
Xtap2 vdd vss d1 d2 fref t2 tdc_tap
Xtap3 vdd vss d2 d3 fref t3 tdc_tap
Xtap4 vdd vss d3 d4 fref t4 tdc_tap
Xtap5 vdd vss d4 d5 fref t5 tdc_tap
Xtap6 vdd vss d5 d6 fref t6 tdc_tap
Xtap7 vdd vss d6 d7 fref t7 tdc_tap
Xtap8 vdd vss d7 d8 fref t8 tdc_tap
Xtap9 vdd vss d8 d9 fref t9 tdc_tap
Xtap10 vdd vss d9 d10 fref t10 tdc_tap
Xtap11 vdd vss d10 d11 fref t11 tdc_tap
Xtap12 vdd vss d11 d12 fref t12 tdc_tap
Xtap13 vdd vss d12 d13 fref t13 tdc_tap
Xtap14 vdd vss d13 d14 fref t14 tdc_tap
Xtap15 vdd vss d14 d15 fref t15 tdc_tap
Xtap16 vdd vss d15 d16 fref t16 tdc_tap
Xtap17 vdd vss d16 d17 fref t17 tdc_tap
Xtap18 vdd vss d17 d18 fref t18 tdc_tap
Xtap19 vdd vss d18 d19 fref t19 tdc_tap
Xtap20 vdd vss d19 d20 fref t20 tdc_tap
Xtap21 vdd vss d20 d21 fref t21 tdc_tap
Xtap22 vdd vss d21 d22 fref t22 tdc_tap
Xtap23 vdd vss d22 d23 fref t23 tdc_tap
Xtap24 vdd vss d23 d24 fref t24 tdc_tap
Xtap25 vdd vss d24 d25 fref t25 tdc_tap
Xtap26 vdd vss d25 d26 fref t26 tdc_tap
Xtap27 vdd vss d26 d27 fref t27 tdc_tap
Xtap28 vdd vss d27 d28 fref t28 tdc_tap
Xtap29 vdd vss d28 d29 fref t29 tdc_tap
Xtap30 vdd vss d29 d30 fref t30 tdc_tap
Xtap31 vdd vss d30 d31 fref t31 tdc_tap
Xtap32 vdd vss d31 d32 fref t32 tdc_tap
Xtap33 vdd vss d32 d33 fref t33 tdc_tap
Xtap34 vdd vss d33 d34 fref t34 tdc_tap
Xtap35 vdd vss d34 d35 fref t35 tdc_tap
Xtap36 vdd vss d35 d36 fref t36 tdc_tap
Xtap37 vdd vss d36 d37 fref t37 tdc_tap
Xtap38 vdd vss d37 d38 fref t38 tdc_tap
Xtap39 vdd vss d38 d39 fref t39 tdc_tap
Xtap40 vdd vss d39 d40 fref t40 tdc_tap
Xtap41 vdd vss d40 d41 fref t41 tdc_tap
Xtap42 vdd vss d41 d42 fref t42 tdc_tap
Xtap43 vdd vss d42 d43 fref t43 tdc_tap
Xtap44 vdd vss d43 d44 fref t44 tdc_tap
Xtap45 vdd vss d44 d45 fref t45 tdc_tap
Xtap46 vdd vss d45 d46 fref t46 tdc_tap
Xtap47 vdd vss d46 d47 fref t47 tdc_tap

* END LOAD
N5 d_end d47 vss vss nmos_lvt l=40n nfin=2 $ dummy gate, same load on the last tap
N6 d_end d47 vdd vdd pmos_lvt l=40n nfin=4 $ dummy gate, same load on the last tap

* WIRE LOAD
Cw_ckvb ckvb vss {0.15f*wire_scale}
Cw_d_in d_in vss {0.15f*wire_scale}
Cw_d_end d_end vss {0.15f*wire_scale}
.ends tdc


* ONE TAP
* The flop output t is the inverse of the chain node y at the fref rise. While
* fref is low, t floats and holds its value. A sample inside the aperture can
* leave t at mid-rail until fref falls, because the flop does not regenerate.
.subckt tdc_tap vdd vss a y fref t

* DELAY STAGE
Ninv_n y a vss vss nmos_lvt l=40n nfin=2 $ tap delay, fall, long for matching
Ninv_p y a vdd vdd pmos_lvt l=40n nfin=4 $ tap delay, rise, twice the fins so rise matches fall

* TSPC FLOP
Nd_p s1 y vdd vdd pmos_lvt l=20n nfin=6 $ first stage, wide so that rising and falling data sample alike
Nck1_p x fref s1 vdd pmos_lvt l=20n nfin=6 $ first stage, opens on fref low
Nd_n x y vss vss nmos_lvt l=28n nfin=1 $ first stage, data, length sets the rising-data offset
Nck2_p z fref vdd vdd pmos_lvt l=20n nfin=1 $ precharge
Nx_n z x s2 vss nmos_lvt l=20n nfin=3 $ evaluate
Nck2_n s2 fref vss vss nmos_lvt l=20n nfin=3 $ evaluate on fref high, wide for matching
Nz_p t z vdd vdd pmos_lvt l=20n nfin=1 $ output pull-up
Nck3_n t fref s3 vss nmos_lvt l=20n nfin=1 $ output, fref high
Nz_n s3 z vss vss nmos_lvt l=20n nfin=1 $ output pull-down

* WIRE LOAD
Cw_y y vss {0.15f*wire_scale}
Cw_s1 s1 vss {0.15f*wire_scale}
Cw_x x vss {0.15f*wire_scale}
Cw_z z vss {0.15f*wire_scale}
Cw_s2 s2 vss {0.15f*wire_scale}
Cw_s3 s3 vss {0.15f*wire_scale}
Cw_t t vss {0.15f*wire_scale}
.ends tdc_tap
