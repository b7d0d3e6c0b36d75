* integrator: the 50 pF grounded capacitor and its common-emitter buffer (Section 3.3)
*   V'C = VC - VBE(Q19): Q19 follows C, Q20 sinks whatever the sinh/cosh stage
*   pushes into V'C (Ir + I- and the I- copy), so V'C is a low-impedance node.
* A replica buffer (Q19r, Q20r) drives S4, the sinh/cosh stage's shift node, from
* a reference VR: Vin = V'C - S4 = VC - VR, and the two VBE(Q19) cancel.
* Q19's base current is cancelled by a copy of a replica's base current (R4).
* EN low: the switch empties C (C starts at 0 V after every enable).
* pins: vdd vss vbp vbn (bias), enb (high: core off), vc (capacitor), vcp (V'C), s4
.subckt integrator vdd vss vbp vbn enb vc vcp s4
* C: cap_cmim 182.5 um x 182.5 um = 33,300 um2 at 1.5 fF/um2 = 50 pF, to vss
xc vc vss cap_cmim w=182.5u l=182.5u
* discharge switch, off in operation: two minimum NMOS in series. Off leakage
* at ff 70 C and 0.85 V: 6.4 nA for one w=0.5u l=2u, 0.24 nA for one w=0.15u
* l=0.13u, 0.08 nA for this stack (leakage from C is offset times Id/In)
xmd1 vc enb nmd vss sg13_lv_nmos w=0.15u l=0.13u
xmd2 nmd enb vss vss sg13_lv_nmos w=0.15u l=0.13u
* main buffer: Ib1 = 4 x 30 nA into Q19's collector: Q19's VBE noise,
* VT sqrt(2q/Ib1), reaches the output as Vin noise times Id/VT (high-passed at
* fc), so the buffer runs at 120 nA rather than 30 (R5); its source units are
* the unit's W/L at four times the area, for less flicker
xmb1 n1 vbp vdd vdd sg13_lv_pmos w=4u l=20u m=4
xq19 n1 vc vcp vss npn13G2 Nx=1 selft=0
xq20 vcp b20 vss vss npn13G2 Nx=1 selft=0
* loop probe: 10 kohm rppd in Q20's base lead (loops bench)
xrlg n1 b20 vss rppd w=0.5u l=19u b=0
* reference VR: an NPN diode (four units) on an NMOS diode, about 0.85 V (tt);
* sets the rest voltage of C, which keeps Q15a out of saturation and Q20 above
* 0.15 V. NMOS W/L = 0.1 (VGS about 0.3 V at 120 nA, 0.22 V at ff 70 C, so
* V'C = VR - VBE(Q19) stays near 0.18 V at fast_hot; w=4u l=10u gave 0.09 V),
* at w=4u l=40u for less flicker. Its noise is Vin noise (R5), so VR is fed
* from vdd through rhigh, not from vbp: the PTAT's own noise on vbp would move
* VR by (1+n) VT dI/I whatever the current. 4.2 Mohm (rhigh w=0.5u, 1.4 mm in
* ten legs) gives about 120 nA at 1.3 V (95 nA at 1.2 V): the diodes' shot
* noise is half that at 30 nA and the resistor's thermal current noise is
* 63 fA/rtHz. The PMOS switch (on while enb is low) opens the branch when EN
* is low.
xmrs nrs enb vdd vdd sg13_lv_pmos w=1u l=0.5u
xrr nrs vr vss rhigh w=0.5u l=142u b=9
xqra vr vr nr vss npn13G2 Nx=1 selft=0
xqrb vr vr nr vss npn13G2 Nx=1 selft=0
xqrc vr vr nr vss npn13G2 Nx=1 selft=0
xqrd vr vr nr vss npn13G2 Nx=1 selft=0
xmnr nr nr vss vss sg13_lv_nmos w=4u l=40u
* replica buffer for S4, same sizes and current as the main buffer
xmb2 n1r vbp vdd vdd sg13_lv_pmos w=4u l=20u m=4
xq19r n1r vr s4 vss npn13G2 Nx=1 selft=0
xq20r s4 n1r vss vss npn13G2 Nx=1 selft=0
* Q19 base-current cancellation: Qbc carries Ib1 (four NMOS units in its emitter);
* its base current comes through PMOS diode Mbc1 and Mbc2 copies it into C
xqbc vdd nbc ebc vss npn13G2 Nx=1 selft=0
xmbt ebc vbn vss vss sg13_lv_nmos w=2u l=10u m=4
xmbc1 nbc nbc vdd vdd sg13_lv_pmos w=2u l=4u
xmbc2 vc nbc vdd vdd sg13_lv_pmos w=2u l=4u
* wire load estimate: 5 fF a net until drawn
cw1 vcp vss 5f
cw2 s4 vss 5f
cw3 n1 vss 5f
cw4 n1r vss 5f
cw5 vr vss 5f
.ends integrator
