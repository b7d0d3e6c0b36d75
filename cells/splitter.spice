* Geometric-mean current splitter
.subckt splitter vdd vss vbp vbn iin vcm i2out q s
* Iq sources: unit PMOS (w=2u l=10u) at vbp give IP = 30 nA; drains sit near 0.85 V
xmq1 p vbp vdd vdd sg13_lv_pmos w=2u l=10u
xmq3 q vbp vdd vdd sg13_lv_pmos w=2u l=10u
* Q5: nullor follower, two units at about 1.4 Iq
* iin: 0.34 pF on chip, pole 126 kHz at the 7 nA trough of I1. Extracted
* 0.46 pF (both leaves), 92 kHz, under R9's 100 kHz. The host's 2 pF takes it to 18 kHz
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
* I2 mirror, the I2 path's one PMOS mirror: diode on Q2's collector, outputs
* to the input node (I1 = Iin + I2), the return mirror and the divider.
* W*L = 64 um2 for flicker and about 1% sigma a pair; 1 Mohm degeneration
* (30 mV at Iq) halves each device's noise power. Its four gates put the
* trough's pole under R9's 100 kHz: the thd bench checks it
* c2: 0.84 pF, pole 31 kHz at the 7 nA trough (0.85 pF, 31 kHz extracted)
xm8 c2 c2 s8 vdd sg13_lv_pmos w=8u l=8u
xr8 vdd s8 vss rhigh w=0.5u l=92u b=3
xm9 iin c2 s9 vdd sg13_lv_pmos w=8u l=8u
xr9 vdd s9 vss rhigh w=0.5u l=92u b=3
xm10 n6 c2 s10 vdd sg13_lv_pmos w=8u l=8u
xr10 vdd s10 vss rhigh w=0.5u l=92u b=3
xm11 i2out c2 s11 vdd sg13_lv_pmos w=8u l=8u
xr11 vdd s11 vss rhigh w=0.5u l=92u b=3
* Bypass R8 and R9 above the band: near the nullor's 70 kHz crossover c2
* then sits at about 1/gm of M8, which moves its pole (2.2 Mohm with 0.7 pF,
* 100 kHz at rest, slow_cold) up. R9's cap stays small (zero near 80 kHz),
* because a bypassed M9 lifts the crossover and adds noise at the band's top.
* M10 and M11 stay degenerated: bypassing them as well cost 5 degrees.
* PLUS (the model's 55 mohm and its inner node) goes on vdd. With PLUS on
* s8 and s9 the op at tt failed gmin stepping
xcb8 vdd s8 cap_cmim w=64u l=64u
xcb9 vdd s9 cap_cmim w=37u l=37u
* return mirror (NMOS): sinks the I2 copy from X, so Q5 stays at 2 Iq
* n6: 0.12 pF and its 0.1 pF wire load, pole 150 kHz at the 7 nA trough
xm6 n6 n6 vss vss sg13_lv_nmos w=2u l=10u
xm7 x n6 vss vss sg13_lv_nmos w=2u l=10u
* VCM replica of the input node's rest, S - VT ln 4 + VBE(Q5): five units at
* Iq on S give S + VBE(Iq) - VT ln 5, within 3 mV of it at all three corners
* (0.3 nA through the host's 10 Mohm, V6)
xmv vcm vbp vdd vdd sg13_lv_pmos w=2u l=10u
xqv_1 vcm vcm s vss npn13G2 Nx=1 selft=0
xqv_2 vcm vcm s vss npn13G2 Nx=1 selft=0
xqv_3 vcm vcm s vss npn13G2 Nx=1 selft=0
xqv_4 vcm vcm s vss npn13G2 Nx=1 selft=0
xqv_5 vcm vcm s vss npn13G2 Nx=1 selft=0
* shift node S: NMOS diode, w=1.5u l=10u: about 0.26 V at 180 nA (tt), 0.2 V at ff 70 C;
* its impedance cancels in the loops, its level keeps X and the divider's X off ground
xms s s vss vss sg13_lv_nmos w=1.5u l=10u
xloop p q c2 iin x s vss split_loop
* wire load estimate until drawn: the 0.1 pF wiring budget on the
* high-impedance nets, 5 fF on S and on iin's hops between the drawn leaves
cw1 iin vss 5f
cw2 n6 vss 100f
cw3 s vss 5f
cw4 vcm vss 100f
.ends splitter
