* divider: the two one-quadrant dividers with their shared nullor (Section 3.2)
* C receives Iout2 - Iout1 = In (I2 - I1)/Id = -In Iin/Id (R1 sign).
* Nullor: emitter follower Q16 from Q14's collector (where Id enters) onto X;
* X up lifts Q14's base through the Q12 diode, Q14 draws more and pulls its
* collector down: negative feedback. The tail comes from the same In0 + Ictl
* sum, so Q16 carries about In at every setting (R8).
* pins: vdd vss vpn vnn (In bias units), id (Id in, sourced by sinhcosh),
*       i2 (I2 in, from the splitter), q (splitter's Q node), vc (capacitor),
*       c12 (In node: the slew boost adds here), x (X node: the boost's tail), s (shift node)
.subckt divider vdd vss vpn vnn id i2 q vc c12 x s
* In source: one PMOS unit at vpn
xmin c12 vpn vdd vdd sg13_lv_pmos w=2u l=10u
* Q16: nullor follower, one unit; carries the tail less In, Iout1 and Iout2, about In at rest
xq16 vdd b16 x vss npn13G2 Nx=1 selft=0
* loop probe: 10 kohm rppd in Q16's base lead (loops bench)
xrlg id b16 vss rppd w=0.5u l=19u b=0
* compensation: 2 pF cap_cmim (36.5 um square) on Q14's collector puts the loop's
* crossover, gm14/C = Id/(VT C), near 180 kHz, below the Q12 diode's pole
* (gm12/C at In = 13 nA, about 0.5 MHz)
xcc id vss cap_cmim w=36.5u l=36.5u
* X tail: four NMOS units at vnn. A unit reads about 20% low with its drain at
* X (0.25 V) against the reference's 0.7 V, so four give about 3.2 In: Q16
* keeps about In at rest and the outputs may reach twice their rest value
xmt1 x vnn vss vss sg13_lv_nmos w=2u l=10u
xmt2 x vnn vss vss sg13_lv_nmos w=2u l=10u
xmt3 x vnn vss vss sg13_lv_nmos w=2u l=10u
xmt4 x vnn vss vss sg13_lv_nmos w=2u l=10u
* Iout1 mirror (PMOS) sources Iout1 onto C, the I1 path's one mirror (the I2
* path's is the splitter's); its noise is referred to the input times Id/In
xm17 c15a c15a vdd vdd sg13_lv_pmos w=8u l=8u
xm18 vc c15a vdd vdd sg13_lv_pmos w=8u l=8u
xloop id c12 q i2 c15a vc x s vss div_loop
* wire load estimate: 5 fF a net until drawn
cw1 c15a vss 5f
.ends divider
