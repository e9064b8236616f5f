.subckt dco vdd vss en c0 c1 c2 c3 c4 c5 m0 m1 m2 m3 m4 m5 m6 f0 f1 f2 f3 f4 f5 f6 ckv

* INPUT BUFFERS
* Each bit drives one inverter, whose output turns the PMOS switches on when the bit is 1.
Nc0p c0b c0 vdd vdd pmos_lvt l=20n nfin=3  ; c0 buffer, kit INVx1 size
Nc0n c0b c0 vss vss nmos_lvt l=20n nfin=3  ; c0 buffer
Nc1p c1b c1 vdd vdd pmos_lvt l=20n nfin=3  ; c1 buffer, kit INVx1 size
Nc1n c1b c1 vss vss nmos_lvt l=20n nfin=3  ; c1 buffer
Nc2p c2b c2 vdd vdd pmos_lvt l=20n nfin=4  ; c2 buffer, sized to its switch gates
Nc2n c2b c2 vss vss nmos_lvt l=20n nfin=4  ; c2 buffer
Nc3p c3b c3 vdd vdd pmos_lvt l=20n nfin=8  ; c3 buffer, sized to its switch gates
Nc3n c3b c3 vss vss nmos_lvt l=20n nfin=8  ; c3 buffer
Nc4p c4b c4 vdd vdd pmos_lvt l=20n nfin=16  ; c4 buffer, sized to its switch gates
Nc4n c4b c4 vss vss nmos_lvt l=20n nfin=16  ; c4 buffer
Nc5p c5b c5 vdd vdd pmos_lvt l=20n nfin=32  ; c5 buffer, sized to its switch gates
Nc5n c5b c5 vss vss nmos_lvt l=20n nfin=32  ; c5 buffer
Nm0p m0b m0 vdd vdd pmos_lvt l=20n nfin=3  ; m0 buffer, kit INVx1 size
Nm0n m0b m0 vss vss nmos_lvt l=20n nfin=3  ; m0 buffer
Nm1p m1b m1 vdd vdd pmos_lvt l=20n nfin=3  ; m1 buffer, kit INVx1 size
Nm1n m1b m1 vss vss nmos_lvt l=20n nfin=3  ; m1 buffer
Nm2p m2b m2 vdd vdd pmos_lvt l=20n nfin=3  ; m2 buffer, kit INVx1 size
Nm2n m2b m2 vss vss nmos_lvt l=20n nfin=3  ; m2 buffer
Nm3p m3b m3 vdd vdd pmos_lvt l=20n nfin=3  ; m3 buffer, kit INVx1 size
Nm3n m3b m3 vss vss nmos_lvt l=20n nfin=3  ; m3 buffer
Nm4p m4b m4 vdd vdd pmos_lvt l=20n nfin=3  ; m4 buffer, kit INVx1 size
Nm4n m4b m4 vss vss nmos_lvt l=20n nfin=3  ; m4 buffer
Nm5p m5b m5 vdd vdd pmos_lvt l=20n nfin=3  ; m5 buffer, kit INVx1 size
Nm5n m5b m5 vss vss nmos_lvt l=20n nfin=3  ; m5 buffer
Nm6p m6b m6 vdd vdd pmos_lvt l=20n nfin=3  ; m6 buffer, kit INVx1 size
Nm6n m6b m6 vss vss nmos_lvt l=20n nfin=3  ; m6 buffer
Nf0p f0b f0 vdd vdd pmos_lvt l=20n nfin=3  ; f0 buffer, kit INVx1 size
Nf0n f0b f0 vss vss nmos_lvt l=20n nfin=3  ; f0 buffer
Nf1p f1b f1 vdd vdd pmos_lvt l=20n nfin=3  ; f1 buffer, kit INVx1 size
Nf1n f1b f1 vss vss nmos_lvt l=20n nfin=3  ; f1 buffer
Nf2p f2b f2 vdd vdd pmos_lvt l=20n nfin=3  ; f2 buffer, kit INVx1 size
Nf2n f2b f2 vss vss nmos_lvt l=20n nfin=3  ; f2 buffer
Nf3p f3b f3 vdd vdd pmos_lvt l=20n nfin=3  ; f3 buffer, kit INVx1 size
Nf3n f3b f3 vss vss nmos_lvt l=20n nfin=3  ; f3 buffer
Nf4p f4b f4 vdd vdd pmos_lvt l=20n nfin=3  ; f4 buffer, kit INVx1 size
Nf4n f4b f4 vss vss nmos_lvt l=20n nfin=3  ; f4 buffer
Nf5p f5b f5 vdd vdd pmos_lvt l=20n nfin=3  ; f5 buffer, kit INVx1 size
Nf5n f5b f5 vss vss nmos_lvt l=20n nfin=3  ; f5 buffer
Nf6p f6b f6 vdd vdd pmos_lvt l=20n nfin=3  ; f6 buffer, kit INVx1 size
Nf6n f6b f6 vss vss nmos_lvt l=20n nfin=3  ; f6 buffer
Nenp enb en vdd vdd pmos_lvt l=20n nfin=3  ; en buffer, kit INVx1 size
Nenn enb en vss vss nmos_lvt l=20n nfin=3  ; en buffer
Nenbufp enbuf enb vdd vdd pmos_lvt l=20n nfin=3  ; second inverter, en active high
Nenbufn enbuf enb vss vss nmos_lvt l=20n nfin=3  ; second inverter
Cwc0b c0b vss {0.15f*wire_scale}
Cwc1b c1b vss {0.15f*wire_scale}
Cwc2b c2b vss {0.15f*wire_scale}
Cwc3b c3b vss {0.15f*wire_scale}
Cwc4b c4b vss {0.15f*wire_scale}
Cwc5b c5b vss {0.15f*wire_scale}
Cwm0b m0b vss {0.15f*wire_scale}
Cwm1b m1b vss {0.15f*wire_scale}
Cwm2b m2b vss {0.15f*wire_scale}
Cwm3b m3b vss {0.15f*wire_scale}
Cwm4b m4b vss {0.15f*wire_scale}
Cwm5b m5b vss {0.15f*wire_scale}
Cwm6b m6b vss {0.15f*wire_scale}
Cwf0b f0b vss {0.15f*wire_scale}
Cwf1b f1b vss {0.15f*wire_scale}
Cwf2b f2b vss {0.15f*wire_scale}
Cwf3b f3b vss {0.15f*wire_scale}
Cwf4b f4b vss {0.15f*wire_scale}
Cwf5b f5b vss {0.15f*wire_scale}
Cwf6b f6b vss {0.15f*wire_scale}
Cwenb enb vss {0.15f*wire_scale}
Cwenbuf enbuf vss {0.15f*wire_scale}

* RING
* Twice the minimum length for lower flicker noise. The drive sets C*f, so the
* fin count sets the power, about 4 mW at any band.
N1p n1 n3 vdd vdd pmos_lvt l=40n nfin=340  ; stage 1 pull-up
N1n n1 n3 nfoot vss nmos_lvt l=40n nfin=340  ; stage 1 pull-down
Nfoot nfoot enbuf vss vss nmos_lvt l=20n nfin=680  ; enable foot, wide for a stiff stack
Nhold n1 enbuf vdd vdd pmos_lvt l=20n nfin=4  ; holds n1 high while stopped
N2p n2 n1 vdd vdd pmos_lvt l=40n nfin=340  ; stage 2 pull-up
N2n n2 n1 vss vss nmos_lvt l=40n nfin=340  ; stage 2 pull-down
N3p n3 n2 vdd vdd pmos_lvt l=40n nfin=340  ; stage 3 pull-up
N3n n3 n2 vss vss nmos_lvt l=40n nfin=340  ; stage 3 pull-down
Cwn1 n1 vss {0.15f*wire_scale}
Cwn2 n2 vss {0.15f*wire_scale}
Cwn3 n3 vss {0.15f*wire_scale}
Cwnfoot nfoot vss {0.15f*wire_scale}

* CKV BUFFER
Nb1p nbuf n3 vdd vdd pmos_lvt l=20n nfin=6  ; first buffer, small on n3
Nb1n nbuf n3 vss vss nmos_lvt l=20n nfin=6  ; first buffer
Nb2p ckv nbuf vdd vdd pmos_lvt l=20n nfin=16  ; ckv driver for the loop's gates
Nb2n ckv nbuf vss vss nmos_lvt l=20n nfin=16  ; ckv driver
Cwnbuf nbuf vss {0.15f*wire_scale}
Cwckv ckv vss {0.15f*wire_scale}

* BANKS ON N1
* Plain cells: a capacitor to a node that the PMOS ties to vdd. The PMOS has
* 2.5 fins a fF (7.2 kOhm a fin), so R*C is about 3 ps. The NMOS across the
* capacitor is on while the bit is 0 and holds the open node at the ring
* node's mean level, so the node never swings past a rail. Without it the
* switch diode-clamped at every peak and the frequency crept by about 0.3 %
* for 10 ns after each coarse step.
Cs1c0 n1 s1c0 {16f*cap_scale}  ; 16 fF LSB: 63 steps span 2.3 to 20 GHz at tt
Ns1c0 s1c0 c0b vdd vdd pmos_lvt l=20n nfin=40  ; c0 switch, R*C near 3 ps
Ns1c0k s1c0 c0b n1 vss nmos_lvt l=20n nfin=1  ; c0 keeper, open-node bias
Cws1c0 s1c0 vss {0.15f*wire_scale}
Cs1c1 n1 s1c1 {32f*cap_scale}
Ns1c1 s1c1 c1b vdd vdd pmos_lvt l=20n nfin=80  ; c1 switch, R*C near 3 ps
Ns1c1k s1c1 c1b n1 vss nmos_lvt l=20n nfin=2  ; c1 keeper, open-node bias
Cws1c1 s1c1 vss {0.15f*wire_scale}
Cs1c2 n1 s1c2 {64f*cap_scale}
Ns1c2 s1c2 c2b vdd vdd pmos_lvt l=20n nfin=160  ; c2 switch, R*C near 3 ps
Ns1c2k s1c2 c2b n1 vss nmos_lvt l=20n nfin=4  ; c2 keeper, open-node bias
Cws1c2 s1c2 vss {0.15f*wire_scale}
Cs1c3 n1 s1c3 {128f*cap_scale}
Ns1c3 s1c3 c3b vdd vdd pmos_lvt l=20n nfin=320  ; c3 switch, R*C near 3 ps
Ns1c3k s1c3 c3b n1 vss nmos_lvt l=20n nfin=8  ; c3 keeper, open-node bias
Cws1c3 s1c3 vss {0.15f*wire_scale}
Cs1c4 n1 s1c4 {256f*cap_scale}
Ns1c4 s1c4 c4b vdd vdd pmos_lvt l=20n nfin=640  ; c4 switch, R*C near 3 ps
Ns1c4k s1c4 c4b n1 vss nmos_lvt l=20n nfin=16  ; c4 keeper, open-node bias
Cws1c4 s1c4 vss {0.15f*wire_scale}
Cs1c5 n1 s1c5 {512f*cap_scale}
Ns1c5 s1c5 c5b vdd vdd pmos_lvt l=20n nfin=1280  ; c5 switch, R*C near 3 ps
Ns1c5k s1c5 c5b n1 vss nmos_lvt l=20n nfin=32  ; c5 keeper, open-node bias
Cws1c5 s1c5 vss {0.15f*wire_scale}
* Medium LSB 0.4 fF, so the medium range (51 fF) is 3.2 coarse LSBs. Every
* medium and fine bit is built from divider cells: C1 to the ring and C2 to vss,
* both summing to 16 fF, with one 24-fin switch size. The step is C1^2/16 fF, and
* the wire and drain load shift every divider step by the same fraction, which
* holds the medium 63-to-64 carry and the fine-to-medium ratio at any wire load.
* Medium bits 4, 5 and 6 are one, two and four 6.4 fF cells. Plain cells there
* put a fixed wire and keeper load on each bit, which made the carry 2.2 to 3.4
* LSB. Fewer, larger cells (12.8 fF) held the carry less well across corners.
Cs1m0a n1 s1m0 {2.53f*cap_scale}
Cs1m0b s1m0 vss {13.47f*cap_scale}
Ns1m0 s1m0 m0b vdd vdd pmos_lvt l=20n nfin=24  ; m0 divider switch, one size
Cws1m0 s1m0 vss {0.15f*wire_scale}
Cs1m1a n1 s1m1 {3.578f*cap_scale}
Cs1m1b s1m1 vss {12.42f*cap_scale}
Ns1m1 s1m1 m1b vdd vdd pmos_lvt l=20n nfin=24  ; m1 divider switch, one size
Cws1m1 s1m1 vss {0.15f*wire_scale}
Cs1m2a n1 s1m2 {5.06f*cap_scale}
Cs1m2b s1m2 vss {10.94f*cap_scale}
Ns1m2 s1m2 m2b vdd vdd pmos_lvt l=20n nfin=24  ; m2 divider switch, one size
Cws1m2 s1m2 vss {0.15f*wire_scale}
Cs1m3a n1 s1m3 {7.155f*cap_scale}
Cs1m3b s1m3 vss {8.845f*cap_scale}
Ns1m3 s1m3 m3b vdd vdd pmos_lvt l=20n nfin=24  ; m3 divider switch, one size
Cws1m3 s1m3 vss {0.15f*wire_scale}
Cs1m4a n1 s1m4 {10.12f*cap_scale}
Cs1m4b s1m4 vss {5.881f*cap_scale}
Ns1m4 s1m4 m4b vdd vdd pmos_lvt l=20n nfin=24  ; m4 divider switch, one size
Cws1m4 s1m4 vss {0.15f*wire_scale}
Cs1m5_0a n1 s1m5_0 {10.12f*cap_scale}
Cs1m5_0b s1m5_0 vss {5.881f*cap_scale}
Ns1m5_0 s1m5_0 m5b vdd vdd pmos_lvt l=20n nfin=24  ; m5 divider switch, cell 1 of 2
Cws1m5_0 s1m5_0 vss {0.15f*wire_scale}
Cs1m5_1a n1 s1m5_1 {10.12f*cap_scale}
Cs1m5_1b s1m5_1 vss {5.881f*cap_scale}
Ns1m5_1 s1m5_1 m5b vdd vdd pmos_lvt l=20n nfin=24  ; m5 divider switch, cell 2 of 2
Cws1m5_1 s1m5_1 vss {0.15f*wire_scale}
Cs1m6_0a n1 s1m6_0 {10.12f*cap_scale}
Cs1m6_0b s1m6_0 vss {5.881f*cap_scale}
Ns1m6_0 s1m6_0 m6b vdd vdd pmos_lvt l=20n nfin=24  ; m6 divider switch, cell 1 of 4
Cws1m6_0 s1m6_0 vss {0.15f*wire_scale}
Cs1m6_1a n1 s1m6_1 {10.12f*cap_scale}
Cs1m6_1b s1m6_1 vss {5.881f*cap_scale}
Ns1m6_1 s1m6_1 m6b vdd vdd pmos_lvt l=20n nfin=24  ; m6 divider switch, cell 2 of 4
Cws1m6_1 s1m6_1 vss {0.15f*wire_scale}
Cs1m6_2a n1 s1m6_2 {10.12f*cap_scale}
Cs1m6_2b s1m6_2 vss {5.881f*cap_scale}
Ns1m6_2 s1m6_2 m6b vdd vdd pmos_lvt l=20n nfin=24  ; m6 divider switch, cell 3 of 4
Cws1m6_2 s1m6_2 vss {0.15f*wire_scale}
Cs1m6_3a n1 s1m6_3 {10.12f*cap_scale}
Cs1m6_3b s1m6_3 vss {5.881f*cap_scale}
Ns1m6_3 s1m6_3 m6b vdd vdd pmos_lvt l=20n nfin=24  ; m6 divider switch, cell 4 of 4
Cws1m6_3 s1m6_3 vss {0.15f*wire_scale}
Cs1f0a n1 s1f0 {0.8944f*cap_scale}
Cs1f0b s1f0 vss {15.11f*cap_scale}
Ns1f0 s1f0 f0b vdd vdd pmos_lvt l=20n nfin=24  ; f0 divider switch, one size
Cws1f0 s1f0 vss {0.15f*wire_scale}
Cs1f1a n1 s1f1 {1.265f*cap_scale}
Cs1f1b s1f1 vss {14.74f*cap_scale}
Ns1f1 s1f1 f1b vdd vdd pmos_lvt l=20n nfin=24  ; f1 divider switch, one size
Cws1f1 s1f1 vss {0.15f*wire_scale}
Cs1f2a n1 s1f2 {1.789f*cap_scale}
Cs1f2b s1f2 vss {14.21f*cap_scale}
Ns1f2 s1f2 f2b vdd vdd pmos_lvt l=20n nfin=24  ; f2 divider switch, one size
Cws1f2 s1f2 vss {0.15f*wire_scale}
Cs1f3a n1 s1f3 {2.53f*cap_scale}
Cs1f3b s1f3 vss {13.47f*cap_scale}
Ns1f3 s1f3 f3b vdd vdd pmos_lvt l=20n nfin=24  ; f3 divider switch, one size
Cws1f3 s1f3 vss {0.15f*wire_scale}
Cs1f4a n1 s1f4 {3.578f*cap_scale}
Cs1f4b s1f4 vss {12.42f*cap_scale}
Ns1f4 s1f4 f4b vdd vdd pmos_lvt l=20n nfin=24  ; f4 divider switch, one size
Cws1f4 s1f4 vss {0.15f*wire_scale}
Cs1f5a n1 s1f5 {5.06f*cap_scale}
Cs1f5b s1f5 vss {10.94f*cap_scale}
Ns1f5 s1f5 f5b vdd vdd pmos_lvt l=20n nfin=24  ; f5 divider switch, one size
Cws1f5 s1f5 vss {0.15f*wire_scale}
Cs1f6a n1 s1f6 {7.155f*cap_scale}
Cs1f6b s1f6 vss {8.845f*cap_scale}
Ns1f6 s1f6 f6b vdd vdd pmos_lvt l=20n nfin=24  ; f6 divider switch, one size
Cws1f6 s1f6 vss {0.15f*wire_scale}

* BANKS ON N2
Cs2c0 n2 s2c0 {16f*cap_scale}
Ns2c0 s2c0 c0b vdd vdd pmos_lvt l=20n nfin=40  ; c0 switch, R*C near 3 ps
Ns2c0k s2c0 c0b n2 vss nmos_lvt l=20n nfin=1  ; c0 keeper, open-node bias
Cws2c0 s2c0 vss {0.15f*wire_scale}
Cs2c1 n2 s2c1 {32f*cap_scale}
Ns2c1 s2c1 c1b vdd vdd pmos_lvt l=20n nfin=80  ; c1 switch, R*C near 3 ps
Ns2c1k s2c1 c1b n2 vss nmos_lvt l=20n nfin=2  ; c1 keeper, open-node bias
Cws2c1 s2c1 vss {0.15f*wire_scale}
Cs2c2 n2 s2c2 {64f*cap_scale}
Ns2c2 s2c2 c2b vdd vdd pmos_lvt l=20n nfin=160  ; c2 switch, R*C near 3 ps
Ns2c2k s2c2 c2b n2 vss nmos_lvt l=20n nfin=4  ; c2 keeper, open-node bias
Cws2c2 s2c2 vss {0.15f*wire_scale}
Cs2c3 n2 s2c3 {128f*cap_scale}
Ns2c3 s2c3 c3b vdd vdd pmos_lvt l=20n nfin=320  ; c3 switch, R*C near 3 ps
Ns2c3k s2c3 c3b n2 vss nmos_lvt l=20n nfin=8  ; c3 keeper, open-node bias
Cws2c3 s2c3 vss {0.15f*wire_scale}
Cs2c4 n2 s2c4 {256f*cap_scale}
Ns2c4 s2c4 c4b vdd vdd pmos_lvt l=20n nfin=640  ; c4 switch, R*C near 3 ps
Ns2c4k s2c4 c4b n2 vss nmos_lvt l=20n nfin=16  ; c4 keeper, open-node bias
Cws2c4 s2c4 vss {0.15f*wire_scale}
Cs2c5 n2 s2c5 {512f*cap_scale}
Ns2c5 s2c5 c5b vdd vdd pmos_lvt l=20n nfin=1280  ; c5 switch, R*C near 3 ps
Ns2c5k s2c5 c5b n2 vss nmos_lvt l=20n nfin=32  ; c5 keeper, open-node bias
Cws2c5 s2c5 vss {0.15f*wire_scale}
Cs2m0a n2 s2m0 {2.53f*cap_scale}
Cs2m0b s2m0 vss {13.47f*cap_scale}
Ns2m0 s2m0 m0b vdd vdd pmos_lvt l=20n nfin=24  ; m0 divider switch, one size
Cws2m0 s2m0 vss {0.15f*wire_scale}
Cs2m1a n2 s2m1 {3.578f*cap_scale}
Cs2m1b s2m1 vss {12.42f*cap_scale}
Ns2m1 s2m1 m1b vdd vdd pmos_lvt l=20n nfin=24  ; m1 divider switch, one size
Cws2m1 s2m1 vss {0.15f*wire_scale}
Cs2m2a n2 s2m2 {5.06f*cap_scale}
Cs2m2b s2m2 vss {10.94f*cap_scale}
Ns2m2 s2m2 m2b vdd vdd pmos_lvt l=20n nfin=24  ; m2 divider switch, one size
Cws2m2 s2m2 vss {0.15f*wire_scale}
Cs2m3a n2 s2m3 {7.155f*cap_scale}
Cs2m3b s2m3 vss {8.845f*cap_scale}
Ns2m3 s2m3 m3b vdd vdd pmos_lvt l=20n nfin=24  ; m3 divider switch, one size
Cws2m3 s2m3 vss {0.15f*wire_scale}
Cs2m4a n2 s2m4 {10.12f*cap_scale}
Cs2m4b s2m4 vss {5.881f*cap_scale}
Ns2m4 s2m4 m4b vdd vdd pmos_lvt l=20n nfin=24  ; m4 divider switch, one size
Cws2m4 s2m4 vss {0.15f*wire_scale}
Cs2m5_0a n2 s2m5_0 {10.12f*cap_scale}
Cs2m5_0b s2m5_0 vss {5.881f*cap_scale}
Ns2m5_0 s2m5_0 m5b vdd vdd pmos_lvt l=20n nfin=24  ; m5 divider switch, cell 1 of 2
Cws2m5_0 s2m5_0 vss {0.15f*wire_scale}
Cs2m5_1a n2 s2m5_1 {10.12f*cap_scale}
Cs2m5_1b s2m5_1 vss {5.881f*cap_scale}
Ns2m5_1 s2m5_1 m5b vdd vdd pmos_lvt l=20n nfin=24  ; m5 divider switch, cell 2 of 2
Cws2m5_1 s2m5_1 vss {0.15f*wire_scale}
Cs2m6_0a n2 s2m6_0 {10.12f*cap_scale}
Cs2m6_0b s2m6_0 vss {5.881f*cap_scale}
Ns2m6_0 s2m6_0 m6b vdd vdd pmos_lvt l=20n nfin=24  ; m6 divider switch, cell 1 of 4
Cws2m6_0 s2m6_0 vss {0.15f*wire_scale}
Cs2m6_1a n2 s2m6_1 {10.12f*cap_scale}
Cs2m6_1b s2m6_1 vss {5.881f*cap_scale}
Ns2m6_1 s2m6_1 m6b vdd vdd pmos_lvt l=20n nfin=24  ; m6 divider switch, cell 2 of 4
Cws2m6_1 s2m6_1 vss {0.15f*wire_scale}
Cs2m6_2a n2 s2m6_2 {10.12f*cap_scale}
Cs2m6_2b s2m6_2 vss {5.881f*cap_scale}
Ns2m6_2 s2m6_2 m6b vdd vdd pmos_lvt l=20n nfin=24  ; m6 divider switch, cell 3 of 4
Cws2m6_2 s2m6_2 vss {0.15f*wire_scale}
Cs2m6_3a n2 s2m6_3 {10.12f*cap_scale}
Cs2m6_3b s2m6_3 vss {5.881f*cap_scale}
Ns2m6_3 s2m6_3 m6b vdd vdd pmos_lvt l=20n nfin=24  ; m6 divider switch, cell 4 of 4
Cws2m6_3 s2m6_3 vss {0.15f*wire_scale}
Cs2f0a n2 s2f0 {0.8944f*cap_scale}
Cs2f0b s2f0 vss {15.11f*cap_scale}
Ns2f0 s2f0 f0b vdd vdd pmos_lvt l=20n nfin=24  ; f0 divider switch, one size
Cws2f0 s2f0 vss {0.15f*wire_scale}
Cs2f1a n2 s2f1 {1.265f*cap_scale}
Cs2f1b s2f1 vss {14.74f*cap_scale}
Ns2f1 s2f1 f1b vdd vdd pmos_lvt l=20n nfin=24  ; f1 divider switch, one size
Cws2f1 s2f1 vss {0.15f*wire_scale}
Cs2f2a n2 s2f2 {1.789f*cap_scale}
Cs2f2b s2f2 vss {14.21f*cap_scale}
Ns2f2 s2f2 f2b vdd vdd pmos_lvt l=20n nfin=24  ; f2 divider switch, one size
Cws2f2 s2f2 vss {0.15f*wire_scale}
Cs2f3a n2 s2f3 {2.53f*cap_scale}
Cs2f3b s2f3 vss {13.47f*cap_scale}
Ns2f3 s2f3 f3b vdd vdd pmos_lvt l=20n nfin=24  ; f3 divider switch, one size
Cws2f3 s2f3 vss {0.15f*wire_scale}
Cs2f4a n2 s2f4 {3.578f*cap_scale}
Cs2f4b s2f4 vss {12.42f*cap_scale}
Ns2f4 s2f4 f4b vdd vdd pmos_lvt l=20n nfin=24  ; f4 divider switch, one size
Cws2f4 s2f4 vss {0.15f*wire_scale}
Cs2f5a n2 s2f5 {5.06f*cap_scale}
Cs2f5b s2f5 vss {10.94f*cap_scale}
Ns2f5 s2f5 f5b vdd vdd pmos_lvt l=20n nfin=24  ; f5 divider switch, one size
Cws2f5 s2f5 vss {0.15f*wire_scale}
Cs2f6a n2 s2f6 {7.155f*cap_scale}
Cs2f6b s2f6 vss {8.845f*cap_scale}
Ns2f6 s2f6 f6b vdd vdd pmos_lvt l=20n nfin=24  ; f6 divider switch, one size
Cws2f6 s2f6 vss {0.15f*wire_scale}

* BANKS ON N3
Cs3c0 n3 s3c0 {16f*cap_scale}
Ns3c0 s3c0 c0b vdd vdd pmos_lvt l=20n nfin=40  ; c0 switch, R*C near 3 ps
Ns3c0k s3c0 c0b n3 vss nmos_lvt l=20n nfin=1  ; c0 keeper, open-node bias
Cws3c0 s3c0 vss {0.15f*wire_scale}
Cs3c1 n3 s3c1 {32f*cap_scale}
Ns3c1 s3c1 c1b vdd vdd pmos_lvt l=20n nfin=80  ; c1 switch, R*C near 3 ps
Ns3c1k s3c1 c1b n3 vss nmos_lvt l=20n nfin=2  ; c1 keeper, open-node bias
Cws3c1 s3c1 vss {0.15f*wire_scale}
Cs3c2 n3 s3c2 {64f*cap_scale}
Ns3c2 s3c2 c2b vdd vdd pmos_lvt l=20n nfin=160  ; c2 switch, R*C near 3 ps
Ns3c2k s3c2 c2b n3 vss nmos_lvt l=20n nfin=4  ; c2 keeper, open-node bias
Cws3c2 s3c2 vss {0.15f*wire_scale}
Cs3c3 n3 s3c3 {128f*cap_scale}
Ns3c3 s3c3 c3b vdd vdd pmos_lvt l=20n nfin=320  ; c3 switch, R*C near 3 ps
Ns3c3k s3c3 c3b n3 vss nmos_lvt l=20n nfin=8  ; c3 keeper, open-node bias
Cws3c3 s3c3 vss {0.15f*wire_scale}
Cs3c4 n3 s3c4 {256f*cap_scale}
Ns3c4 s3c4 c4b vdd vdd pmos_lvt l=20n nfin=640  ; c4 switch, R*C near 3 ps
Ns3c4k s3c4 c4b n3 vss nmos_lvt l=20n nfin=16  ; c4 keeper, open-node bias
Cws3c4 s3c4 vss {0.15f*wire_scale}
Cs3c5 n3 s3c5 {512f*cap_scale}
Ns3c5 s3c5 c5b vdd vdd pmos_lvt l=20n nfin=1280  ; c5 switch, R*C near 3 ps
Ns3c5k s3c5 c5b n3 vss nmos_lvt l=20n nfin=32  ; c5 keeper, open-node bias
Cws3c5 s3c5 vss {0.15f*wire_scale}
Cs3m0a n3 s3m0 {2.53f*cap_scale}
Cs3m0b s3m0 vss {13.47f*cap_scale}
Ns3m0 s3m0 m0b vdd vdd pmos_lvt l=20n nfin=24  ; m0 divider switch, one size
Cws3m0 s3m0 vss {0.15f*wire_scale}
Cs3m1a n3 s3m1 {3.578f*cap_scale}
Cs3m1b s3m1 vss {12.42f*cap_scale}
Ns3m1 s3m1 m1b vdd vdd pmos_lvt l=20n nfin=24  ; m1 divider switch, one size
Cws3m1 s3m1 vss {0.15f*wire_scale}
Cs3m2a n3 s3m2 {5.06f*cap_scale}
Cs3m2b s3m2 vss {10.94f*cap_scale}
Ns3m2 s3m2 m2b vdd vdd pmos_lvt l=20n nfin=24  ; m2 divider switch, one size
Cws3m2 s3m2 vss {0.15f*wire_scale}
Cs3m3a n3 s3m3 {7.155f*cap_scale}
Cs3m3b s3m3 vss {8.845f*cap_scale}
Ns3m3 s3m3 m3b vdd vdd pmos_lvt l=20n nfin=24  ; m3 divider switch, one size
Cws3m3 s3m3 vss {0.15f*wire_scale}
Cs3m4a n3 s3m4 {10.12f*cap_scale}
Cs3m4b s3m4 vss {5.881f*cap_scale}
Ns3m4 s3m4 m4b vdd vdd pmos_lvt l=20n nfin=24  ; m4 divider switch, one size
Cws3m4 s3m4 vss {0.15f*wire_scale}
Cs3m5_0a n3 s3m5_0 {10.12f*cap_scale}
Cs3m5_0b s3m5_0 vss {5.881f*cap_scale}
Ns3m5_0 s3m5_0 m5b vdd vdd pmos_lvt l=20n nfin=24  ; m5 divider switch, cell 1 of 2
Cws3m5_0 s3m5_0 vss {0.15f*wire_scale}
Cs3m5_1a n3 s3m5_1 {10.12f*cap_scale}
Cs3m5_1b s3m5_1 vss {5.881f*cap_scale}
Ns3m5_1 s3m5_1 m5b vdd vdd pmos_lvt l=20n nfin=24  ; m5 divider switch, cell 2 of 2
Cws3m5_1 s3m5_1 vss {0.15f*wire_scale}
Cs3m6_0a n3 s3m6_0 {10.12f*cap_scale}
Cs3m6_0b s3m6_0 vss {5.881f*cap_scale}
Ns3m6_0 s3m6_0 m6b vdd vdd pmos_lvt l=20n nfin=24  ; m6 divider switch, cell 1 of 4
Cws3m6_0 s3m6_0 vss {0.15f*wire_scale}
Cs3m6_1a n3 s3m6_1 {10.12f*cap_scale}
Cs3m6_1b s3m6_1 vss {5.881f*cap_scale}
Ns3m6_1 s3m6_1 m6b vdd vdd pmos_lvt l=20n nfin=24  ; m6 divider switch, cell 2 of 4
Cws3m6_1 s3m6_1 vss {0.15f*wire_scale}
Cs3m6_2a n3 s3m6_2 {10.12f*cap_scale}
Cs3m6_2b s3m6_2 vss {5.881f*cap_scale}
Ns3m6_2 s3m6_2 m6b vdd vdd pmos_lvt l=20n nfin=24  ; m6 divider switch, cell 3 of 4
Cws3m6_2 s3m6_2 vss {0.15f*wire_scale}
Cs3m6_3a n3 s3m6_3 {10.12f*cap_scale}
Cs3m6_3b s3m6_3 vss {5.881f*cap_scale}
Ns3m6_3 s3m6_3 m6b vdd vdd pmos_lvt l=20n nfin=24  ; m6 divider switch, cell 4 of 4
Cws3m6_3 s3m6_3 vss {0.15f*wire_scale}
Cs3f0a n3 s3f0 {0.8944f*cap_scale}
Cs3f0b s3f0 vss {15.11f*cap_scale}
Ns3f0 s3f0 f0b vdd vdd pmos_lvt l=20n nfin=24  ; f0 divider switch, one size
Cws3f0 s3f0 vss {0.15f*wire_scale}
Cs3f1a n3 s3f1 {1.265f*cap_scale}
Cs3f1b s3f1 vss {14.74f*cap_scale}
Ns3f1 s3f1 f1b vdd vdd pmos_lvt l=20n nfin=24  ; f1 divider switch, one size
Cws3f1 s3f1 vss {0.15f*wire_scale}
Cs3f2a n3 s3f2 {1.789f*cap_scale}
Cs3f2b s3f2 vss {14.21f*cap_scale}
Ns3f2 s3f2 f2b vdd vdd pmos_lvt l=20n nfin=24  ; f2 divider switch, one size
Cws3f2 s3f2 vss {0.15f*wire_scale}
Cs3f3a n3 s3f3 {2.53f*cap_scale}
Cs3f3b s3f3 vss {13.47f*cap_scale}
Ns3f3 s3f3 f3b vdd vdd pmos_lvt l=20n nfin=24  ; f3 divider switch, one size
Cws3f3 s3f3 vss {0.15f*wire_scale}
Cs3f4a n3 s3f4 {3.578f*cap_scale}
Cs3f4b s3f4 vss {12.42f*cap_scale}
Ns3f4 s3f4 f4b vdd vdd pmos_lvt l=20n nfin=24  ; f4 divider switch, one size
Cws3f4 s3f4 vss {0.15f*wire_scale}
Cs3f5a n3 s3f5 {5.06f*cap_scale}
Cs3f5b s3f5 vss {10.94f*cap_scale}
Ns3f5 s3f5 f5b vdd vdd pmos_lvt l=20n nfin=24  ; f5 divider switch, one size
Cws3f5 s3f5 vss {0.15f*wire_scale}
Cs3f6a n3 s3f6 {7.155f*cap_scale}
Cs3f6b s3f6 vss {8.845f*cap_scale}
Ns3f6 s3f6 f6b vdd vdd pmos_lvt l=20n nfin=24  ; f6 divider switch, one size
Cws3f6 s3f6 vss {0.15f*wire_scale}

.ends dco
