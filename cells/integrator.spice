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
* discharge switch, off in operation: w=0.5u l=2u, leakage well under 1 pA
xmd vc enb vss vss sg13_lv_nmos w=0.5u l=2u
* main buffer: Ib1 = 30 nA unit into Q19's collector
xmb1 n1 vbp vdd vdd sg13_lv_pmos w=2u l=10u
xq19 n1 vc vcp vss npn13G2 Nx=1 selft=0
xq20 vcp n1 vss vss npn13G2 Nx=1 selft=0
* reference VR: an NPN unit diode on an NMOS diode at 30 nA, about 0.8 V (tt);
* sets the rest voltage of C, which keeps Q15a out of saturation and Q20 above 0.15 V
xmr vr vbp vdd vdd sg13_lv_pmos w=2u l=10u
xqr vr vr nr vss npn13G2 Nx=1 selft=0
xmnr nr nr vss vss sg13_lv_nmos w=1u l=10u
* replica buffer for S4, same sizes and current as the main buffer
xmb2 n1r vbp vdd vdd sg13_lv_pmos w=2u l=10u
xq19r n1r vr s4 vss npn13G2 Nx=1 selft=0
xq20r s4 n1r vss vss npn13G2 Nx=1 selft=0
* Q19 base-current cancellation: Qbc carries Ib1 (NMOS unit in its emitter); its
* base current comes through PMOS diode Mbc1 and Mbc2 copies it into C
xqbc vdd nbc ebc vss npn13G2 Nx=1 selft=0
xmbt ebc vbn vss vss sg13_lv_nmos w=2u l=10u
xmbc1 nbc nbc vdd vdd sg13_lv_pmos w=2u l=4u
xmbc2 vc nbc vdd vdd sg13_lv_pmos w=2u l=4u
* wire load estimate: 5 fF a net until drawn
cw1 vcp vss 5f
cw2 s4 vss 5f
cw3 n1 vss 5f
cw4 n1r vss 5f
cw5 vr vss 5f
.ends integrator
