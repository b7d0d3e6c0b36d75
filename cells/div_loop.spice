* div_loop: the two one-quadrant translinear dividers (Section 3.2), sharing
* one In device (Q12) and one Id device (Q14).
* Q14 (Id, the nullor's input device, on S) and Q12 (diode at In, from Q14's
* base down to X) put the floating node X at
*   X = S + VBE(Id) - VBE(In),
* so each output device with its emitter on X gives
*   Iout1 = I1 In/Id   (Q15a: base on Q, i.e. the splitter's Q4 = S + VBE(I1))
*   Iout2 = I2 In/Id   (Q15b: base on Q13b's diode, S + VBE(I2)).
* The I1 term is read straight off the splitter's Q4 (same S), so the I1 path
* has no mirror and no extra device; the I2 path has the splitter's I2 mirror.
* pins: d (Id in: Q14's collector), c12 (In in: Q12's diode, Q14's base), q (splitter's Q node), bb (I2 in),
*       c15b (Iout2 out, sinking, to the PMOS mirror onto C), vc (C: Iout1 sunk here),
*       x (floating emitters), s (shift node), vss
.subckt div_loop d c12 q bb c15b vc x s vss
* Q14: Id input device, 8 separate units: Id/In sets fc, so Q12/Q14 are equal arrays (fc spread 5%, not 14%)
xq14a d c12 s vss npn13G2 Nx=1 selft=0
xq14b d c12 s vss npn13G2 Nx=1 selft=0
xq14c d c12 s vss npn13G2 Nx=1 selft=0
xq14d d c12 s vss npn13G2 Nx=1 selft=0
xq14e d c12 s vss npn13G2 Nx=1 selft=0
xq14f d c12 s vss npn13G2 Nx=1 selft=0
xq14g d c12 s vss npn13G2 Nx=1 selft=0
xq14h d c12 s vss npn13G2 Nx=1 selft=0
* Q12: In diode from Q14's base to X, 8 separate units (equal to Q14)
xq12a c12 c12 x vss npn13G2 Nx=1 selft=0
xq12b c12 c12 x vss npn13G2 Nx=1 selft=0
xq12c c12 c12 x vss npn13G2 Nx=1 selft=0
xq12d c12 c12 x vss npn13G2 Nx=1 selft=0
xq12e c12 c12 x vss npn13G2 Nx=1 selft=0
xq12f c12 c12 x vss npn13G2 Nx=1 selft=0
xq12g c12 c12 x vss npn13G2 Nx=1 selft=0
xq12h c12 c12 x vss npn13G2 Nx=1 selft=0
* Q13b: I2 diode, K = 4 units (matched with the splitter's Q4 array)
xq13ba bb bb s vss npn13G2 Nx=1 selft=0
xq13bb bb bb s vss npn13G2 Nx=1 selft=0
xq13bc bb bb s vss npn13G2 Nx=1 selft=0
xq13bd bb bb s vss npn13G2 Nx=1 selft=0
* Q15a: Iout1 output, K = 4 units, collector on C (sinks Iout1: R1 sign)
xq15aa vc q x vss npn13G2 Nx=1 selft=0
xq15ab vc q x vss npn13G2 Nx=1 selft=0
xq15ac vc q x vss npn13G2 Nx=1 selft=0
xq15ad vc q x vss npn13G2 Nx=1 selft=0
* Q15b: Iout2 output, K = 4 units, to the PMOS mirror that sources it onto C
xq15ba c15b bb x vss npn13G2 Nx=1 selft=0
xq15bb c15b bb x vss npn13G2 Nx=1 selft=0
xq15bc c15b bb x vss npn13G2 Nx=1 selft=0
xq15bd c15b bb x vss npn13G2 Nx=1 selft=0
* wire load estimate: 5 fF a net until drawn
cw1 d vss 5f
cw2 c12 vss 5f
cw3 bb vss 5f
cw4 x vss 5f
cw5 c15b vss 5f
.ends div_loop
