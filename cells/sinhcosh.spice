* Sinh/cosh stage
.subckt sinhcosh vdd vss vbp vbn vcp s4 vc id iin ioutp ioutn bstp bstn

* bias reference for the degenerated Ir sources
* 0.1 V across 3.3 Mohm at IP: gm R about 3, so each source's own noise is
* about a fifth of a plain unit's, and the reference's noise is common to I+ and I-
xmrf vbd vbd srf vdd sg13_lv_pmos w=4u l=20u
xrrf vdd srf vss rhigh w=0.5u l=121u b=9
xmrn vbd vbn vss vss sg13_lv_nmos w=2u l=10u

* I- loop
* Q21 diode at 4 Ir (32 x Nx=8, four times Q22's area): its VBE noise and its
* source's are a quarter of the power at Ir. Q21 sets I- for the loop and its
* copy alike, so its area draw is no offset term
xm21 r4 vbd s21 vdd sg13_lv_pmos w=4u l=20u m=4
xr21 vdd s21 vss rhigh w=0.5u l=152u b=1
* r4: 1.26 pF, pole 590 kHz at Q21's 120 nA, which does not fall

* I+ loop, as the I- loop with V'C and S4 exchanged
xm23 b23 vbd s23 vdd sg13_lv_pmos w=4u l=20u m=4
xr23 vdd s23 vss rhigh w=0.5u l=152u b=1
* b23: 1.26 pF, pole 590 kHz at Q23's 120 nA, which does not fall

* translinear arrays (drawn leaf): Q21 to Q26, the Id copies and the clamp senses.
* Q22 gives I- = Ir exp(-Vin/VT), Q24 I+ = Ir exp(Vin/VT). Q25 (IOUTN sinks
* it) is Q22's 64-unit pair: 0.53 nA sigma. An NMOS turnaround of a PMOS copy
* matches better at random, but its VDS differs from its diode's by 0.3 V and
* the kit's NMOS reads about 4% per 100 mV: 4.5 nA of systematic offset at
* slow_cold. Q26 (the feedback copy of I+, sunk from the input node) pairs Q24
xloop r4 b23 vcp s4 cm cp iin ioutn ndp ndm clm clp vss sinh_loop

* I- mirror: -Iout feedback (I- sourced into the input node).
* 0.75 Mohm degeneration: the feedback copy must carry the clamp level
* (8 Ir and its overshoot, about 270 nA) at 1.2 V, 0 C, slow, where 1.5 Mohm
* let Mm2 fall away from its diode at 190 nA with its drain on the input
* node. Its noise enters at the input node and is low-passed like the signal.
* cm: pole above 35 kHz at the 7 nA trough (two gates and the boost's quarter copy)
xmm0 cm cm smm0 vdd sg13_lv_pmos w=16u l=4u
xrmm0 vdd smm0 vss rhigh w=0.5u l=92u b=2
xmm2 iin cm smm2 vdd sg13_lv_pmos w=16u l=4u
xrmm2 vdd smm2 vss rhigh w=0.5u l=92u b=2

* I+ mirror: IOUTP (I+ sourced to the next stage)
* 1.5 Mohm: its noise reaches the output flat; 0.19 V at the 127 nA peak
* cp: pole above 35 kHz at the 7 nA trough (two gates and the boost's quarter copy)
xmp0 cp cp smp0 vdd sg13_lv_pmos w=16u l=4u
xrmp0 vdd smp0 vss rhigh w=0.5u l=92u b=5
xmp2 ioutp cp smp2 vdd sg13_lv_pmos w=16u l=4u
xrmp2 vdd smp2 vss rhigh w=0.5u l=92u b=5

* Id copies: I+/2 and I-/2 from 32-unit copies of Q24 and Q22, each into an
* undegenerated PMOS diode and copied 1:2 by two units (a w=8u copy read 4%
* low) into the divider's Id node. The id
* node sits at X + VBE(Q16), about 1.0 V at 1.2 V, 0 C, slow: a copy of the
* degenerated mirrors had 0.2 V for R I and VSD there and clipped at 130 nA
* (W1); these copies keep 0.2 V of VSD at any current. Their noise multiplies
* the signal only. W*L 16 um2 and 32 units: about 2% sigma on Id, an fc term
* ndp, ndm: about 0.25 pF, pole 60 kHz at the 3.5 nA trough of I+/2, where
* the other half carries Id
xmdp0 ndp ndp vdd vdd sg13_lv_pmos w=4u l=4u
xmdp1a id ndp vdd vdd sg13_lv_pmos w=4u l=4u
xmdp1b id ndp vdd vdd sg13_lv_pmos w=4u l=4u
xmdm0 ndm ndm vdd vdd sg13_lv_pmos w=4u l=4u
xmdm1a id ndm vdd vdd sg13_lv_pmos w=4u l=4u
xmdm1b id ndm vdd vdd sg13_lv_pmos w=4u l=4u

* clamps: I+ and I- held at 8 Ir. A 16-unit copy (I/4) meets two IP units;
* the excess, times eight, charges C (I- clamp) or empties it (I+ clamp), so
* neither current can leave the range of its feedback copy (W1). Both
* thresholds are npn copies against vbp units, so the halves clip alike.
* Mco and Mcpo sit at VSG = 0 below the threshold. At ff 70 C at l=2u, Mco
* put 0.43 nA onto C and the Qco copies of Mcpo's leak took 0.43 nA off it;
* l=4u halves both, whose difference is a matter of matching
* (senses Qcm and Qcp in the leaf)
xmcm1 clm vbp vdd vdd sg13_lv_pmos w=2u l=10u
xmcm2 clm vbp vdd vdd sg13_lv_pmos w=2u l=10u
xmcd clm clm vdd vdd sg13_lv_pmos w=1u l=4u
* times eight: at times four the I+ clamp let I+ run 19% over its threshold
* at 1 uA in (slow_cold), and the halves differed by 7%
xmco vc clm vdd vdd sg13_lv_pmos w=1u l=4u m=8
xmcp1 clp vbp vdd vdd sg13_lv_pmos w=2u l=10u
xmcp2 clp vbp vdd vdd sg13_lv_pmos w=2u l=10u
xmcpd clp clp vdd vdd sg13_lv_pmos w=1u l=4u
xmcpo clq clp vdd vdd sg13_lv_pmos w=1u l=4u
* npn diode and copies: with no excess clq floats near 0.3 V, so the copies
* draw pA from C
xqcq clq clq vss vss npn13G2 Nx=1 selft=0
xqco_1 vc clq vss vss npn13G2 Nx=1 selft=0
xqco_2 vc clq vss vss npn13G2 Nx=1 selft=0
xqco_3 vc clq vss vss npn13G2 Nx=1 selft=0
xqco_4 vc clq vss vss npn13G2 Nx=1 selft=0
xqco_5 vc clq vss vss npn13G2 Nx=1 selft=0
xqco_6 vc clq vss vss npn13G2 Nx=1 selft=0
xqco_7 vc clq vss vss npn13G2 Nx=1 selft=0
xqco_8 vc clq vss vss npn13G2 Nx=1 selft=0

* slew boost sense: Id/4, from quarter copies of the mirrors with four times
* their degeneration, so that the copy follows the mirrors at every current;
* small gates keep the signal mirrors' trough pole (R9)
xmbm nb cm sbm vdd sg13_lv_pmos w=4u l=4u
xrbm vdd sbm vss rhigh w=0.5u l=184u b=5
xmbp nb cp sbp vdd sg13_lv_pmos w=4u l=4u
xrbp vdd sbp vss rhigh w=0.5u l=184u b=11
* threshold: two IP units here and the IP bleed below, Id = 12 Ir: above the
* 7 Ir of the 240 nA peak, and under the 0.35 uA that the degenerated I- mirror
* allows while C starts from 0 V at 1.2 V, 0 C, slow
xmbs nb vbn vss vss sg13_lv_nmos w=2u l=10u m=2
* excess above the threshold: diode Mb1, copied into the In node and the tail
xmb1 nb nb vss vss sg13_lv_nmos w=1u l=10u
xmb2 nbp nb vss vss sg13_lv_nmos w=1u l=10u
xmb5 bstn nb vss vss sg13_lv_nmos w=3u l=10u
* Mb2 leaks nA at ff 70 C (V2): an IP bleed into nbp keeps Mb3 and Mb4 off
* until Mb2 carries more than IP. Mb4 copies Mb3 twice at W/L = 0.1, so its
* own leak at VSG = 0 stays near 10 pA at ff 70 C
xmbb nbp vbp vdd vdd sg13_lv_pmos w=2u l=10u
xmb3 nbp nbp vdd vdd sg13_lv_pmos w=0.5u l=10u
xmb4 bstp nbp vdd vdd sg13_lv_pmos w=1u l=10u

* wire load estimate: 5 fF a net until drawn
cw1 r4 vss 5f
cw2 b23 vss 5f
cw3 cm vss 5f
cw4 cp vss 5f
cw6 ndp vss 5f
cw7 ndm vss 5f
cw8 clm vss 5f
cw9 clp vss 5f
cw10 clq vss 5f
cw5 nb vss 5f
.ends sinhcosh
