* split_loop: the geometric-mean translinear loop of the splitter (Q1-Q4)
* Up-down loop: Q1 and Q4 stand on the shift node S, Q2 and Q3 on the
* floating node X, so VBE1 - VBE2 + VBE3 - VBE4 = 0 and
*   I(Q2) I(Q4) = I(Q1) I(Q3) (A2 A4)/(A1 A3) = Iq^2,   I(Q4) = I1, I(Q2) = I2.
* S is common to Q1 and Q4 and cancels; it keeps X = S + VT ln(I1/Iq) above
* ground down to I1 = Iq/2000 (Section 3.1 of the source paper).
* pins: p (Iq into Q1), q (Iq into Q3; base of Q4, read by the divider),
*       c2 (I2 out, sinking), c4 (I1 in: the filter's input node),
*       x (floating emitters, driven by the nullor), s (shift node), vss
.subckt split_loop p q c2 c4 x s vss
* Q1: diode at Iq, one unit: sets P = S + VBE(Iq); only bias, so one draw will do
xq1 p p s vss npn13G2 Nx=1 selft=0
* Q2: I2 = Iq^2/I1, one unit (its area sets the product, not the offset)
xq2 c2 p x vss npn13G2 Nx=1 selft=0
* Q3: diode at Iq, 4 separate units so that X sits VT ln(I1/Iq) above S (areas equal to Q4)
xq3a q q x vss npn13G2 Nx=1 selft=0
xq3b q q x vss npn13G2 Nx=1 selft=0
xq3c q q x vss npn13G2 Nx=1 selft=0
xq3d q q x vss npn13G2 Nx=1 selft=0
* Q4: the I1 input device; its VBE is the I1 term of the divider (Q15a reads Q),
* so it is a K = 4 array of separate units matched with Q13b (first cut; R4 wants more)
xq4a c4 q s vss npn13G2 Nx=1 selft=0
xq4b c4 q s vss npn13G2 Nx=1 selft=0
xq4c c4 q s vss npn13G2 Nx=1 selft=0
xq4d c4 q s vss npn13G2 Nx=1 selft=0
* wire load estimate: 5 fF a net until drawn
cw1 p vss 5f
cw2 q vss 5f
cw3 x vss 5f
cw4 c2 vss 5f
.ends split_loop
