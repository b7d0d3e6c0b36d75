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
* source's are a quarter of the power at Ir
xm21 r4 vbd s21 vdd sg13_lv_pmos w=4u l=20u m=4
xr21 vdd s21 vss rhigh w=0.5u l=152u b=1
* r4: 1.26 pF, pole 590 kHz at Q21's 120 nA, which does not fall (1.53 pF extracted)

* I+ loop, as the I- loop with V'C and S4 exchanged
xm23 b23 vbd s23 vdd sg13_lv_pmos w=4u l=20u m=4
xr23 vdd s23 vss rhigh w=0.5u l=152u b=1
* b23: 1.26 pF, pole 590 kHz at Q23's 120 nA, which does not fall (1.53 pF extracted)

* translinear arrays: Q21 and Q23 (loop diodes), Q22 and Q24 (I- and I+),
* Q25 (output copy of I-) and Q26 (feedback copy of I+)
xloop r4 b23 vcp s4 cm cp iin ioutn vss sinh_loop

* I- mirror: Id share and -Iout feedback (I- sourced into the input node).
* 1.5 Mohm degeneration: 45 mV at rest, 0.19 V at the 127 nA peak of I+ or
* I-, which leaves Q22 and Q24 0.2 V of VCE at 1.2 V; each device's noise
* power falls about 2.5 times. W/L = 4 gives back about 50 mV of VSG.
* At 1.2 V, 0 C, slow Mm2 falls behind its diode from 190 nA, under the
* clamp level; 1.0 Mohm covered it, but the op at slow_cold then failed
* W*L = 16 um2: at 64 um2 the gates held cm's trough pole at 32 kHz, which
* set THD at 4 kHz on the 8 kHz setting (2.17% at tt). A quarter of the
* area costs 0.1 dB of dynamic range in flicker noise and doubles each
* pair's offset sigma
* cm: 0.42 pF extracted, pole about 59 kHz at the 7 nA trough, under R9's 100 kHz
xmm0 cm cm smm0 vdd sg13_lv_pmos w=8u l=2u
xrmm0 vdd smm0 vss rhigh w=0.5u l=92u b=5
xmm1 id cm smm1 vdd sg13_lv_pmos w=8u l=2u
xrmm1 vdd smm1 vss rhigh w=0.5u l=92u b=5
xmm2 iin cm smm2 vdd sg13_lv_pmos w=8u l=2u
xrmm2 vdd smm2 vss rhigh w=0.5u l=92u b=5

* I+ mirror: Id share and IOUTP (I+ sourced to the next stage)
* Q24 sinks 2 I+ into two diodes, Mp0 and Mp0b, and each copy takes one
* diode's current: the diodes' noise and Q24's reach IOUTP at half their
* power, 0.28 dB of dynamic range at tt, 70 C, 1.4 V (noise bench, schematic)
* cp: two diodes at I+ each, 99 fF of wiring in sinh_loop
xmp0 cp cp smp0 vdd sg13_lv_pmos w=8u l=2u
xrmp0 vdd smp0 vss rhigh w=0.5u l=92u b=5
xmp0b cp cp smp0b vdd sg13_lv_pmos w=8u l=2u
xrmp0b vdd smp0b vss rhigh w=0.5u l=92u b=5
xmp1 id cp smp1 vdd sg13_lv_pmos w=8u l=2u
xrmp1 vdd smp1 vss rhigh w=0.5u l=92u b=5
xmp2 ioutp cp smp2 vdd sg13_lv_pmos w=8u l=2u
xrmp2 vdd smp2 vss rhigh w=0.5u l=92u b=5

* clamps: I+ and I- held at 7.5 IP. A 17-unit copy meets two IP units; at
* 8 IP (16 units) the negative half rode up to the clamp at 240 nA in and
* overload_gain read 1.002 at slow_cold, where Mm2 falls behind from 190 nA.
* The excess, times eight, charges C (I- clamp) or empties it (I+ clamp), so
* the output copies stay bounded where a feedback copy falls behind its diode
* (W1). Both thresholds are npn copies against vbp units, so the halves
* clip alike. Below the threshold the IP units sit in triode and Mco and
* Mcpo near VSG = 0: at ff 70 C Mco leaks about 0.2 nA onto C at rest and
* the Qco copies of Mcpo's leak take nearly as much off it (l=4u; l=2u
* leaked twice as much)
* I- sense: a 17-unit copy of Q22 (17/64 of I-)
xqcm_01 clm r4 vcp vss npn13G2 Nx=1 selft=0
xqcm_02 clm r4 vcp vss npn13G2 Nx=1 selft=0
xqcm_03 clm r4 vcp vss npn13G2 Nx=1 selft=0
xqcm_04 clm r4 vcp vss npn13G2 Nx=1 selft=0
xqcm_05 clm r4 vcp vss npn13G2 Nx=1 selft=0
xqcm_06 clm r4 vcp vss npn13G2 Nx=1 selft=0
xqcm_07 clm r4 vcp vss npn13G2 Nx=1 selft=0
xqcm_08 clm r4 vcp vss npn13G2 Nx=1 selft=0
xqcm_09 clm r4 vcp vss npn13G2 Nx=1 selft=0
xqcm_10 clm r4 vcp vss npn13G2 Nx=1 selft=0
xqcm_11 clm r4 vcp vss npn13G2 Nx=1 selft=0
xqcm_12 clm r4 vcp vss npn13G2 Nx=1 selft=0
xqcm_13 clm r4 vcp vss npn13G2 Nx=1 selft=0
xqcm_14 clm r4 vcp vss npn13G2 Nx=1 selft=0
xqcm_15 clm r4 vcp vss npn13G2 Nx=1 selft=0
xqcm_16 clm r4 vcp vss npn13G2 Nx=1 selft=0
xqcm_17 clm r4 vcp vss npn13G2 Nx=1 selft=0
xmcm1 clm vbp vdd vdd sg13_lv_pmos w=2u l=10u
xmcm2 clm vbp vdd vdd sg13_lv_pmos w=2u l=10u
xmcd clm clm vdd vdd sg13_lv_pmos w=1u l=4u
* times eight: the excess gain sets how far I+ and I- pass their threshold
* at 1 uA in; at times four the halves differed by 7% (slow_cold)
xmco vc clm vdd vdd sg13_lv_pmos w=1u l=4u m=8
* I+ sense: a 17-unit copy of Q24 (17/64 of I+)
xqcp_01 clp b23 s4 vss npn13G2 Nx=1 selft=0
xqcp_02 clp b23 s4 vss npn13G2 Nx=1 selft=0
xqcp_03 clp b23 s4 vss npn13G2 Nx=1 selft=0
xqcp_04 clp b23 s4 vss npn13G2 Nx=1 selft=0
xqcp_05 clp b23 s4 vss npn13G2 Nx=1 selft=0
xqcp_06 clp b23 s4 vss npn13G2 Nx=1 selft=0
xqcp_07 clp b23 s4 vss npn13G2 Nx=1 selft=0
xqcp_08 clp b23 s4 vss npn13G2 Nx=1 selft=0
xqcp_09 clp b23 s4 vss npn13G2 Nx=1 selft=0
xqcp_10 clp b23 s4 vss npn13G2 Nx=1 selft=0
xqcp_11 clp b23 s4 vss npn13G2 Nx=1 selft=0
xqcp_12 clp b23 s4 vss npn13G2 Nx=1 selft=0
xqcp_13 clp b23 s4 vss npn13G2 Nx=1 selft=0
xqcp_14 clp b23 s4 vss npn13G2 Nx=1 selft=0
xqcp_15 clp b23 s4 vss npn13G2 Nx=1 selft=0
xqcp_16 clp b23 s4 vss npn13G2 Nx=1 selft=0
xqcp_17 clp b23 s4 vss npn13G2 Nx=1 selft=0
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
* small gates (a quarter of a signal mirror's width) keep its trough pole (R9)
xmbm nb cm sbm vdd sg13_lv_pmos w=2u l=2u
xrbm vdd sbm vss rhigh w=0.5u l=184u b=11
xmbp nb cp sbp vdd sg13_lv_pmos w=2u l=2u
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

* wire load estimate until drawn: the 0.1 pF wiring budget on each
* high-impedance net (r4, b23, cm and cp are wired in the sinh_loop leaf)
cw5 nb vss 100f
cw8 clm vss 100f
cw9 clp vss 100f
cw10 clq vss 100f
.ends sinhcosh
