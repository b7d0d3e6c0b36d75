* div_loop, extracted by Magic
.subckt div_loop d c12 q bb c15a vc x s vss
X0 c15a q x vss npn13g2 nx=1
X1 bb bb s vss npn13g2 nx=1
Cw0 bb c15a 20f
Cw1 c15a vss 3.0e-14
Cw2 c12 d 5e-14
Cw3 bb vss 0.1p
.ends div_loop
