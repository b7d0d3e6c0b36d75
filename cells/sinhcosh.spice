* sinhcosh: the F and F' circuit (Section 3.4)
*   I+ = Ir exp(Vin/VT), I- = Ir exp(-Vin/VT), Vin = V'C - S4
*   Iout = I- - I+ = -2 Ir sinh(Vin/VT),  Id = I+ + I- = 2 Ir cosh(Vin/VT)
* Both Id and Iout are made of the same two currents, so Id = -VT dIout/dVin.
* Outputs: Id (PMOS copies of I+ and I-) to the divider; -Iout = I+ - I- into the
* input node (PMOS copy of I+ in, NPN copy of I- out); IOUTP sources a PMOS copy
* of I-, IOUTN sinks an NPN copy of I+. Slew boost (R2): adds to the divider's
* In, and to its tail, only by the excess of Id/10 over Ir, i.e. above Id = 10 Ir.
* pins: vdd vss vbp vbn (bias), vcp (V'C), s4 (shift), id (Id out, sourced),
*       iin (input node), ioutp, ioutn, bstp (boost into the divider's In node),
*       bstn (boost tail, sinks from the divider's X)
.subckt sinhcosh vdd vss vbp vbn vcp s4 id iin ioutp ioutn bstp bstn
* I- loop: Q21 diode at Ir on S4 (4 units), Q22 (4 units) from R4 to V'C
* Ir sources: w=4u l=20u, the unit's W/L at four times its area, for less
* flicker: an Ir source's own noise moves one of I+ and I- alone (R5)
xm21 r4 vbp vdd vdd sg13_lv_pmos w=4u l=20u
xq21a r4 r4 s4 vss npn13G2 Nx=1 selft=0
xq21b r4 r4 s4 vss npn13G2 Nx=1 selft=0
xq21c r4 r4 s4 vss npn13G2 Nx=1 selft=0
xq21d r4 r4 s4 vss npn13G2 Nx=1 selft=0
xq22a cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22b cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22c cm r4 vcp vss npn13G2 Nx=1 selft=0
xq22d cm r4 vcp vss npn13G2 Nx=1 selft=0
* I+ loop: Q23 diode at Ir on V'C (4 units), Q24 (4 units) from B23 to S4
xm23 b23 vbp vdd vdd sg13_lv_pmos w=4u l=20u
xq23a b23 b23 vcp vss npn13G2 Nx=1 selft=0
xq23b b23 b23 vcp vss npn13G2 Nx=1 selft=0
xq23c b23 b23 vcp vss npn13G2 Nx=1 selft=0
xq23d b23 b23 vcp vss npn13G2 Nx=1 selft=0
xq24a cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24b cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24c cp b23 s4 vss npn13G2 Nx=1 selft=0
xq24d cp b23 s4 vss npn13G2 Nx=1 selft=0
* I- mirror: Id share and IOUTP. PMOS w=8u l=8u: below fc the signal mirrors'
* flicker leads the output noise (R5), so 64 um2 a device; the gate load
* (about 0.5 pF with Q22's collectors) puts the 7 nA trough's pole near 30 kHz,
* under R9's 100 kHz: THD at 120 nA peak is the check
xmm0 cm cm vdd vdd sg13_lv_pmos w=8u l=8u
xmm1 id cm vdd vdd sg13_lv_pmos w=8u l=8u
xmm2 iin cm vdd vdd sg13_lv_pmos w=8u l=8u
* I+ mirror: Id share and +I+ into the input node
xmp0 cp cp vdd vdd sg13_lv_pmos w=8u l=8u
xmp1 id cp vdd vdd sg13_lv_pmos w=8u l=8u
xmp2 ioutp cp vdd vdd sg13_lv_pmos w=8u l=8u
* sinking copies, 4-unit NPN arrays matched to Q22 and Q24: -I- from the input
* node, -I+ from IOUTN
xq25a ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25b ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25c ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq25d ioutn r4 vcp vss npn13G2 Nx=1 selft=0
xq26a iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26b iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26c iin b23 s4 vss npn13G2 Nx=1 selft=0
xq26d iin b23 s4 vss npn13G2 Nx=1 selft=0
* slew boost: Id/10 (w=0.8u copies of each mirror) against one Ir unit sink;
* the excess flows in diode Mb1 and is copied: 1x into the In node, 3x as tail
xmbm nb cm vdd vdd sg13_lv_pmos w=0.8u l=8u
xmbp nb cp vdd vdd sg13_lv_pmos w=0.8u l=8u
xmbs nb vbn vss vss sg13_lv_nmos w=2u l=10u
xmb1 nb nb vss vss sg13_lv_nmos w=1u l=2u
xmb2 nbp nb vss vss sg13_lv_nmos w=1u l=2u
xmb3 nbp nbp vdd vdd sg13_lv_pmos w=2u l=2u
xmb4 bstp nbp vdd vdd sg13_lv_pmos w=2u l=2u
xmb5 bstn nb vss vss sg13_lv_nmos w=3u l=2u
* wire load estimate: 5 fF a net until drawn
cw1 r4 vss 5f
cw2 b23 vss 5f
cw3 cm vss 5f
cw4 cp vss 5f
cw5 nb vss 5f
.ends sinhcosh
