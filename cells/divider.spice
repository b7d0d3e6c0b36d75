* One-quadrant dividers with their shared nullor
.subckt divider vdd vss vpn vnn id i2 q vc c12 x s
* In source: one PMOS unit at vpn
xmin c12 vpn vdd vdd sg13_lv_pmos w=2u l=10u
* Q16: nullor follower, one unit, about 4 In at rest
xq16 vdd b16 x vss npn13G2 Nx=1 selft=0
* loop probe: 10 kohm rppd in Q16's base lead (loops bench)
xrlg id b16 vss rppd w=0.5u l=19u b=0
* compensation: 2 pF cap_cmim (36.5 um square) on Q14's collector puts the loop's
* crossover, gm14/C = Id/(VT C), near 180 kHz, below the Q12 diode's pole
* (gm12/C at In = 13 nA, about 0.5 MHz)
xcc id vss cap_cmim w=36.5u l=36.5u
* X tail: eight NMOS units at vnn, about 6.4 In (a unit reads 20% low with
* its drain at X). Q16 carries the tail less In, Iout1 and Iout2; at 240 nA
* peak, where Iout crosses zero while I1 peaks, In + Iout1 + Iout2 reaches about
* 5 In, and four units let Q16 cut off there (V3)
xmt1 x vnn vss vss sg13_lv_nmos w=2u l=10u
xmt2 x vnn vss vss sg13_lv_nmos w=2u l=10u
xmt3 x vnn vss vss sg13_lv_nmos w=2u l=10u
xmt4 x vnn vss vss sg13_lv_nmos w=2u l=10u
xmt5 x vnn vss vss sg13_lv_nmos w=2u l=10u
xmt6 x vnn vss vss sg13_lv_nmos w=2u l=10u
xmt7 x vnn vss vss sg13_lv_nmos w=2u l=10u
xmt8 x vnn vss vss sg13_lv_nmos w=2u l=10u
* Iout1 mirror onto C, the I1 path's one PMOS mirror (the I2 path's is the
* splitter's). Noise on C is referred to the input times Id/In (4.6 at rest),
* so each side is degenerated: 7.5 Mohm, 50 mV at the 6.5 nA rest, 0.15 V
* at the 20 nA peak, 0.28 V at rest at ITUNE 100 nA (37 nA). W/L = 4 gives
* back about 50 mV of VSG for Q15a's collector
xm17 c15a c15a s17 vdd sg13_lv_pmos w=16u l=4u
xr17 vdd s17 vss rhigh w=0.5u l=184u b=14
xm18 vc c15a s18 vdd sg13_lv_pmos w=16u l=4u
xr18 vdd s18 vss rhigh w=0.5u l=184u b=14
xloop id c12 q i2 c15a vc x s vss div_loop
* wire load estimate: 5 fF a net until drawn
cw1 c15a vss 5f
.ends divider
