.subckt notoru_top vdd vss ref_in dco_en out_en mon_en c0 c1 c2 c3 c4 c5 m0 m1 m2 m3 m4 m5 m6 f0 f1 f2 f3 f4 f5 f6
+ fref ckr ckv s0 s1 s2 q2 clkout mon
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
Xrefbuf vdd vss ref_in fref refbuf
Xretimer vdd vss fref ckv ckr retimer
Xdco vdd vss dco_en c0 c1 c2 c3 c4 c5 m0 m1 m2 m3 m4 m5 m6 f0 f1 f2 f3 f4 f5 f6 ckv dco
Xcounter vdd vss ckv ckr s0 s1 s2 q2 counter
Xtdc vdd vss ckv fref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 tdc
Xoutdiv vdd vss ckv out_en clkout outdiv
Xmondiv vdd vss clkout mon_en mon mondiv
.ends notoru_top
