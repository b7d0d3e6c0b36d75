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
xq21_01 r4 r4 s4 vss npn13G2 Nx=8 selft=0
xq21_02 r4 r4 s4 vss npn13G2 Nx=8 selft=0
xq21_03 r4 r4 s4 vss npn13G2 Nx=8 selft=0
xq21_04 r4 r4 s4 vss npn13G2 Nx=8 selft=0
xq21_05 r4 r4 s4 vss npn13G2 Nx=8 selft=0
xq21_06 r4 r4 s4 vss npn13G2 Nx=8 selft=0
xq21_07 r4 r4 s4 vss npn13G2 Nx=8 selft=0
xq21_08 r4 r4 s4 vss npn13G2 Nx=8 selft=0
xq21_09 r4 r4 s4 vss npn13G2 Nx=8 selft=0
xq21_10 r4 r4 s4 vss npn13G2 Nx=8 selft=0
xq21_11 r4 r4 s4 vss npn13G2 Nx=8 selft=0
xq21_12 r4 r4 s4 vss npn13G2 Nx=8 selft=0
xq21_13 r4 r4 s4 vss npn13G2 Nx=8 selft=0
xq21_14 r4 r4 s4 vss npn13G2 Nx=8 selft=0
xq21_15 r4 r4 s4 vss npn13G2 Nx=8 selft=0
xq21_16 r4 r4 s4 vss npn13G2 Nx=8 selft=0
xq21_17 r4 r4 s4 vss npn13G2 Nx=8 selft=0
xq21_18 r4 r4 s4 vss npn13G2 Nx=8 selft=0
xq21_19 r4 r4 s4 vss npn13G2 Nx=8 selft=0
xq21_20 r4 r4 s4 vss npn13G2 Nx=8 selft=0
xq21_21 r4 r4 s4 vss npn13G2 Nx=8 selft=0
xq21_22 r4 r4 s4 vss npn13G2 Nx=8 selft=0
xq21_23 r4 r4 s4 vss npn13G2 Nx=8 selft=0
xq21_24 r4 r4 s4 vss npn13G2 Nx=8 selft=0
xq21_25 r4 r4 s4 vss npn13G2 Nx=8 selft=0
xq21_26 r4 r4 s4 vss npn13G2 Nx=8 selft=0
xq21_27 r4 r4 s4 vss npn13G2 Nx=8 selft=0
xq21_28 r4 r4 s4 vss npn13G2 Nx=8 selft=0
xq21_29 r4 r4 s4 vss npn13G2 Nx=8 selft=0
xq21_30 r4 r4 s4 vss npn13G2 Nx=8 selft=0
xq21_31 r4 r4 s4 vss npn13G2 Nx=8 selft=0
xq21_32 r4 r4 s4 vss npn13G2 Nx=8 selft=0
* Q22: I- = Ir exp(-Vin/VT), 64 units, the pair of the output copy Q25
xq22_01 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_02 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_03 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_04 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_05 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_06 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_07 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_08 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_09 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_10 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_11 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_12 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_13 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_14 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_15 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_16 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_17 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_18 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_19 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_20 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_21 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_22 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_23 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_24 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_25 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_26 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_27 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_28 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_29 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_30 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_31 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_32 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_33 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_34 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_35 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_36 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_37 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_38 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_39 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_40 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_41 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_42 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_43 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_44 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_45 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_46 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_47 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_48 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_49 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_50 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_51 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_52 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_53 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_54 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_55 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_56 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_57 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_58 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_59 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_60 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_61 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_62 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_63 cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22_64 cm r4 vcp vss npn13G2 Nx=1 selft=0

* I+ loop, as the I- loop with V'C and S4 exchanged
xm23 b23 vbd s23 vdd sg13_lv_pmos w=4u l=20u m=4
xr23 vdd s23 vss rhigh w=0.5u l=152u b=1
* b23: 1.26 pF, pole 590 kHz at Q23's 120 nA, which does not fall
xq23_01 b23 b23 vcp vss npn13G2 Nx=8 selft=0
xq23_02 b23 b23 vcp vss npn13G2 Nx=8 selft=0
xq23_03 b23 b23 vcp vss npn13G2 Nx=8 selft=0
xq23_04 b23 b23 vcp vss npn13G2 Nx=8 selft=0
xq23_05 b23 b23 vcp vss npn13G2 Nx=8 selft=0
xq23_06 b23 b23 vcp vss npn13G2 Nx=8 selft=0
xq23_07 b23 b23 vcp vss npn13G2 Nx=8 selft=0
xq23_08 b23 b23 vcp vss npn13G2 Nx=8 selft=0
xq23_09 b23 b23 vcp vss npn13G2 Nx=8 selft=0
xq23_10 b23 b23 vcp vss npn13G2 Nx=8 selft=0
xq23_11 b23 b23 vcp vss npn13G2 Nx=8 selft=0
xq23_12 b23 b23 vcp vss npn13G2 Nx=8 selft=0
xq23_13 b23 b23 vcp vss npn13G2 Nx=8 selft=0
xq23_14 b23 b23 vcp vss npn13G2 Nx=8 selft=0
xq23_15 b23 b23 vcp vss npn13G2 Nx=8 selft=0
xq23_16 b23 b23 vcp vss npn13G2 Nx=8 selft=0
xq23_17 b23 b23 vcp vss npn13G2 Nx=8 selft=0
xq23_18 b23 b23 vcp vss npn13G2 Nx=8 selft=0
xq23_19 b23 b23 vcp vss npn13G2 Nx=8 selft=0
xq23_20 b23 b23 vcp vss npn13G2 Nx=8 selft=0
xq23_21 b23 b23 vcp vss npn13G2 Nx=8 selft=0
xq23_22 b23 b23 vcp vss npn13G2 Nx=8 selft=0
xq23_23 b23 b23 vcp vss npn13G2 Nx=8 selft=0
xq23_24 b23 b23 vcp vss npn13G2 Nx=8 selft=0
xq23_25 b23 b23 vcp vss npn13G2 Nx=8 selft=0
xq23_26 b23 b23 vcp vss npn13G2 Nx=8 selft=0
xq23_27 b23 b23 vcp vss npn13G2 Nx=8 selft=0
xq23_28 b23 b23 vcp vss npn13G2 Nx=8 selft=0
xq23_29 b23 b23 vcp vss npn13G2 Nx=8 selft=0
xq23_30 b23 b23 vcp vss npn13G2 Nx=8 selft=0
xq23_31 b23 b23 vcp vss npn13G2 Nx=8 selft=0
xq23_32 b23 b23 vcp vss npn13G2 Nx=8 selft=0
* Q24: I+ = Ir exp(Vin/VT), 64 units, the pair of the feedback copy Q26
xq24_01 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_02 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_03 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_04 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_05 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_06 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_07 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_08 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_09 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_10 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_11 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_12 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_13 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_14 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_15 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_16 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_17 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_18 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_19 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_20 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_21 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_22 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_23 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_24 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_25 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_26 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_27 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_28 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_29 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_30 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_31 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_32 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_33 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_34 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_35 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_36 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_37 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_38 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_39 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_40 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_41 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_42 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_43 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_44 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_45 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_46 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_47 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_48 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_49 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_50 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_51 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_52 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_53 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_54 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_55 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_56 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_57 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_58 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_59 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_60 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_61 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_62 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_63 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_64 cp b23 s4 vss npn13G2 Nx=1 selft=0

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
xmp2 ioutp cp smp2 vdd sg13_lv_pmos w=16u l=4u
xrmp2 vdd smp2 vss rhigh w=0.5u l=92u b=5

* output copy of I- (IOUTN sinks it), 64 units against Q22: 0.53 nA sigma.
* An NMOS turnaround of a PMOS copy matches better at random, but its VDS
* differs from its diode's by 0.3 V and the kit's NMOS reads about 4% per
* 100 mV: 4.5 nA of systematic offset at slow_cold
xq25_01 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_02 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_03 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_04 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_05 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_06 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_07 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_08 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_09 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_10 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_11 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_12 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_13 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_14 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_15 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_16 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_17 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_18 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_19 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_20 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_21 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_22 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_23 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_24 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_25 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_26 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_27 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_28 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_29 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_30 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_31 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_32 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_33 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_34 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_35 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_36 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_37 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_38 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_39 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_40 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_41 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_42 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_43 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_44 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_45 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_46 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_47 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_48 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_49 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_50 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_51 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_52 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_53 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_54 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_55 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_56 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_57 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_58 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_59 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_60 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_61 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_62 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_63 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25_64 ioutn r4 vcp vss npn13G2 Nx=1 selft=0
* feedback copy of I+ (sunk from the input node), 64 units against Q24
xq26_01 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_02 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_03 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_04 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_05 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_06 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_07 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_08 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_09 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_10 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_11 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_12 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_13 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_14 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_15 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_16 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_17 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_18 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_19 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_20 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_21 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_22 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_23 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_24 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_25 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_26 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_27 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_28 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_29 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_30 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_31 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_32 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_33 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_34 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_35 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_36 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_37 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_38 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_39 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_40 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_41 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_42 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_43 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_44 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_45 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_46 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_47 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_48 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_49 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_50 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_51 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_52 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_53 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_54 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_55 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_56 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_57 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_58 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_59 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_60 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_61 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_62 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_63 iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26_64 iin b23 s4 vss npn13G2 Nx=1 selft=0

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

* wire load estimate: 5 fF a net until drawn
cw1 r4 vss 5f
cw2 b23 vss 5f
cw3 cm vss 5f
cw4 cp vss 5f
cw5 nb vss 5f
cw8 clm vss 5f
cw9 clp vss 5f
cw10 clq vss 5f
.ends sinhcosh
