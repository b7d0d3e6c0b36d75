* Splitter translinear loop
.subckt split_loop p q c2 c4 x s vss
* Q1 diode at Iq, 4 units: with Q3 at 16 and Q4 at 64, A2 A4 = A1 A3, so I1 I2 = Iq^2
xq1_01 p p s vss npn13G2 Nx=1 selft=0
xq1_02 p p s vss npn13G2 Nx=1 selft=0
xq1_03 p p s vss npn13G2 Nx=1 selft=0
xq1_04 p p s vss npn13G2 Nx=1 selft=0
* Q2: I2 out, one unit (sets the product only)
xq2_01 c2 p x vss npn13G2 Nx=1 selft=0
* Q3 diode at Iq, 16 units: X = S + VT ln(I1/Iq) - VT ln 4, 0.15 V at I1 = Iq/8 (240 nA peak)
xq3_01 q q x vss npn13G2 Nx=1 selft=0
xq3_02 q q x vss npn13G2 Nx=1 selft=0
xq3_03 q q x vss npn13G2 Nx=1 selft=0
xq3_04 q q x vss npn13G2 Nx=1 selft=0
xq3_05 q q x vss npn13G2 Nx=1 selft=0
xq3_06 q q x vss npn13G2 Nx=1 selft=0
xq3_07 q q x vss npn13G2 Nx=1 selft=0
xq3_08 q q x vss npn13G2 Nx=1 selft=0
xq3_09 q q x vss npn13G2 Nx=1 selft=0
xq3_10 q q x vss npn13G2 Nx=1 selft=0
xq3_11 q q x vss npn13G2 Nx=1 selft=0
xq3_12 q q x vss npn13G2 Nx=1 selft=0
xq3_13 q q x vss npn13G2 Nx=1 selft=0
xq3_14 q q x vss npn13G2 Nx=1 selft=0
xq3_15 q q x vss npn13G2 Nx=1 selft=0
xq3_16 q q x vss npn13G2 Nx=1 selft=0
* Q4: I1 input, 64 units; its VBE is read by the divider's Q15a, so Q4/Q15a
* is an offset pair: 10% sqrt(2/64) = 1.8%, 0.53 nA at the output
xq4_01 c4 q s vss npn13G2 Nx=1 selft=0
xq4_02 c4 q s vss npn13G2 Nx=1 selft=0
xq4_03 c4 q s vss npn13G2 Nx=1 selft=0
xq4_04 c4 q s vss npn13G2 Nx=1 selft=0
xq4_05 c4 q s vss npn13G2 Nx=1 selft=0
xq4_06 c4 q s vss npn13G2 Nx=1 selft=0
xq4_07 c4 q s vss npn13G2 Nx=1 selft=0
xq4_08 c4 q s vss npn13G2 Nx=1 selft=0
xq4_09 c4 q s vss npn13G2 Nx=1 selft=0
xq4_10 c4 q s vss npn13G2 Nx=1 selft=0
xq4_11 c4 q s vss npn13G2 Nx=1 selft=0
xq4_12 c4 q s vss npn13G2 Nx=1 selft=0
xq4_13 c4 q s vss npn13G2 Nx=1 selft=0
xq4_14 c4 q s vss npn13G2 Nx=1 selft=0
xq4_15 c4 q s vss npn13G2 Nx=1 selft=0
xq4_16 c4 q s vss npn13G2 Nx=1 selft=0
xq4_17 c4 q s vss npn13G2 Nx=1 selft=0
xq4_18 c4 q s vss npn13G2 Nx=1 selft=0
xq4_19 c4 q s vss npn13G2 Nx=1 selft=0
xq4_20 c4 q s vss npn13G2 Nx=1 selft=0
xq4_21 c4 q s vss npn13G2 Nx=1 selft=0
xq4_22 c4 q s vss npn13G2 Nx=1 selft=0
xq4_23 c4 q s vss npn13G2 Nx=1 selft=0
xq4_24 c4 q s vss npn13G2 Nx=1 selft=0
xq4_25 c4 q s vss npn13G2 Nx=1 selft=0
xq4_26 c4 q s vss npn13G2 Nx=1 selft=0
xq4_27 c4 q s vss npn13G2 Nx=1 selft=0
xq4_28 c4 q s vss npn13G2 Nx=1 selft=0
xq4_29 c4 q s vss npn13G2 Nx=1 selft=0
xq4_30 c4 q s vss npn13G2 Nx=1 selft=0
xq4_31 c4 q s vss npn13G2 Nx=1 selft=0
xq4_32 c4 q s vss npn13G2 Nx=1 selft=0
xq4_33 c4 q s vss npn13G2 Nx=1 selft=0
xq4_34 c4 q s vss npn13G2 Nx=1 selft=0
xq4_35 c4 q s vss npn13G2 Nx=1 selft=0
xq4_36 c4 q s vss npn13G2 Nx=1 selft=0
xq4_37 c4 q s vss npn13G2 Nx=1 selft=0
xq4_38 c4 q s vss npn13G2 Nx=1 selft=0
xq4_39 c4 q s vss npn13G2 Nx=1 selft=0
xq4_40 c4 q s vss npn13G2 Nx=1 selft=0
xq4_41 c4 q s vss npn13G2 Nx=1 selft=0
xq4_42 c4 q s vss npn13G2 Nx=1 selft=0
xq4_43 c4 q s vss npn13G2 Nx=1 selft=0
xq4_44 c4 q s vss npn13G2 Nx=1 selft=0
xq4_45 c4 q s vss npn13G2 Nx=1 selft=0
xq4_46 c4 q s vss npn13G2 Nx=1 selft=0
xq4_47 c4 q s vss npn13G2 Nx=1 selft=0
xq4_48 c4 q s vss npn13G2 Nx=1 selft=0
xq4_49 c4 q s vss npn13G2 Nx=1 selft=0
xq4_50 c4 q s vss npn13G2 Nx=1 selft=0
xq4_51 c4 q s vss npn13G2 Nx=1 selft=0
xq4_52 c4 q s vss npn13G2 Nx=1 selft=0
xq4_53 c4 q s vss npn13G2 Nx=1 selft=0
xq4_54 c4 q s vss npn13G2 Nx=1 selft=0
xq4_55 c4 q s vss npn13G2 Nx=1 selft=0
xq4_56 c4 q s vss npn13G2 Nx=1 selft=0
xq4_57 c4 q s vss npn13G2 Nx=1 selft=0
xq4_58 c4 q s vss npn13G2 Nx=1 selft=0
xq4_59 c4 q s vss npn13G2 Nx=1 selft=0
xq4_60 c4 q s vss npn13G2 Nx=1 selft=0
xq4_61 c4 q s vss npn13G2 Nx=1 selft=0
xq4_62 c4 q s vss npn13G2 Nx=1 selft=0
xq4_63 c4 q s vss npn13G2 Nx=1 selft=0
xq4_64 c4 q s vss npn13G2 Nx=1 selft=0
* dummies at the array ends, 32 units: collector on S, base and emitter on VSS.
* Every terminal on VSS left the kit's self-heating VBIC at zero bias, and
* extracted, it made the op singular in 4 of 90 mismatch runs
xqd_01 s vss vss vss npn13G2 Nx=1 selft=0
xqd_02 s vss vss vss npn13G2 Nx=1 selft=0
xqd_03 s vss vss vss npn13G2 Nx=1 selft=0
xqd_04 s vss vss vss npn13G2 Nx=1 selft=0
xqd_05 s vss vss vss npn13G2 Nx=1 selft=0
xqd_06 s vss vss vss npn13G2 Nx=1 selft=0
xqd_07 s vss vss vss npn13G2 Nx=1 selft=0
xqd_08 s vss vss vss npn13G2 Nx=1 selft=0
xqd_09 s vss vss vss npn13G2 Nx=1 selft=0
xqd_10 s vss vss vss npn13G2 Nx=1 selft=0
xqd_11 s vss vss vss npn13G2 Nx=1 selft=0
xqd_12 s vss vss vss npn13G2 Nx=1 selft=0
xqd_13 s vss vss vss npn13G2 Nx=1 selft=0
xqd_14 s vss vss vss npn13G2 Nx=1 selft=0
xqd_15 s vss vss vss npn13G2 Nx=1 selft=0
xqd_16 s vss vss vss npn13G2 Nx=1 selft=0
xqd_17 s vss vss vss npn13G2 Nx=1 selft=0
xqd_18 s vss vss vss npn13G2 Nx=1 selft=0
xqd_19 s vss vss vss npn13G2 Nx=1 selft=0
xqd_20 s vss vss vss npn13G2 Nx=1 selft=0
xqd_21 s vss vss vss npn13G2 Nx=1 selft=0
xqd_22 s vss vss vss npn13G2 Nx=1 selft=0
xqd_23 s vss vss vss npn13G2 Nx=1 selft=0
xqd_24 s vss vss vss npn13G2 Nx=1 selft=0
xqd_25 s vss vss vss npn13G2 Nx=1 selft=0
xqd_26 s vss vss vss npn13G2 Nx=1 selft=0
xqd_27 s vss vss vss npn13G2 Nx=1 selft=0
xqd_28 s vss vss vss npn13G2 Nx=1 selft=0
xqd_29 s vss vss vss npn13G2 Nx=1 selft=0
xqd_30 s vss vss vss npn13G2 Nx=1 selft=0
xqd_31 s vss vss vss npn13G2 Nx=1 selft=0
xqd_32 s vss vss vss npn13G2 Nx=1 selft=0
.ends split_loop
