* Sinh/cosh translinear arrays
.subckt sinh_loop r4 b23 vcp s4 cm cp iin ioutn vss
* Q21: I- loop diode at 4 Ir, 32 units of Nx=8. It sets I- for the loop and
* its copy alike, so its area draw is no offset term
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
* Q23: I+ loop diode, as Q21 with V'C and S4 exchanged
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
* Q24: 2 I+ = 2 Ir exp(Vin/VT), 128 units, into the I+ mirror's two diodes;
* each half is the pair of the feedback copy Q26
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
xq24_65 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_66 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_67 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_68 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_69 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_70 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_71 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_72 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_73 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_74 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_75 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_76 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_77 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_78 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_79 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_80 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_81 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_82 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_83 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_84 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_85 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_86 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_87 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_88 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_89 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_90 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_91 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_92 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_93 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_94 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_95 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_96 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_97 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_98 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_99 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_100 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_101 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_102 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_103 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_104 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_105 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_106 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_107 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_108 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_109 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_110 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_111 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_112 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_113 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_114 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_115 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_116 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_117 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_118 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_119 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_120 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_121 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_122 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_123 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_124 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_125 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_126 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_127 cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24_128 cp b23 s4 vss npn13G2 Nx=1 selft=0
* Q25: output copy of I- (IOUTN sinks it), 64 units against Q22: 0.53 nA sigma.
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
* Q26: feedback copy of I+ (sunk from the input node), 64 units against half of Q24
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
* dummies at the array ends, 32 units: collector on S4, base and emitter on VSS,
* as in div_loop (a unit with every terminal at zero bias stalls the op)
xqd_01 s4 vss vss vss npn13G2 Nx=1 selft=0
xqd_02 s4 vss vss vss npn13G2 Nx=1 selft=0
xqd_03 s4 vss vss vss npn13G2 Nx=1 selft=0
xqd_04 s4 vss vss vss npn13G2 Nx=1 selft=0
xqd_05 s4 vss vss vss npn13G2 Nx=1 selft=0
xqd_06 s4 vss vss vss npn13G2 Nx=1 selft=0
xqd_07 s4 vss vss vss npn13G2 Nx=1 selft=0
xqd_08 s4 vss vss vss npn13G2 Nx=1 selft=0
xqd_09 s4 vss vss vss npn13G2 Nx=1 selft=0
xqd_10 s4 vss vss vss npn13G2 Nx=1 selft=0
xqd_11 s4 vss vss vss npn13G2 Nx=1 selft=0
xqd_12 s4 vss vss vss npn13G2 Nx=1 selft=0
xqd_13 s4 vss vss vss npn13G2 Nx=1 selft=0
xqd_14 s4 vss vss vss npn13G2 Nx=1 selft=0
xqd_15 s4 vss vss vss npn13G2 Nx=1 selft=0
xqd_16 s4 vss vss vss npn13G2 Nx=1 selft=0
xqd_17 s4 vss vss vss npn13G2 Nx=1 selft=0
xqd_18 s4 vss vss vss npn13G2 Nx=1 selft=0
xqd_19 s4 vss vss vss npn13G2 Nx=1 selft=0
xqd_20 s4 vss vss vss npn13G2 Nx=1 selft=0
xqd_21 s4 vss vss vss npn13G2 Nx=1 selft=0
xqd_22 s4 vss vss vss npn13G2 Nx=1 selft=0
xqd_23 s4 vss vss vss npn13G2 Nx=1 selft=0
xqd_24 s4 vss vss vss npn13G2 Nx=1 selft=0
xqd_25 s4 vss vss vss npn13G2 Nx=1 selft=0
xqd_26 s4 vss vss vss npn13G2 Nx=1 selft=0
xqd_27 s4 vss vss vss npn13G2 Nx=1 selft=0
xqd_28 s4 vss vss vss npn13G2 Nx=1 selft=0
xqd_29 s4 vss vss vss npn13G2 Nx=1 selft=0
xqd_30 s4 vss vss vss npn13G2 Nx=1 selft=0
xqd_31 s4 vss vss vss npn13G2 Nx=1 selft=0
xqd_32 s4 vss vss vss npn13G2 Nx=1 selft=0
.ends sinh_loop
