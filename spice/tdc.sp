* TIME-TO-DIGITAL CONVERTER
* Tap i is CKV as it was about ckv_to_tap0 + i steps before the sampling
* instant, with t0 nearest the ckv input. Even taps read CKV true and odd taps
* read it inverted, so a CKV rise shows as a run of equal bits ending where the
* edge had reached. Every tap is a pulsed latch of ten devices, open for a
* short window after the fref rise and holding statically until the next one.
* A sense-amplifier flop would regenerate as well but needs about twice the
* devices, which the loop deck's device budget does not allow.
.subckt tdc vdd vss ckv fref
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47

* INPUT BUFFER
N1 ckvb ckv vss vss nmos_lvt l=20n nfin=1 $ one small gate on ckv
N2 ckvb ckv vdd vdd pmos_lvt l=20n nfin=1 $ one small gate on ckv
N3 d_in ckvb vss vss nmos_lvt l=20n nfin=2 $ chain-like edge into tap 0
N4 d_in ckvb vdd vdd pmos_lvt l=20n nfin=2 $ chain-like edge into tap 0

* PULSE GENERATOR
* The latches close on p falling and pb rising, and the order in which they
* close weighs the two stacks of a latch differently, so a skew between the two
* edges samples rising and falling data at different instants, alternating from
* tap to tap. Both edges therefore come from the one delay line. pb follows it
* through the nor, p through x and the nand, one stage more. The skew is set
* by where x and the nor's pull-down switch on the rise of b4, so b4 is driven
* hard. From a 2-fin driver, one sigma of offset in N15 or N21 moved its
* closing edge by about 0.3 ps at tt.
N5 fb fref vss vss nmos_lvt l=20n nfin=2 $ feeds the delay line and opens pb
N6 fb fref vdd vdd pmos_lvt l=20n nfin=2 $ feeds the delay line and opens pb
N7 vss fb vss vss nmos_lvt l=40n nfin=1 $ gate load only, keeps the fb load the line is timed with
N8 vdd fb vdd vdd pmos_lvt l=40n nfin=1 $ gate load only, keeps the fb load the line is timed with
N9 b2 fb vss vss nmos_lvt l=80n nfin=1 $ delay line, length sets the closing time
N10 b2 fb vdd vdd pmos_lvt l=80n nfin=1 $ delay line
N11 b3 b2 vss vss nmos_lvt l=63n nfin=1 $ delay line
N12 b3 b2 vdd vdd pmos_lvt l=20n nfin=2 $ resets b3 after fref falls, short so the line is ready for the next rise
N13 b4 b3 vss vss nmos_lvt l=20n nfin=3 $ resets b4 after fref falls
N14 b4 b3 vdd vdd pmos_lvt l=20n nfin=8 $ fast b4 rise into the nor and x, so their offsets skew p and pb little
N15 x b4 vss vss nmos_lvt l=20n nfin=10 $ closing edge of p, wide against offset
N16 x b4 vdd vdd pmos_lvt l=20n nfin=3 $ resets x after fref falls
N17 u x vdd vdd pmos_lvt l=20n nfin=16 $ nand, closing edge
N18 u fref vdd vdd pmos_lvt l=20n nfin=2 $ nand, holds u high while fref is low
N19 u fref un vss nmos_lvt l=20n nfin=8 $ nand, opening edge
N20 un x vss vss nmos_lvt l=20n nfin=8 $ nand, opening edge
N21 v b4 vss vss nmos_lvt l=20n nfin=14 $ nor, closing edge, width sets the nominal skew
N22 v fb vss vss nmos_lvt l=20n nfin=2 $ nor, holds v low while fref is low
N23 v fb vp vdd pmos_lvt l=20n nfin=12 $ nor, opening edge
N24 vp b4 vdd vdd pmos_lvt l=20n nfin=8 $ nor, opening edge, narrow so N21 closes against less
N25 p u vss vss nmos_lvt l=20n nfin=72 $ p driver, closing edge into 48 clock gates and the route
N26 p u vdd vdd pmos_lvt l=20n nfin=24 $ p driver, opening edge
N27 pb v vdd vdd pmos_lvt l=20n nfin=48 $ pb driver, closing edge into 48 clock gates and the route
N28 pb v vss vss nmos_lvt l=20n nfin=32 $ pb driver, opening edge

* CHAIN
Xtap0 vdd vss d_in d0 p pb t0 tdc_tap
Xtap1 vdd vss d0 d1 p pb t1 tdc_tap
Xtap2 vdd vss d1 d2 p pb t2 tdc_tap
Xtap3 vdd vss d2 d3 p pb t3 tdc_tap
Xtap4 vdd vss d3 d4 p pb t4 tdc_tap
Xtap5 vdd vss d4 d5 p pb t5 tdc_tap
Xtap6 vdd vss d5 d6 p pb t6 tdc_tap
Xtap7 vdd vss d6 d7 p pb t7 tdc_tap
Xtap8 vdd vss d7 d8 p pb t8 tdc_tap
Xtap9 vdd vss d8 d9 p pb t9 tdc_tap
Xtap10 vdd vss d9 d10 p pb t10 tdc_tap
Xtap11 vdd vss d10 d11 p pb t11 tdc_tap
Xtap12 vdd vss d11 d12 p pb t12 tdc_tap
Xtap13 vdd vss d12 d13 p pb t13 tdc_tap
Xtap14 vdd vss d13 d14 p pb t14 tdc_tap
Xtap15 vdd vss d14 d15 p pb t15 tdc_tap
Xtap16 vdd vss d15 d16 p pb t16 tdc_tap
Xtap17 vdd vss d16 d17 p pb t17 tdc_tap
Xtap18 vdd vss d17 d18 p pb t18 tdc_tap
Xtap19 vdd vss d18 d19 p pb t19 tdc_tap
Xtap20 vdd vss d19 d20 p pb t20 tdc_tap
Xtap21 vdd vss d20 d21 p pb t21 tdc_tap
Xtap22 vdd vss d21 d22 p pb t22 tdc_tap
Xtap23 vdd vss d22 d23 p pb t23 tdc_tap
Xtap24 vdd vss d23 d24 p pb t24 tdc_tap
Xtap25 vdd vss d24 d25 p pb t25 tdc_tap
Xtap26 vdd vss d25 d26 p pb t26 tdc_tap
Xtap27 vdd vss d26 d27 p pb t27 tdc_tap
Xtap28 vdd vss d27 d28 p pb t28 tdc_tap
Xtap29 vdd vss d28 d29 p pb t29 tdc_tap
Xtap30 vdd vss d29 d30 p pb t30 tdc_tap
Xtap31 vdd vss d30 d31 p pb t31 tdc_tap
Xtap32 vdd vss d31 d32 p pb t32 tdc_tap
Xtap33 vdd vss d32 d33 p pb t33 tdc_tap
Xtap34 vdd vss d33 d34 p pb t34 tdc_tap
Xtap35 vdd vss d34 d35 p pb t35 tdc_tap
Xtap36 vdd vss d35 d36 p pb t36 tdc_tap
Xtap37 vdd vss d36 d37 p pb t37 tdc_tap
Xtap38 vdd vss d37 d38 p pb t38 tdc_tap
Xtap39 vdd vss d38 d39 p pb t39 tdc_tap
Xtap40 vdd vss d39 d40 p pb t40 tdc_tap
Xtap41 vdd vss d40 d41 p pb t41 tdc_tap
Xtap42 vdd vss d41 d42 p pb t42 tdc_tap
Xtap43 vdd vss d42 d43 p pb t43 tdc_tap
Xtap44 vdd vss d43 d44 p pb t44 tdc_tap
Xtap45 vdd vss d44 d45 p pb t45 tdc_tap
Xtap46 vdd vss d45 d46 p pb t46 tdc_tap
Xtap47 vdd vss d46 d47 p pb t47 tdc_tap

* END LOAD
N29 d_end d47 vss vss nmos_lvt l=40n nfin=2 $ dummy gate, same load on the last tap
N30 d_end d47 vdd vdd pmos_lvt l=40n nfin=4 $ dummy gate, same load on the last tap

* WIRE LOAD
Cw_ckvb ckvb vss {0.15f*wire_scale}
Cw_d_in d_in vss {0.15f*wire_scale}
Cw_d_end d_end vss {0.15f*wire_scale}
Cw_fb fb vss {0.15f*wire_scale}
Cw_b2 b2 vss {0.15f*wire_scale}
Cw_b3 b3 vss {0.15f*wire_scale}
Cw_b4 b4 vss {0.15f*wire_scale}
Cw_x x vss {0.15f*wire_scale}
Cw_u u vss {0.15f*wire_scale}
Cw_v v vss {0.15f*wire_scale}
Cw_un un vss {0.15f*wire_scale}
Cw_vp vp vss {0.15f*wire_scale}
Cw_p p vss {7.2f*wire_scale} $ route along 48 taps
Cw_pb pb vss {7.2f*wire_scale} $ route along 48 taps
.ends tdc


* ONE TAP
* The output t is the inverse of the chain node y as the pulse closes. A
* clocked inverter writes t against the weak keeper while the pulse is open,
* and the keeper loop regenerates and holds t until the next pulse. The chain
* node sees only gates, so its load does not depend on the stored bit.
.subckt tdc_tap vdd vss a y p pb t

* DELAY STAGE
Ninv_n y a vss vss nmos_lvt l=40n nfin=2 $ tap delay, fall, long for matching
Ninv_p y a vdd vdd pmos_lvt l=40n nfin=4 $ tap delay, rise, twice the fins so rise matches fall

* CLOCKED INPUT
Nd_p s1 y vdd vdd pmos_lvt l=20n nfin=5 $ data on the rail side, so y sees no kickback from t
Nc_p t pb s1 vdd pmos_lvt l=20n nfin=5 $ open while pb is low
Nc_n t p s2 vss nmos_lvt l=20n nfin=3 $ open while p is high
Nd_n s2 y vss vss nmos_lvt l=20n nfin=3 $ data on the rail side

* LATCH
Nl_n tb t vss vss nmos_lvt l=20n nfin=1 $ regenerating loop
Nl_p tb t vdd vdd pmos_lvt l=20n nfin=1 $ regenerating loop
Nk_n t tb vss vss nmos_lvt l=40n nfin=1 $ keeper, long so the input overrides it
Nk_p t tb vdd vdd pmos_lvt l=40n nfin=1 $ keeper, long so the input overrides it

* WIRE LOAD
Cw_y y vss {0.15f*wire_scale}
Cw_s1 s1 vss {0.15f*wire_scale}
Cw_s2 s2 vss {0.15f*wire_scale}
Cw_tb tb vss {0.15f*wire_scale}
Cw_t t vss {0.15f*wire_scale}
.ends tdc_tap
