# PERLOG design

PERLOG is a first-order class-AB companding current-mode low-pass. You feed a
signal current into IIN and take Iout = I(IOUTP) - I(IOUTN), the low-pass of
Iin with gain +1 and fc = In/(2 pi VT C). C is one grounded 50 pF cap_cmim.
This page is the plan of the second circuit: what each block contains, where
its noise and offset come from, and how it fits at 1.2 V. The figures marked
"nz" come from a `.noise` run of the whole circuit at tt with the ten largest
devices grouped (noise bench, schematic); the others are hand figures.

## Signal path

The splitter makes I1 - I2 = Iin with I1 I2 = Iq^2. Each divider makes
Iout1,2 = In I1,2/Id. The dividers are crossed as in Section 3.2 of the
source paper: Iout1 reaches C through the PMOS mirror M17/M18 and Iout2 is
sunk from C by Q15b, so C takes Iout1 - Iout2 = +In Iin/Id and each path from
the splitter to C passes one PMOS mirror (the I2 path's is the splitter's M8
to M11). The sinh/cosh stage corrects the sign: Iout = I+ - I- =
2 Ir sinh(Vin/VT) and Id = I+ + I- = VT dIout/dVin, so dIout/dt =
(In/(VT C)) Iin whatever Vin is. IOUTP sources a copy of I+ and IOUTN sinks a
copy of I-; the feedback sources I- into the input node and sinks I+ from it.

| block | contents | rest current, tt |
|---|---|---|
| ptat | delta-VBE 4:32 units on rppd, PMOS mirrors, start-up, EN; In = 0.30 IP + ITUNE | 300 nA |
| splitter | split_loop (Q1 x4, Q2 x1, Q3 x16, Q4 x64), follower Q5, return mirror, degenerated I2 mirror, VCM replica (5 units), shift node S | 250 nA |
| divider | div_loop (Q14 x8, Q12 x8, Q13b, Q15a, Q15b x64), follower Q16 (four units) on an 8-unit tail, degenerated Iout1 mirror | 130 nA |
| integrator | C, buffer Q19/Q20 (120 nA) and replica Q19r/Q20r (240 nA) on degenerated sources, each compensated by 1 pF, VR (380 nA), Q19 base-current cancellation (120 nA) | 860 nA |
| sinhcosh | I+ and I- loops with diodes at 4 Ir, degenerated I+ and I- mirrors, 64-unit output and feedback copies, slew boost | 460 nA |

## Noise budget

Noise at the output falls into three shapes, because the filter loop treats
a source by where it enters. A source at the input node or on C is low-passed
like the signal (weight 2.1 kHz of the 7.9 kHz band at fc 1.6 kHz). A source
in Vin, or in a device shared by the output and the feedback, is high-passed
(5.8 kHz). A source in an output copy that the feedback does not share is
flat (7.9 kHz). A current on C is referred to the input times Id/In, 4.6 at
rest.

The first circuit gave 46.8 pA at tt (nz, after the divider crossing). Most of
it was white drain noise of weak-inversion PMOS devices and of static sources
in Vin. Four changes carry the second circuit:

- Degenerated PMOS mirrors. A source resistor R with gm R near 1 to 2 cuts a
  device's noise power by (1 + gm R)^2 and adds less than that as 4kT/R. The
  signal mirrors take R sized for the headroom at their peak current: 1 Mohm
  in the splitter (Iq), 1.5 Mohm in the sinh/cosh mirrors (I+ and I- reach
  127 nA at 120 nA peak), and 3 Mohm on the divider's Iout1 mirror (6.5 nA
  at rest, 56 nA at rest at ITUNE 100 nA, where M18 must still clear VC with
  rhigh at wcs and 0 C).
  The sinh/cosh and divider mirrors are W/L = 4 to give back the VSG that R
  takes.
- Degenerated static sources. The Ir sources and the buffer sources hang from
  a local degenerated reference (0.1 V at IP). Their noise power falls about
  five times; the reference's own noise is common to I+ and I-, and to the
  buffer and its replica, so it cancels in Iout at rest and in Vin.
- Loop diodes at 4 Ir. Q21 and Q23 carry 120 nA at four times Q22's and Q24's
  area, so their VBE noise and their sources' noise are a quarter of the power.
- More current where shot noise falls with it: VR at 380 nA, the replica
  buffer at 240 nA. The main buffer stays at 120 nA, because its base
  current's noise lands on C and grows with its current.

Budget at tt, device by device (pA rms over 100 Hz to 8 kHz). "floor" marks
the devices whose noise the structure fixes for the specified Iq, Ir, C and
fc.

| device | role | shape | first circuit | plan |
|---|---|---|---|---|
| Q15a, Q15b | divider outputs on C | low-passed, times Id/In | 9.5, 9.6 | 9.9, 10.1 (floor) |
| Q24 | I+ loop output, mirrored to IOUTP | flat | 4 x 4.6 | 9.1 (floor) |
| Q25 | output copy of I- (IOUTN) | flat | 4 x 4.0 | 8.7 (floor) |
| M17, M18 with R17, R18 | Iout1 mirror onto C | low-passed, times Id/In | 14.3, 14.3 | about 8 each |
| mp0, mp2 with their R | I+ mirror to IOUTP | flat | 13.3, 13.1 | about 7 each |
| VR (NMOS diode, rhigh) | replica reference, in Vin | high-passed | 11.3, 6.4 | about 7, 4 |
| Q19, Q19r | buffer and replica, in Vin | high-passed | 7.9, 7.5 | about 8, 5.7 |
| M21, M23 | Ir sources | high-passed | 8.3, 10.3 | under 2 |
| Q21, Q23 | loop diodes | high-passed | 7.8, 8.3 | 3.8, 4.1 |
| mb1, mb2 | buffer sources | high-passed | 9.2, 9.2 | under 2 |
| the rest | | | about 20 | about 14 |
| total | | | 46.8 | 32 to 33 |

Design target: at least 67 dB at tt and 66.5 dB at every corner, which needs
about 32 pA at tt. The four floor devices alone give 18.9 pA (71.7 dB).

## Offset budget

Each term is a relative mismatch times 30 nA, referred to the output by the
loop. An npn13G2 pair of K-unit arrays errs by 10% sqrt(2/K); K = 64 gives
1.8%, 0.53 nA. The shares below were simulated with 32-unit arrays (a 0 V
source in series with one side's bases or gate, 0.1 Hz .ac, tt, schematic,
times the kit's sigma) and are scaled to 64 units for the pairs.

| term | pair | sigma |
|---|---|---|
| divider I1 | Q4 against Q15a (64 each) | 0.53 nA (0.74 at 32) |
| divider I2 | Q13b against Q15b (64 each) | 0.55 nA (0.77 at 32) |
| output I- | Q22 against Q25 (64 each) | 0.51 nA (0.72 at 32) |
| feedback I+ | Q24 against Q26 (64 each) | 0.55 nA (0.77 at 32) |
| PMOS mirrors | M17/M18, M8/M11, M8/M9, mp0/mp2, mm0/mm2 | 0.16, 0.16, 0.15, 0.12, 0.12 nA |
| VCM replica | its five units against Q5 | 0.20 nA |
| every other source | Q2, Q19, Q19r, the canceller, the Iq sources, the return mirror, the Ir sources | under 0.07 nA each |
| total | | about 1.15 nA |

The systematic part at the nominal point is +0.6 nA at tt and +1.1 nA at
fast_hot (ammeters in each pair's collectors, 32-unit arrays, schematic). It
comes from the base currents of Q13b and Q15b, which the I2 path feeds and
the I1 path does not (0.2 nA), from the VCM replica's 3 mV across the host's
10 Mohm (0.3 nA) and from the VSD of the I+ output mirror (0.1 nA). With 1.15 nA sigma and +0.6 nA, the
median worst of 30 is about 3.2 nA.

The divider's Q12 and Q14 are shared by both dividers and cancel at rest.
Q21 and Q23 set I- and I+ for the output and the feedback alike, so their
draws are not offset terms. The sinh/cosh copies stay npn13G2 arrays because
a MOS copy of a sinking current needs two more devices in the output path,
each with its own noise.

## Headroom at 1.2 V, 0 C, slow

One VBE and one mirror or source a branch. The tight nodes:

| node | level | what it must clear |
|---|---|---|
| c15a (Iout1 mirror diode, Q15a collector) | VDD - R17 Iout1 - VSG, about 0.55 V at 20 nA peak | X of the divider (0.35 V) by 0.15 V |
| cp (I+ mirror diode, Q24 collector) | VDD - R I+ - VSG, about 0.5 V at 127 nA | S4 (0.2 V) by 0.2 V |
| r4, b23 (Ir source drains) | S4 or V'C + VBE(120 nA), about 0.92 V | VDD less 0.1 V of degeneration and 0.15 V of VSD |
| id (Id copies' drains) | X + VBE(Q16, four units), about 0.95 V | the I+ and I- copies' sources, VDD - 1.5 Mohm x I, 1.01 V at the 127 nA peak |
| vc (M18's drain) | about 0.86 V | M18's source, VDD - 5 Mohm x Iout1, 0.93 V at ITUNE 100 nA |
| X of the splitter | S + VT ln(I1/Iq) - VT ln 4, 0.2 V at I1 = Iq/8 | the tail units' VDS |
| n1 (buffer) | VBE(Q20), about 0.7 V | VDD less 0.1 V and 0.15 V |

## Start-up and the slew boost

C slews at In/C alone, too slowly for 2 ms from 0 V, so a boost adds current
to the divider's In node and tail while Id exceeds 8 Ir. The boost senses
Id/4 with quarter copies of the I+ and I- mirrors, degenerated four times as
much, so that the sensed copy follows the mirrors at every current; the copy
is held against two IP units. The threshold sits under the 0.35 uA that the
degenerated I- mirror allows while C starts from 0 V at 1.2 V, 0 C, slow, and
above the 4.5 Ir of the 120 nA peak. An IP/3 bleed into the boost's PMOS diode absorbs the
NMOS leakage that fed the In node at fast_hot in the first circuit; the
boost's current at rest and at 120 nA peak is held at most 0.1 nA.

## Stability

The splitter's and the divider's followers and the buffer loop keep at least
45 degrees at every corner at ITUNE 0 and 100 nA. The divider's tail grew to
eight In units (V3), which raises Q16's current and its pole. The emitters of
the I+ and I- loops put about 0.6 pF on V'C and S4, so each buffer carries
1 pF on its output device's base.
