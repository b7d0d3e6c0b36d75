* Sinh/cosh stage
.subckt sinhcosh vdd vss vbp vbn enb npg vcp s4 vc id iin ioutp ioutn bstp bstn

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
* r4: 1.26 pF, pole 590 kHz at Q21's 120 nA, which does not fall

* I+ loop, as the I- loop with V'C and S4 exchanged
xm23 b23 vbd s23 vdd sg13_lv_pmos w=4u l=20u m=4
xr23 vdd s23 vss rhigh w=0.5u l=152u b=1
* b23: 1.26 pF, pole 590 kHz at Q23's 120 nA, which does not fall

* translinear arrays: Q21 and Q23 (loop diodes), Q22 and Q24 (I- and I+),
* Q25 (output copy of I-) and Q26 (feedback copy of I+)
xloop r4 b23 vcp s4 cm cp iin n25 vss sinh_loop

* I- mirror: Id share and -Iout feedback (I- sourced into the input node).
* 1.5 Mohm degeneration: 45 mV at rest, 0.19 V at the 127 nA peak of I+ or
* I-, which leaves Q22 and Q24 0.2 V of VCE at 1.2 V; each device's noise
* power falls about 2.5 times. W/L = 4 gives back about 50 mV of VSG.
* At 1.2 V, 0 C, slow Mm2 falls behind its diode from 190 nA, under the
* clamp level; 1.0 Mohm covered it, but the op at slow_cold then failed
* cm: 0.70 pF, pole 35 kHz at the 7 nA trough, under R9's 100 kHz
xmm0 cm cm smm0 vdd sg13_lv_pmos w=16u l=4u
xrmm0 vdd smm0 vss rhigh w=0.5u l=92u b=5
xmm1 id cm smm1 vdd sg13_lv_pmos w=16u l=4u
xrmm1 vdd smm1 vss rhigh w=0.5u l=92u b=5
xmm2 iin cm smm2 vdd sg13_lv_pmos w=16u l=4u
xrmm2 vdd smm2 vss rhigh w=0.5u l=92u b=5

* I+ mirror: Id share and IOUTP (I+ sourced to the next stage)
* cp: 0.70 pF, pole 35 kHz at the 7 nA trough, under R9's 100 kHz
xmp0 cp cp smp0 vdd sg13_lv_pmos w=16u l=4u
xrmp0 vdd smp0 vss rhigh w=0.5u l=92u b=5
xmp1 id cp smp1 vdd sg13_lv_pmos w=16u l=4u
xrmp1 vdd smp1 vss rhigh w=0.5u l=92u b=5
xmp2 n2 cp smp2 vdd sg13_lv_pmos w=16u l=4u
xrmp2 vdd smp2 vss rhigh w=0.5u l=92u b=5

* clamps: I+ and I- held at 8 IP. A 16-unit copy (I/4) meets two IP units;
* the excess, times eight, charges C (I- clamp) or empties it (I+ clamp), so
* the output copies stay bounded where a feedback copy falls behind its diode
* (W1). Both thresholds are npn copies against vbp units, so the halves
* clip alike. Below the threshold the IP units sit in triode and Mco and
* Mcpo near VSG = 0: at ff 70 C Mco leaks about 0.2 nA onto C at rest and
* the Qco copies of Mcpo's leak take nearly as much off it (l=4u; l=2u
* leaked twice as much)
* I- sense: a 16-unit copy of Q22 (I-/4)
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
xmcm1 clm vbp vdd vdd sg13_lv_pmos w=2u l=10u
xmcm2 clm vbp vdd vdd sg13_lv_pmos w=2u l=10u
xmcd clm clm vdd vdd sg13_lv_pmos w=1u l=4u
* times eight: the excess gain sets how far I+ and I- pass their threshold
* at 1 uA in; at times four the halves differed by 7% (slow_cold)
xmco vc clm vdd vdd sg13_lv_pmos w=1u l=4u m=8
* I+ sense: a 16-unit copy of Q24 (I+/4)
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
xrbm vdd sbm vss rhigh w=0.5u l=184u b=11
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

* output mute at every start
* tm is held at 0 V while a clamp carries more than twice its threshold
* (I+ or I- above 16 Ir, which the clamps keep any input from reaching),
* while the supply is low (npg, from the integrator) and while EN is low.
* With tm at vdd every mute device is off, so the op is the released state
* start sense: the clamps' excess against two IP units, the rest into Mtd
xmtp ntr clp vdd vdd sg13_lv_pmos w=1u l=4u
xmtm ntr clm vdd vdd sg13_lv_pmos w=1u l=4u
xmts ntr vbn vss vss sg13_lv_nmos w=2u l=10u m=2
xmtd ntr ntr vss vss sg13_lv_nmos w=1u l=10u
* timer: about IP/10 into 1.5 pF. The op check reads IDD 1.2 to 1.5 ms
* after power-up, and at IP/20 IOUTN was still muted then at fast_hot
xmtc tm vbp vdd vdd sg13_lv_pmos w=2u l=100u
xctm tm vss cap_cmim w=31.6u l=31.6u
* reset: start sense, supply sense, EN low. Two minimum NMOS in series
* leak 0.08 nA at ff 70 C, where a w=1u l=10u device leaks nA
xmtb1 tm ntr ntb vss sg13_lv_nmos w=0.15u l=0.13u
xmtb2 ntb ntr vss vss sg13_lv_nmos w=0.15u l=0.13u
xmtg1 tm npg ntg vss sg13_lv_nmos w=0.15u l=0.13u
xmtg2 ntg npg vss vss sg13_lv_nmos w=0.15u l=0.13u
xmten tm enb vss vss sg13_lv_nmos w=0.15u l=0.13u

* IOUTN path: NMOS switch, and a PMOS that feeds Q25 from vdd while muted
* (l=2u: a w=1u l=1u feed leaked 0.45 nA off the output at tt)
xmon ioutn tm n25 vss sg13_lv_nmos w=1u l=0.13u
xmdv n25 tmu vdd vdd sg13_lv_pmos w=0.3u l=2u
* Drive the feed from a follower one VSG above tm, so that it is off once tm
* clears about 0.7 V, where the switch carries I- with Q25 out of
* saturation. Driven from tm, the feed held IOUTN until tm was within a
* threshold of vdd, 1.5 ms after IOUTP at fast_hot
xmfu vss tm tmu vdd sg13_lv_pmos w=0.5u l=2u
xmfs tmu vbp vdd vdd sg13_lv_pmos w=0.5u l=10u

* IOUTP path: NMOS switch alone. While it is off, n2 rises to vdd and Mp2
* carries nothing, so the muted supply current (I- through Mdv) equals the
* released one (I+) at rest; Mp2 emptied to vss as well drew 42 nA more at
* fast_hot. Keep the switch of minimum area: its gate sits 1.2 V above the
* load's diode, and at w=2u l=0.5u its gate tunnelling put 0.43 nA onto IOUTP
xmop ioutp tm n2 vss sg13_lv_nmos w=0.3u l=0.13u

* wire load estimate: 5 fF a net until drawn (r4, b23, cm and cp are
* wired in the sinh_loop leaf)
cw5 nb vss 5f
cw8 clm vss 5f
cw9 clp vss 5f
cw10 clq vss 5f
cw11 tm vss 5f
cw12 ntr vss 5f
cw13 n25 vss 5f
cw14 n2 vss 5f
cw15 tmu vss 5f
.ends sinhcosh
