* splitter: geometric-mean current splitter, final form of Section 3.1
*   I1 - I2 = Iin (the I2 copy M9 returns to the input node),  I1 I2 = Iq^2 (split_loop)
* Nullor: emitter follower Q5 from the input node onto X. Reduced-bias return:
* X's tail is 3 Iq plus a copy of I2 (M7), so Q5 carries 2 Iq whatever I2 is.
* Also holds the shift node S (shared with the divider: it cancels in both loops)
* and the VCM replica of the input node's rest voltage.
* pins: vdd vss vbp vbn (bias, 30 nA units), iin (input node), vcm (replica out),
*       i2out (I2 copy sourced into the divider), q (Q node to the divider), s (shift node)
.subckt splitter vdd vss vbp vbn iin vcm i2out q s
* Iq sources: unit PMOS (w=2u l=10u) at vbp give IP = 30 nA; drains sit near 0.85 V
xmq1 p vbp vdd vdd sg13_lv_pmos w=2u l=10u
xmq3 q vbp vdd vdd sg13_lv_pmos w=2u l=10u
* Q5: nullor follower at 2 Iq, two separate units, so that the input node rests
* at S + VBE(Iq, one unit), which the VCM replica copies
xq5a vdd b5 x vss npn13G2 Nx=1 selft=0
xq5b vdd b5 x vss npn13G2 Nx=1 selft=0
* loop probe: 10 kohm rppd (38 squares) in Q5's base lead, the point where the
* loops bench measures this nullor's return ratio; 0.2 nA of base current
* drops 2 uV across it
xrlg iin b5 vss rppd w=0.5u l=19u b=0
* X tail: three NMOS units (VDS down to 0.12 V at X's lowest); at X's 0.26 V a
* unit reads about 20% under IP, so Q5 carries about 1.4 Iq at rest
xmt1 x vbn vss vss sg13_lv_nmos w=2u l=10u
xmt2 x vbn vss vss sg13_lv_nmos w=2u l=10u
xmt3 x vbn vss vss sg13_lv_nmos w=2u l=10u
* I2 mirror (PMOS, the I2 path's one mirror): diode on Q2's collector,
* outputs to the input node (I1 = Iin + I2), to the return mirror and to the divider.
* w=8u l=8u: W*L = 64 um2 for less flicker (R5; below fc these mirrors lead
* the noise), sigma(dI/I) about 1% a pair; four gates near 0.6 pF put the 7 nA
* trough's pole near 40 kHz, under R9's 100 kHz: THD at 120 nA peak is the check
xm8 c2 c2 vdd vdd sg13_lv_pmos w=8u l=8u
xm9 iin c2 vdd vdd sg13_lv_pmos w=8u l=8u
xm10 n6 c2 vdd vdd sg13_lv_pmos w=8u l=8u
xm11 i2out c2 vdd vdd sg13_lv_pmos w=8u l=8u
* return mirror (NMOS): sinks the I2 copy from X, so Q5 stays at 2 Iq
xm6 n6 n6 vss vss sg13_lv_nmos w=2u l=10u
xm7 x n6 vss vss sg13_lv_nmos w=2u l=10u
* VCM replica: one NPN unit at Iq on S, as the input node rests (S + VBE(Iq));
* the host's 10 Mohm draws a few nA from it
xmv vcm vbp vdd vdd sg13_lv_pmos w=2u l=10u
xqv vcm vcm s vss npn13G2 Nx=1 selft=0
* shift node S: NMOS diode, w=1.5u l=10u: about 0.26 V at 180 nA (tt), 0.2 V at ff 70 C;
* its impedance cancels in the loops, its level keeps X and the divider's X off ground
xms s s vss vss sg13_lv_nmos w=1.5u l=10u
xloop p q c2 iin x s vss split_loop
* wire load estimate: 5 fF a net until drawn
cw1 iin vss 5f
cw2 n6 vss 5f
cw3 s vss 5f
cw4 vcm vss 5f
.ends splitter
