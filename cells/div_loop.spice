* Divider translinear loops
.subckt div_loop d c12 q bb c15a vc x s vss
* Q14: Id device, 16 units, twice Q12: both outputs at twice In I/Id before
* Q15b's half area, so Q15a carries 2 Iout1 into the Iout1 mirror's two diodes.
* Q12 and Q14 are arrays of 8 and 16 units (fc spread about 4%)
xq14_01 d c12 s vss npn13G2 Nx=1 selft=0
xq14_02 d c12 s vss npn13G2 Nx=1 selft=0
xq14_03 d c12 s vss npn13G2 Nx=1 selft=0
xq14_04 d c12 s vss npn13G2 Nx=1 selft=0
xq14_05 d c12 s vss npn13G2 Nx=1 selft=0
xq14_06 d c12 s vss npn13G2 Nx=1 selft=0
xq14_07 d c12 s vss npn13G2 Nx=1 selft=0
xq14_08 d c12 s vss npn13G2 Nx=1 selft=0
xq14_09 d c12 s vss npn13G2 Nx=1 selft=0
xq14_10 d c12 s vss npn13G2 Nx=1 selft=0
xq14_11 d c12 s vss npn13G2 Nx=1 selft=0
xq14_12 d c12 s vss npn13G2 Nx=1 selft=0
xq14_13 d c12 s vss npn13G2 Nx=1 selft=0
xq14_14 d c12 s vss npn13G2 Nx=1 selft=0
xq14_15 d c12 s vss npn13G2 Nx=1 selft=0
xq14_16 d c12 s vss npn13G2 Nx=1 selft=0
* Q12: In diode from Q14's base to X, 8 units
xq12_01 c12 c12 x vss npn13G2 Nx=1 selft=0
xq12_02 c12 c12 x vss npn13G2 Nx=1 selft=0
xq12_03 c12 c12 x vss npn13G2 Nx=1 selft=0
xq12_04 c12 c12 x vss npn13G2 Nx=1 selft=0
xq12_05 c12 c12 x vss npn13G2 Nx=1 selft=0
xq12_06 c12 c12 x vss npn13G2 Nx=1 selft=0
xq12_07 c12 c12 x vss npn13G2 Nx=1 selft=0
xq12_08 c12 c12 x vss npn13G2 Nx=1 selft=0
* Q13b: I2 diode, 64 units, the pair of Q15b (offset 0.67 nA with Q15b at 32)
xq13b_01 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_02 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_03 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_04 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_05 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_06 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_07 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_08 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_09 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_10 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_11 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_12 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_13 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_14 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_15 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_16 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_17 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_18 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_19 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_20 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_21 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_22 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_23 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_24 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_25 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_26 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_27 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_28 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_29 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_30 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_31 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_32 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_33 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_34 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_35 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_36 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_37 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_38 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_39 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_40 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_41 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_42 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_43 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_44 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_45 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_46 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_47 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_48 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_49 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_50 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_51 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_52 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_53 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_54 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_55 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_56 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_57 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_58 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_59 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_60 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_61 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_62 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_63 bb bb s vss npn13G2 Nx=1 selft=0
xq13b_64 bb bb s vss npn13G2 Nx=1 selft=0
* Q15a: 2 Iout1 = 2 In I1/Id, 64 units, base on the splitter's Q4 (Q node);
* collector to the two diodes of the PMOS mirror that sources Iout1 onto C
xq15a_01 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_02 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_03 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_04 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_05 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_06 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_07 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_08 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_09 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_10 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_11 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_12 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_13 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_14 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_15 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_16 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_17 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_18 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_19 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_20 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_21 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_22 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_23 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_24 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_25 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_26 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_27 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_28 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_29 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_30 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_31 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_32 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_33 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_34 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_35 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_36 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_37 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_38 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_39 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_40 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_41 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_42 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_43 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_44 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_45 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_46 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_47 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_48 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_49 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_50 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_51 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_52 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_53 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_54 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_55 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_56 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_57 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_58 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_59 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_60 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_61 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_62 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_63 c15a q x vss npn13G2 Nx=1 selft=0
xq15a_64 c15a q x vss npn13G2 Nx=1 selft=0
* Q15b: Iout2 = In I2/Id, 32 units (half of Q13b's area), sinks from C directly
xq15b_01 vc bb x vss npn13G2 Nx=1 selft=0
xq15b_02 vc bb x vss npn13G2 Nx=1 selft=0
xq15b_03 vc bb x vss npn13G2 Nx=1 selft=0
xq15b_04 vc bb x vss npn13G2 Nx=1 selft=0
xq15b_05 vc bb x vss npn13G2 Nx=1 selft=0
xq15b_06 vc bb x vss npn13G2 Nx=1 selft=0
xq15b_07 vc bb x vss npn13G2 Nx=1 selft=0
xq15b_08 vc bb x vss npn13G2 Nx=1 selft=0
xq15b_09 vc bb x vss npn13G2 Nx=1 selft=0
xq15b_10 vc bb x vss npn13G2 Nx=1 selft=0
xq15b_11 vc bb x vss npn13G2 Nx=1 selft=0
xq15b_12 vc bb x vss npn13G2 Nx=1 selft=0
xq15b_13 vc bb x vss npn13G2 Nx=1 selft=0
xq15b_14 vc bb x vss npn13G2 Nx=1 selft=0
xq15b_15 vc bb x vss npn13G2 Nx=1 selft=0
xq15b_16 vc bb x vss npn13G2 Nx=1 selft=0
xq15b_17 vc bb x vss npn13G2 Nx=1 selft=0
xq15b_18 vc bb x vss npn13G2 Nx=1 selft=0
xq15b_19 vc bb x vss npn13G2 Nx=1 selft=0
xq15b_20 vc bb x vss npn13G2 Nx=1 selft=0
xq15b_21 vc bb x vss npn13G2 Nx=1 selft=0
xq15b_22 vc bb x vss npn13G2 Nx=1 selft=0
xq15b_23 vc bb x vss npn13G2 Nx=1 selft=0
xq15b_24 vc bb x vss npn13G2 Nx=1 selft=0
xq15b_25 vc bb x vss npn13G2 Nx=1 selft=0
xq15b_26 vc bb x vss npn13G2 Nx=1 selft=0
xq15b_27 vc bb x vss npn13G2 Nx=1 selft=0
xq15b_28 vc bb x vss npn13G2 Nx=1 selft=0
xq15b_29 vc bb x vss npn13G2 Nx=1 selft=0
xq15b_30 vc bb x vss npn13G2 Nx=1 selft=0
xq15b_31 vc bb x vss npn13G2 Nx=1 selft=0
xq15b_32 vc bb x vss npn13G2 Nx=1 selft=0
* dummies at the array ends and the centre, 40 units: collector on S, base and
* emitter on VSS. Every terminal on VSS left the kit's self-heating VBIC at
* zero bias, and extracted, it made the op singular in 4 of 90 mismatch runs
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
xqd_33 s vss vss vss npn13G2 Nx=1 selft=0
xqd_34 s vss vss vss npn13G2 Nx=1 selft=0
xqd_35 s vss vss vss npn13G2 Nx=1 selft=0
xqd_36 s vss vss vss npn13G2 Nx=1 selft=0
xqd_37 s vss vss vss npn13G2 Nx=1 selft=0
xqd_38 s vss vss vss npn13G2 Nx=1 selft=0
xqd_39 s vss vss vss npn13G2 Nx=1 selft=0
xqd_40 s vss vss vss npn13G2 Nx=1 selft=0
.ends div_loop
