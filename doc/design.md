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
| divider | div_loop (Q14 x16, Q12 x8, Q13b x64, Q15a x64 at 2 Iout1, Q15b x32), follower Q16 (four units) on a 14-unit tail, degenerated Iout1 mirror with two diodes | 190 nA |
| integrator | C, buffer Q19/Q20 (120 nA) and replica Q19r/Q20r (240 nA) on degenerated sources, each compensated by 1 pF, VR (380 nA), Q19 base-current cancellation (120 nA) | 860 nA |
| sinhcosh | I+ and I- loops with diodes at 4 Ir, degenerated I+ and I- mirrors (two diodes on I+, with Q24 at 128 units), 64-unit output and feedback copies, slew boost | 490 nA |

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

Budget at tt, device by device (pA rms over 100 Hz to 8 kHz). The first
circuit's figures come from the noise bench on the first landing's cells
after the divider crossing (schematic); the second circuit's from the noise
bench at tt with 64-unit pairs, split_loop and div_loop extracted, its post
script's device list summed by array. "floor" marks devices whose noise the
structure fixes for the specified Iq, Ir, C and fc.

| device | role | shape | first circuit | second circuit | present |
|---|---|---|---|---|---|
| div_loop (Q15a, Q15b, Q13b, Q12, Q14) | divider outputs on C | low-passed, times Id/In | 15.1 | 15.0 (floor) | 13.1 |
| Q24 | I+ loop output, mirrored to IOUTP | flat | 9.1 | 9.2 (floor) | 6.3 |
| Q25 | output copy of I- (IOUTN) | flat | 8.0 | 8.7 (floor) | 8.7 (floor) |
| M17, M18 with R17, R18 | Iout1 mirror onto C | low-passed, times Id/In | 14.3, 14.3 | 10.5, 10.5 | 7.3, 10.4 |
| mp0, mp2 with their R | I+ mirror to IOUTP | flat | 13.3, 13.1 | 7.5, 7.2 | 5.7, 7.9 |
| VR (NMOS diode, rhigh) | replica reference, in Vin | high-passed | 11.3, 6.4 | 7.1, 4.2 | 6.9, 4.0 |
| Q19, Q19r | buffer and replica, in Vin | high-passed | 7.9, 7.5 | 8.7, 5.8 | 8.4, 5.6 |
| mb1, mb2 with their R | buffer sources | high-passed | 9.2, 9.2 | 4.8, 2.9 | 4.6, 3.3 |
| Q21, Q23 | loop diodes | high-passed | 7.8, 8.3 | 3.9, 4.2 | 3.9, 4.0 |
| M21, M23 | Ir sources | high-passed | 8.3, 10.3 | under 2.1 | 2.3, 2.3 |
| the rest | | | about 20 | about 13 | 13.7 |
| total | | | 46.8 | 34.1 (66.6 dB) | 31.2 (67.3 dB) |

The present column is the noise bench at tt in the sign-off run of the
two-diode mirrors (leaves extracted), grouped the same way; the M17 and Mp0
entries hold both diodes with their resistors. The two diodes halve the
power of the diode side and of Q15a and Q24, which the second circuit's
column counted as floors (Dynamic range at 70 C, below).

The design target was at least 67 dB at tt and 66.5 dB at every corner. The
second circuit gave 66.6 dB at tt: the divider's mirror had to take 3 Mohm
instead of 7.5 for the headroom at ITUNE 100 nA (review D2 and the
crossings), which costs about 0.4 dB. The present circuit gives 67.3 dB at
tt, 66.96 dB at slow_cold and 67.00 dB at fast_hot (noise bench, sign-off
run, leaves extracted).

## Dynamic range at 70 C

The output noise grows faster than the absolute temperature, while the
signal at 120 nA peak does not grow: Iq, Ir and the In of the 1.6 kHz
setting are PTAT, and each shot-noise power grows with its current. The
locked hot corner pairs 70 C with cap_cmim at wcs, whose 10% more C lowers
the noise on C, so the project's row dynamic_range_hot holds the noise bench
to 66 dB at 70 C with typical process and passives, and the crossings record
runs the same bench at 70 C with slow and fast transistors.

At 70 C the largest shares come from the diode sides of two mirrors and
the arrays that feed them: the Iout1 mirror's diode M17 with Q15a, on C, and the
I+ mirror's diode Mp0 with Q24, at IOUTP. A diode's noise and the noise of
the array that feeds it reach the copies whole. Each of these mirrors
has two equal diodes, each with its own degeneration resistor, fed by twice
the current, and each copy mirrors one diode. The two diodes' noise and the
array's add as powers while the current they carry doubles, so at the copy
they come to half the power of one diode at the copy's current. The copies,
their resistors and the output arrays (Q25, Q15b) keep their current.

- Divider: Q15a must carry 2 Iout1 = 2 In I1/Id. Its loop takes Q14 at
  twice Q12's area (16 and 8 units) and Q15b at half of Q13b's (32 and 64),
  so the doubled current needs no more Q15a units, and c15a keeps its
  wiring (62 fF). The X tail carries In, 2 Iout1 and Iout2 and has
  fourteen units, which keep the clamp halves within 8% of each other at
  the overloads (overload bench, slow_cold).
- Sinh/cosh stage: Q24 has 128 units in sinh_loop and carries 2 I+; cp
  reaches all of them within its 0.1 pF budget (99 fF; see The sinh/cosh
  arrays).
- The second diodes' current and the longer X tail take about 0.1 uA of
  supply at tt: the iq bench reads 1.96 uA against the 2.0 uA limit
  (sign-off run).
- With Q15a at 2 Iout1, ngspice's op does not converge unaided at
  slow_cold from ITUNE 30 nA up. Every whole-circuit deck starts the op
  from the nets of a settled transient at slow_cold (`make nodeset`, which
  writes benches/nodeset.spice; nets near the supply follow VDD), and every
  op is still checked against a settled transient (R7).

| condition | dynamic range | run |
|---|---|---|
| tt, 27 C, 1.3 V (dynamic_range) | 67.32 dB | noise, sign-off run, leaves extracted |
| slow_cold | 66.96 dB | as above |
| fast_hot | 67.00 dB | as above |
| typical, 70 C, 1.3 V (dynamic_range_hot) | 66.41 dB | as above |
| typical, 70 C, 1.4 V (dynamic_range_hot) | 66.29 dB | as above |
| ss, wcs, 70 C, typical passives, 1.2 / 1.3 / 1.4 V | 66.50 / 66.36 / 66.22 dB | noise, `signoff sim` at the two crossings, leaves extracted |
| ff, bcs, 70 C, typical passives, 1.2 / 1.3 / 1.4 V | 66.30 / 66.18 / 66.06 dB | as above |
| ss, wcs, 70 C, typical passives, 1.2 / 1.3 / 1.4 V | 66.51 / 66.37 / 66.24 dB | crossings record, schematic |
| ff, bcs, 70 C, typical passives, 1.2 / 1.3 / 1.4 V | 66.31 / 66.20 / 66.08 dB | crossings record, schematic |

The binding case is fast transistors at 70 C and 1.4 V with typical
passives, 0.06 dB over the limit (leaves extracted). A PTAT bias whose
slope is less than that of T would move noise from the hot end to the cold
one, where slow_cold (0 C, C at bcs) has under 1 dB to give, so it is not
used.

## Offset budget

Each term is a relative mismatch times 30 nA, referred to the output by the
loop. An npn13G2 pair of K-unit arrays errs by 10% sqrt(2/K); K = 64 gives
1.8%, 0.53 nA. The shares below were simulated with 32-unit arrays (a 0 V
source in series with one side's bases or gate, 0.1 Hz .ac, tt, schematic,
times the kit's sigma) and are scaled to 64 units for the pairs. The
mp0/mp2 and mm0/mm2 shares were simulated with 64 um2 gates and are doubled
for the present 16 um2 gates.

| term | pair | sigma |
|---|---|---|
| divider I1 | Q4 against Q15a (64 each) | 0.53 nA (0.74 at 32) |
| divider I2 | Q13b (64) against Q15b (32) | 0.67 nA (hand figure, 10% sqrt(1/64 + 1/32)) |
| output I- | Q22 against Q25 (64 each) | 0.51 nA (0.72 at 32) |
| feedback I+ | half of Q24 (128) against Q26 (64) | 0.46 nA (hand figure; 0.55 nA with 64 each) |
| PMOS mirrors | M17/M18, M8/M11, M8/M9, mp0/mp2, mm0/mm2 | 0.16, 0.16, 0.15, 0.24, 0.24 nA |
| VCM replica | its five units against Q5 | 0.20 nA |
| every other source | Q2, Q19, Q19r, the canceller, the Iq sources, the return mirror, the Ir sources | under 0.07 nA each |
| total | | about 1.19 nA |

The systematic part at the nominal point is +0.6 nA at tt and +1.1 nA at
fast_hot (ammeters in each pair's collectors, 32-unit arrays, schematic). It
comes from the base currents of Q13b and Q15b, which the I2 path feeds and
the I1 path does not (0.2 nA), from the VCM replica's 3 mV across the host's
10 Mohm (0.3 nA) and from the VSD of the I+ output mirror (0.1 nA). With
1.19 nA sigma and +0.6 nA, the median worst of 30 is about 3.3 nA.

The offset bench (tt, 30 fixed seeds, leaves extracted) gave 1.24 nA sigma
about +0.2 nA and 3.45 nA at worst over the 29 samples that found an op.
With the I+ and I- mirrors' 16 um2 gates and the rewired leaves it gave
1.24 nA sigma about +0.4 nA and 2.85 nA at worst, every sample with an op
(`signoff sim`). With the two-diode mirrors it gave 2.52 nA at worst of 30
(offset bench, sign-off run, leaves extracted).
With the leaves from their schematics it gave 0.82 nA sigma about +0.9 nA
and 2.97 nA at worst.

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
to the divider's In node and tail while Id exceeds 12 Ir. The boost senses
Id/4 with quarter copies of the I+ and I- mirrors, degenerated four times as
much, so that the sensed copy follows the mirrors at every current; the copy
is held against two IP units, and an IP bleed into the boost's PMOS diode
keeps its output off until the excess passes IP. The bleed also absorbs the
NMOS leakage that fed the In node at fast_hot in the first circuit. The
boost's current at rest and at 120 nA peak is held at most 0.1 nA (row
boost_signal).

## Bounds at overload and at every start

In the second circuit the output copy of I- (Q25, an npn13G2 array on the
I- loop's base and emitter) followed I- without bound, while the feedback
copy of I- (Mm2, a degenerated PMOS mirror with its drain on the input node)
stopped at 275 nA at tt and 190 nA at slow_cold. Beyond that the loop
opened and C ran down, so 480 nA in gave -6.3 uA out (W1). The I+ side was
the other way round: its feedback copy (Q26) is an npn13G2 array, its output
copy (Mp2) a PMOS mirror, so it clipped gracefully.

Clamps on C now bound both halves, each at 7.5 IP. With the leaves rewired
(Wiring budget of the drawn leaves) a clamp at 8 IP let overload_gain reach
1.002 at slow_cold (overload bench, three leaves extracted, `signoff sim`),
so the threshold came down to 7.5 IP. It then read 0.967 at slow_cold,
balance 5.2% (same bench), and the loops bench kept 67.0, 77.8 and 56.6
degrees there. THD at tt stayed at 0.42% at 120 nA and 0.75% at 240 nA peak
(thd bench). The figures at every corner are in the characteristics table
of the datasheet. A first landing of the clamps lost its small-signal
figures at fast_hot, because the extracted leaves then ran with the kit's
self-heating (design failures, The clamps lost the op at fast_hot).

- I+ and I- are each held at 7.5 IP (225 nA at tt). A 17-unit copy of the
  64-unit I+ or I- device meets two IP units. The excess, times eight,
  charges C (I- clamp, through a PMOS mirror) or empties it (I+ clamp,
  through a PMOS and an npn13G2 mirror), which turns the current back. Both
  thresholds are npn13G2 copies against vbp units, so the halves clip at
  the same level.
- The clamp acts on C at (8/4) dI/dVC, about 18 uS at the threshold, so the
  divider's pump at 1 uA in (a few tens of nA) moves the clamp level by a
  few percent.
- Below the threshold the two IP units of each sense sit in triode, so
  the clamp's output devices are not quite off. At tt they put a few pA
  onto C. At fast_hot Mco leaks about 0.23 nA onto C at rest, 0.4 nA at the
  THD condition's peak and 1.2 nA at the 240 nA peak, and the I+ side's
  leak nearly cancels it at rest (hand figures from a device deck).
- At 1.2 V, 0 C, slow the I- feedback copy Mm2 falls behind its diode from
  190 nA, under the clamp level. There the clamp, not the feedback, bounds
  the negative half. The I- mirror at 1.0 Mohm covered the clamp level
  (0.898 at slow_cold, overload bench, rewired leaves), but ngspice's op at
  slow_cold then failed at every ITUNE from 80 to 100 nA, so the loops
  bench gave no figure there (design failures, The I- mirror at 1.0 Mohm).
  The mirror keeps 1.5 Mohm and the clamp came down instead.
- The mirrors and the Id copies were the second circuit's. The third
  circuit took Id from npn13G2 copies into undegenerated PMOS diodes and
  gave the I- mirror 0.75 Mohm, for headroom at 1.2 V, 0 C, slow. With
  those, ngspice's op failed at slow_cold (ITUNE 100 nA, and with the npn
  copies alone also at 0 to 80 nA), where the clamped stage converged at
  slow_cold (design failures, The bounded core's ops, third look).

The copies of I+ and I- against their diodes at the 240 nA input peak,
1.2 V, 0 C, slow, in the second circuit (least VSD over the last two
periods, leaves extracted, see Degeneration: noise, trough poles and
headroom):

| copy | diode | drain or collector at | VSD left at the 240 nA peak |
|---|---|---|---|
| Mm2 (feedback of I-) | Mm0, 1.5 Mohm | input node | 0.006 V at 242 nA |
| Q25 (output of I-) | Q22 | IOUTN | no limit (npn13G2) |
| Mm1 (Id share of I-) | Mm0 | id, about 1.0 V | 0.002 V |
| Q26 (feedback of I+) | Q24 | input node | no limit (npn13G2) |
| Mp2 (output of I+) | Mp0, 1.5 Mohm | IOUTP | 0.64 V |
| Mp1 (Id share of I+) | Mp0 | id | 0.002 V at 221 nA |

The thd bench prints each copy against its diode near the 240 nA peaks. At
slow_cold with the clamps it printed 0.82 of Mm0 for Mm2, and 0.53 and 0.59
of their diodes for the Id copies Mm1 and Mp1, as before the clamps. The Id
copies bend Id above the THD condition. The 240 nA stretch figure at
slow_cold (4.87%, thd bench) carries that, Mm2's gain error and the
clamp's onset.

## Output mute at every start (not in the landed cells)

The clamps act only once the bias is up, so without a mute the output
clicks at every start: 5.0 uA at power-up and 3.1 uA after a brown-out
(startup and restart benches, tt, leaves extracted, cells of d44e529). The
mute turns the output copies off the pins until the core has come to rest.
It was built in the sinh/cosh stage (commit eae1a36, on the clamps at
8 IP and the leaves before their rewiring), with its supply sense beside VR
in the integrator, and none of its devices carry current in the op's
released state.

- A timer node (tm) rises at about IP/10 into 1.5 pF. It is held at 0 V
  while a clamp carries more than twice its threshold (I+ or I- above
  16 Ir, which no input reaches while the clamps hold), while the supply
  is under about 0.9 V, and while EN is low.
- IOUTN has an NMOS switch between the pin and Q25, and Q25 is fed from
  vdd while muted. The feed's gate is a follower one VSG above tm, so the
  feed is off once tm clears about 0.7 V, where the switch carries I- with
  Q25 out of saturation.
- IOUTP has an NMOS switch alone. While it is off, Mp2 runs out of VSD and
  carries nothing, so the muted supply current (I- through the feed) equals
  the released one (I+) at rest.
- The supply sense compares a fifth of VR's current, which rises from zero
  with the supply through rhigh, with about IP/4. It holds the output
  through the 10 ms supply ramp, where the timer alone ran out at 0.6 V.

IOUTP opens first, so for a short time the output carries I+ alone (about
30 nA at rest), and the start figures below include that step.

The mute as built, startup and restart benches, leaves extracted:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| start_click (power-up, EN, C at VDD) | 51.0 nA | 17.3 nA | 83.8 nA |
| start_step | 0.002 nA | 0.002 nA | 0.100 nA |
| settle_ms, en_settle_ms, pre_settle_ms | 0.37, 0.35, 0.43 | 0.21, 0.21, 0.33 | 0.48, 0.53, 0.60 |
| restart_click (10 ms ramp, brown-out) | 113.2 nA | 117.3 nA | 130.6 nA |
| peak of the 10 ms ramp run alone | 18.4 nA | 12.6 nA | 100.8 nA |
| restart_step | 0.004 nA | 0.008 nA | 0.100 nA |
| bo_settle_ms | 0.27 | 0.24 | 0.51 |

The restart figure comes from the brown-out's
falling edge, before any start: VR follows the supply through rhigh while
C holds V'C, so a supply falling at 0.1 V/us drives the core as a positive
input would, and I+ reaches about 125 nA at fast_hot. A fall sense (0.5 pF
from vdd onto an NMOS diode, in series with the supply sense) muted it, but
with it the op of the func bench at slow_cold and fast_hot failed into the
transient op (design failures, The start mute's fall sense made the op
fail), so it is not in the cells. Row restart_click therefore stays open at
fast_hot.

With the mute as committed, the loops bench's op at fast_hot falls into the
transient op and gives no margin (design failures, The start mute lost the
loops bench's op at fast_hot), so the mute is not in the landed cells. The
landed cells have no mute, and the output clicks at every start (rows
start_click and restart_click, open after three attempts).

## Design targets beyond the rows

These targets come from the review of the second landing. Each is
recorded here with its best figure, because no row holds it.

| target | aim | best figure | state |
|---|---|---|---|
| THD at 120 nA, 1 kHz, the 1.6 kHz setting, loops extracted | at most 0.6% at every corner | 0.28% at tt, 0.30% at slow_cold, 0.40% at fast_hot (sign-off run on the cells of the two-diode mirrors, leaves extracted); 0.45% at tt, 0.50% at slow_cold, 0.52% at fast_hot (thd bench, `signoff sim`, leaves rewired within their wiring budgets, 16 um2 I+ and I- mirror gates); 0.42%, 0.43% and 0.54% with their 64 um2 gates; 1.24%, 1.30% and 1.15% with the full-height wiring (CI run on c4bf5a0) | met (Wiring budget of the drawn leaves) |
| dynamic range without mismatch | at least 67 dB at every corner | 67.32 dB at tt, 66.96 dB at slow_cold, 67.00 dB at fast_hot (noise bench, sign-off run on the cells of the two-diode mirrors, leaves extracted); 66.56, 66.18 and 66.29 dB with one diode in each of the Iout1 and I+ mirrors (CI run on 75a7728) | missed at slow_cold by 0.04 dB: the degenerated mirrors and the loops' arrays set the noise (Dynamic range at 70 C; Degeneration: noise, trough poles and headroom) |
| dynamic range over 10 fixed seeds at slow_cold | every seed at 66 dB or more | every seed gave a figure, from 66.39 dB (seed 6) to 67.55 dB (the make dr_seeds record: noise bench at slow_cold, loops extracted, the cells of the two-diode mirrors); on the circuit of c4bf5a0, 65.59 to 66.92 dB, 5 seeds under 66 dB | met |
| splitter nullor loop | at least 55 degrees | 69.7 degrees at tt, 61.6 at slow_cold and 76.3 at fast_hot, the worse of ITUNE 0 and 100 nA (sign-off run on the cells of the two-diode mirrors, leaves extracted); 73.4 degrees at tt, 78.9 at fast_hot and 65.6 at slow_cold with the rewired leaves and the 16 um2 I+ and I- mirror gates (loops bench, `signoff sim`); 74.5, 79.6 and 71.5 at ITUNE 0 with their 64 um2 gates; 65.6 at tt, 59.4 at slow_cold, 68.4 at fast_hot with the full-height wiring (CI run on c4bf5a0) | met, with R8 and R9 bypassed; the bypass raised the excess phase at the 8 kHz setting by 3 to 5 degrees and the highest fc by about 15% (tune bench: 23.1 kHz against 20.1 kHz at tt) |
| excess phase at 8 kHz, the 8 kHz setting | magnitude at most 5 degrees (stretch row) | 13.9 degrees at tt, 12.0 at slow_cold, 15.5 at fast_hot (sign-off run on the cells of the two-diode mirrors, leaves extracted); 16.5 degrees at tt, 14.3 at slow_cold, 18.3 at fast_hot with the rewired leaves and the 16 um2 I+ and I- mirror gates (step bench, `signoff sim`); 18.6, 16.0 and 20.7 with their 64 um2 gates; 23.4, 20.0 and 26.1 with the full-height wiring (CI run on c4bf5a0); 19.4, 17.4 and 20.7 before the splitter's bypass capacitors | missed: the input node with the host's 2 pF and the degenerated mirrors' trough poles; the bypass, which lifts the splitter loop's margin, added 3 to 5 degrees |

## Stability

The splitter's and the divider's followers and the buffer loop keep at least
45 degrees at every corner at ITUNE 0 and 100 nA (loops bench, `signoff sim`,
rewired leaves extracted: 73.4, 79.0 and 60.2 degrees at tt, 78.9, 81.0 and
63.7 at fast_hot, and 65.6, 77.5 and 56.9 at slow_cold, each the lower of
the two settings). The
splitter loop's second pole is the I2 mirror's gate c2 (2.2 Mohm with about
0.7 pF at rest), and its third the Q node (Q3's diode with the 64-unit
bases, near 280 kHz). Capacitors across R8 (6 pF) and R9 (2 pF) leave c2 at
about 1/gm of M8 above the band, which lifts its pole. The divider's tail grew to
fourteen In units (V3, and the overloads with Q15a at 2 Iout1), which raises Q16's current and its pole. The emitters of
the I+ and I- loops put about 0.9 pF on V'C and S4, so each buffer carries
1 pF on its output device's base.

## Node capacitances at the trough

At 120 nA peak one of I+ and I- falls from its 30 nA rest to 7 nA, and I1
and I2 in the splitter fall as far when the input lies well above fc. A node
charged by such a current has its pole at gm/C = I/(n VT C), with n about 1.3
for a MOS diode and 1 for an npn13G2 diode. A degenerated mirror's diode
loses a further factor 1 + gm R (1.2 to 1.4 at the trough), which the poles
below include. R9 asks for every signal node's pole to stay above 100 kHz,
which allows about 0.4 pF at 7 nA.

Each capacitance is the node's total to every other net at the rest
operating point: the PSP intrinsic terms with the gate overlaps and the
junctions, the npn13G2 charge terms (cbe, cbex, cbc, cbcx, cbep, cbcp), the
cap_cmim and the 5 fF wire estimates. The figures come from `op` in a
scratch deck run with `signoff sim` at tt (1.3 V, 27 C, ITUNE 0, schematic).
The extracted column adds the wiring capacitance of the three drawn leaves
(`make leaves`, every coupling counted to ground) on the nodes they reach.
n6 carries its 0.1 pF wiring budget as a wire load (Wiring budget of the
drawn leaves). A driving-point `.ac` run on each node (Im(Y)/omega, 10 kHz to
10 MHz) agrees within 3% on cm, cp, id, c12, n6 and n1 and within 9% on c15a
(schematic), and within 8% on c15a, id and iin with the leaves' earlier
full-height wiring. On the other nodes the filter and buffer loops disturb
that reading. The `.ac` reading was checked on an 18.26 um square cap_cmim in the same deck (0.500 pF
by area), which it read as 0.503 pF, the model's own value. The trough
currents of Iout1, Q16, Id and In were taken from a transient at fc 1.6 kHz
with a 1 kHz, 120 nA peak input (tt, schematic).

| node | devices on it | capacitance | extracted | trough current | pole | pole, extracted |
|---|---|---|---|---|---|---|
| cm (I- mirror gate) | mm0 to mm2 and mbm gates, Q22 collectors | 0.35 pF | 0.42 pF | 7 nA (I-) | 70 kHz | 59 kHz |
| cp (I+ mirror gate) | mp0 to mp2 and mbp gates, Q24 collectors | 0.35 pF | 0.42 pF | 7 nA (I+) | 70 kHz | 59 kHz |
| r4 (I- loop diode) | Q21, Q22 and Q25 bases, M21 drain | 1.26 pF | 1.53 pF | 120 nA (Q21) | 590 kHz | 490 kHz |
| b23 (I+ loop diode) | Q23, Q24 and Q26 bases, M23 drain | 1.26 pF | 1.53 pF | 120 nA (Q23) | 590 kHz | 490 kHz |
| vcp (V'C) | Q22, Q23 and Q25 emitters, Q19 emitter, Q20 collector | 0.89 pF | 1.19 pF | buffer output, at least 7.7 uS | above 1.3 MHz | above 1.0 MHz |
| s4 (S4) | Q21, Q24 and Q26 emitters, Q19r emitter, Q20r collector | 0.89 pF | 1.22 pF | replica output, at least 12 uS | above 2 MHz | above 1.5 MHz |
| c15a (Iout1 mirror gate) | M17 and M18 gates, Q15a collectors | 0.46 pF | 0.54 pF | 2.0 nA (Iout1) | 17 kHz | 15 kHz |
| id | 2 pF compensation, Q14 collectors, Q16 bases, mm1 and mp1 drains | 2.06 pF | 2.09 pF | 61 nA (Id, its least) | 180 kHz | 180 kHz |
| x (divider) | Q12, Q15a, Q15b and Q16 emitters, tail drains | 0.35 pF | 0.55 pF | 58 nA (Q16) | 1.0 MHz | 640 kHz |
| c12 | Q12 diode, Q14 bases, In source | 60 fF | 96 fF | 13 nA (In) | 1.4 MHz | 880 kHz |
| c2 (I2 mirror gate) | M8 to M11 gates, Q2 collector | 0.84 pF | 0.85 pF | 7 nA (I2) | 31 kHz | 31 kHz |
| iin (input node) | Q4 and Q26 collectors, Q5 bases, M9 and mm2 drains | 0.34 pF | 0.46 pF | 7 nA (I1) | 126 kHz | 92 kHz |
| n6 | M6 and M7 gates, M10 drain, 0.1 pF wire load | 0.22 pF | | 7 nA (I2 copy) | 150 kHz | |
| n1 | 1 pF compensation, Q19 collector, Q20 base, Mb1 drain | 1.03 pF | | 120 nA (Q19) | 720 kHz | |
| n1r | 1 pF compensation, Q19r collector, Q20r base, Mb2 drain | 1.04 pF | | 240 nA (Q19r) | 1.4 MHz | |

cm and cp were read with the mirrors' earlier 64 um2 gates (0.70 pF, and
0.77 pF extracted). With the present 16 um2 gates the driving-point `.ac`
on the step bench's deck (tt, ITUNE 0, leaves extracted) reads 0.42 pF on
cm, where the same run with the old gates reads 0.77 pF. The schematic
figure is the old one less that difference.

The buffer loops hold vcp and s4. Their admittance in the `.ac` run stays
above 7.7 uS and 12 uS from 10 kHz to 10 MHz, while 0.89 pF takes 0.56 uS at
100 kHz. On id, n1 and n1r the pole is the crossover of the divider's or the
buffer's loop, set by its compensation capacitor. The input node also
carries the host's 2 pF, which moves its pole to 18 kHz at the 7 nA trough
(17 kHz extracted).

In the 1 kHz transient the troughs are shallower than the 7 nA bound. I+
and I- reach 8.3 nA (cm and cp at about 80 kHz) and I1 and I2 reach 11.5 nA, since
the splitter sees the input less the feedback (c2 at 46 kHz, schematic and
extracted). Iout1 reaches 2.0 nA, and about 1.5 nA when the input lies well
above fc.

Four nodes stay under R9's 100 kHz on the schematic: cm and cp at about
70 kHz, c2 at 31 kHz and c15a at 17 kHz. c2 and c15a carry gates of 64 um2
signal mirrors, sized for flicker noise and matching, and c15a also rests at
only 6.5 nA. The I+ and I- mirrors have 16 um2 gates (Gate area of the I+
and I- mirrors, below).
The extracted wiring of the leaves moves iin under it as well (92 kHz) and
adds 17% to c15a. R9's bound is therefore not met as written.

## Wiring budget of the drawn leaves

Each high-impedance net has a wiring budget of 0.1 pF, every coupling
counted (W2). bb gets 0.18 pF, set when it reached 128 Q13b and Q15b units
in 12 of div_loop's 20 columns, whose Metal3 track alone took about 70 fF to
the substrate. It now reaches 96 units (Q15b has half of Q13b's area) in 6
of the 14 columns. The budgets are kept in
perlog/layout.py. `make wiring` checks them on the extracted leaves and
fails when a net is over its budget, and `make signoff` (so CI) runs it
first. While a high-impedance net is still schematic, its budget is its
wire load: n6 and vcm in the splitter and nb, clm, clp and clq in the
sinh/cosh stage carry 0.1 pF each. The hop from a drawn leaf to the
schematic devices on the same net keeps its 5 fF estimate.

The wiring meets the budgets because each device keeps to its own columns
and a column carries a Metal3 track only for the nets that meet it there
(perlog/layout.py). A high-impedance net therefore runs in few columns
beside two or three tracks, with a low-impedance net between two
high-impedance ones where the order allows. The extracted wiring is:

| net | leaf | extracted | budget |
|---|---|---|---|
| c15a | div_loop | 62 fF | 100 fF |
| c12 | div_loop | 32 fF | 100 fF |
| bb | div_loop | 113 fF | 180 fF |
| c2 | split_loop | 5 fF | 100 fF |
| c4 (iin) | split_loop | 66 fF | 100 fF |
| cm | sinh_loop | 70 fF | 100 fF |
| cp | sinh_loop | 99 fF | 100 fF |
| iin | sinh_loop | 59 fF | 100 fF |

iin is wired in two leaves, so the net carries 125 fF in all. The full-height
tracks used before put 539 fF on c15a, 504 fF on c12, 592 fF on bb, 175 fF
on c2 and 205 fF on c4.

With this wiring the extracted leaves no longer raise THD at 1 kHz
(`signoff sim`, all three leaves extracted):

| figure | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|
| THD at 120 nA peak, 1 kHz, the 1.6 kHz setting | 0.42% | 0.43% | 0.54% | thd |
| THD at 240 nA peak (stretch row) | 0.74% | 4.67% | 1.48% | thd |
| THD at 120 nA peak, 4 kHz, the 8 kHz setting (thd_4k) | 2.17% | 1.92% | 2.22% | step |
| excess phase at 8 kHz, the 8 kHz setting | 18.6 degrees | 16.0 degrees | 20.7 degrees | step |

With the full-height tracks THD at 120 nA peak was 1.37% at tt, 1.38% at
slow_cold and 1.29% at fast_hot, and thd_4k 3.69% at tt (CI run on c4bf5a0).
The 0.1 pF wire loads do not move thd_4k (2.165% at tt with the six nets at
5 fF, step bench). The step bench's deck at tt, run by hand with leaf
capacitors removed, gave thd_4k 1.97% with none, 2.04% without sinh_loop's
and 2.12% without div_loop's. The wiring costs about 0.2 points of it, most
of it in sinh_loop, and the rest comes from the trough nodes' own
capacitance (W3). At fast_hot the same deck with no leaf capacitor gave
2.04%, so no wiring brings thd_4k under 2% at every corner. These figures
hold for the I+ and I- mirrors' earlier 64 um2 gates. With the present
16 um2 gates thd_4k is 1.68% at tt (Gate area of the I+ and I- mirrors).

## Degeneration: noise, trough poles and headroom

Each degenerated PMOS mirror trades three figures through its source
resistor. A device's own noise power falls as 1/(1 + gm R)^2 and its
resistor adds 4kT gm (gm R)/(1 + gm R)^2, so the pair falls about as
1/(1 + gm R) of the undegenerated device. The diode's impedance, and with it
the trough pole's time constant, rises by 1 + gm R taken at the trough
current. The headroom falls by R times the peak current. This section gives
the trade mirror by mirror and what doubling or halving each R would do.

The noise shares come from the noise bench's noise_src.raw (every source's
integrated output noise, 100 Hz to 8 kHz, leaves extracted), grouped by
mirror, each with its devices and their resistors. The same runs gave
34.12 pA and 66.59 dB at tt, and 35.51 pA and 66.24 dB at slow_cold. R and
gm R are read at rest from the op that the noise bench checks, in a scratch
deck run with `signoff sim` on the same circuit (tt and slow_cold, leaves
extracted). The trough poles are the schematic figures of the node table
above, with the extracted figure of the leaves' earlier, full-height wiring
in parentheses. The headroom is the least VSD of the mirror's copies
over the last two periods of a 1 kHz, 240 nA peak input at the 1.6 kHz
setting (the same scratch deck, slow_cold, leaves
extracted). R at slow_cold is rhigh at its low corner (res bcs) and 0 C.

| mirror | R, tt / slow_cold | gm R at rest, tt / slow_cold | noise power, tt / slow_cold | trough pole | headroom, slow_cold, 240 nA | R x 2 | R / 2 |
|---|---|---|---|---|---|---|---|
| I2 mirror, M8 to M11 (c2) | 1.20 / 0.96 Mohm | 1.02 / 0.89 | 3.5% / 3.6% | 31 kHz (26 kHz) | 0.18 V (M11 at 137 nA) | +0.06 dB, 26 kHz (22), 0.05 V | -0.06 dB, 34 kHz (29), 0.24 V |
| Iout1 mirror, M17 and M18 (c15a) | 3.59 / 2.86 Mohm | 0.74 / 0.58 | 18.9% / 22.2% | 17 kHz (8 kHz) | 0.25 V (M18 at 28 nA) | +0.24 dB, 14 kHz (6.7), 0.17 V | -0.20 dB, 19 kHz (8.8), 0.29 V |
| I- mirror, Mm0 to Mm2 (cm) | 1.80 / 1.44 Mohm | 1.69 / 1.38 | 2.6% / 2.6% | 35 kHz | none: Mm1 0.002 V, Mm2 0.006 V at 242 nA (Q22 keeps 0.25 V of VCE) | +0.05 dB, 27 kHz, 0.35 V less | -0.06 dB, 41 kHz, 0.17 V more |
| I+ mirror, Mp0 to Mp2 (cp) | 1.80 / 1.44 Mohm | 1.71 / 1.39 | 9.4% / 9.3% | 35 kHz | none: Mp1 0.002 V at 221 nA (Mp2 0.64 V, Q24 0.23 V of VCE) | +0.16 dB, 27 kHz, 0.32 V less | -0.18 dB, 41 kHz, 0.16 V more |
| Ir sources, M21 and M23 | 0.99 / 0.79 Mohm | 2.56 / 2.06 | 1.0% / 1.0% | static (r4 and b23 are Q21's and Q23's diodes) | 0.33 V (M23 at 113 nA) | +0.02 dB, 0.24 V | -0.02 dB, 0.38 V |
| Ir reference, Mrf (sinhcosh) | 3.94 / 3.14 Mohm | 2.55 / 2.06 | 0.1% / 0.1% | static | diode | 0.00 dB | 0.00 dB |
| boost sense, Mbm and Mbp | 7.17 / 5.72 Mohm | 1.76 / 1.44 | under 0.01% | gates on cm and cp | 0.62 V (at 61 nA) | 0.00 dB, 0.27 V | 0.00 dB, 0.79 V |
| buffer sources, Mb1 and Mb2 | 0.99 and 0.49 / 0.79 and 0.39 Mohm | 2.56 / 2.06 | 2.9% / 2.9% | static (n1 and n1r are set by their 1 pF) | 0.41 V (Mb1 at 113 nA, Mb2 at 226 nA) | +0.05 dB, 0.32 V | -0.07 dB, 0.45 V |
| buffer reference, Mrf (integrator) | 3.94 / 3.14 Mohm | 2.55 / 2.06 | under 0.01% | static | diode | 0.00 dB | 0.00 dB |

The dB columns are first-order figures at tt, from each mirror's device and
resistor shares in the tt run and its gm R at rest. The boost sense must keep
four times the degeneration of the I+ and I- mirrors, so it follows them.
The headroom of the Iout1 mirror is also bound at the top of the control
range: at ITUNE 100 nA Iout1 rests near 56 nA, and 3 Mohm leaves M18 about
0.1 V above VC at 1.2 V, 0 C, with rhigh at wcs (the crossings). At 240 nA
peak at slow_cold the Id copies of the I+ and I- mirrors (Mm1, Mp1) and the
I- feedback copy (Mm2) already leave their diodes (W1), so those mirrors
have no headroom to give to a larger R.

The degenerated mirrors carry 38% of the output noise power at tt and 42%
at slow_cold. Even with every R doubled, which the I2, I+ and I- mirrors
cannot take, the first-order gain is about 0.6 dB: 67.2 dB at tt and
66.8 dB at slow_cold. The 67 dB target at slow_cold needs 16% of the noise
power removed, and the rest lies in the divider loop (20%), the I+ and I-
loops' npn13G2 arrays (17 to 20%), VR (7%) and the main buffer's Q19 (6%).
Degeneration alone does not reach 67 dB at every corner.

Measured changes (noise and thd benches, leaves extracted; the baseline gave
THD 1.367% at tt):

| change | dr_db, tt | dr_db, slow_cold | THD at tt | state |
|---|---|---|---|---|
| none (cells of this page) | 66.59 dB | 66.24 dB | 1.367% | |
| buffer sources and their reference at 0.3 V in place of 0.1 V (Rrf, Rb1, Rb2 three times longer) | 66.62 dB | 66.28 dB | 1.371% | not landed: THD rose by 0.004 points |
| Iout1 mirror at 6 Mohm nominal (R17, R18 twice as long) | 66.74 dB | | 2.31% | failed on THD |
| both of the above | | 66.47 dB | 2.32% | failed on THD |
| Iout1 mirror at 6 Mohm with M17 and M18 at w=8u l=2u (a quarter of the gate area) | 66.74 dB | | 1.85% | failed on THD |

The buffer sources at 0.3 V keep 0.25 V of VSD at 240 nA peak at 1.2 V,
0 C, slow, and the buffer loop kept 62.5 degrees (loops bench, slow_cold).
Their currents fell 8% (104 nA in place of 113 nA for Mb1 at slow_cold),
because the reference's NMOS copy Mrn then sits 0.18 V lower on the vbd
node; part of the 0.04 dB comes from that. The Iout1
mirror's test shows where THD at 120 nA peak comes from: a trough pole
on c15a about 16% lower raised THD from 1.37% to 2.31%, and a
quarter of the gate area won back about half of that. The c15a node, which
the extracted div_loop wiring already doubles, is therefore the first node
to make faster for W2, and the Iout1 mirror's noise (the largest
degenerated share) can only fall with it.

## Gate area of the I+ and I- mirrors

At the 8 kHz setting the divider's currents scale with In, but I+ and I-
keep their 30 nA rest and fall to 7 nA at 120 nA peak. Their mirror gates
cm and cp therefore set THD at 4 kHz (thd_4k). Each trough node's gates
were cut to a quarter of their area, at the same W/L, in a copy of the step
bench's deck (tt, leaves extracted):

| change | thd_4k, tt |
|---|---|
| none (64 um2 gates on every signal mirror) | 2.17% |
| I2 mirror, M8 to M11 at w=4u l=4u (c2) | 2.15% |
| Iout1 mirror, M17 and M18 at w=8u l=2u (c15a) | 2.13% |
| I+ and I- mirrors, Mm0 to Mm2 and Mp0 to Mp2 at w=8u l=2u, Mbm and Mbp at w=2u l=2u (cm, cp) | 1.68% |

The c2 and c15a runs kept the ITUNE that the fc search found for the old
cells (44.7 nA). The cm and cp run searched again (46.0 nA). Only the I+ and
I- mirrors were changed. Their gates fell from 64 to 16 um2, and cm from
0.77 to 0.42 pF (extracted), which moves its trough pole from 32 to about
59 kHz. The boost sense keeps a quarter of their width at the same L.

The trade, by corner (`signoff sim`, three leaves extracted; before in
parentheses):

| figure | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|
| thd_4k | 1.68% (2.17%) | 1.58% (1.92%) | 1.62% (2.22%) | step |
| excess phase at 8 kHz | 16.5 (18.6) degrees | 14.3 (16.0) degrees | 18.3 (20.7) degrees | step |
| THD at 120 nA peak, 1 kHz | 0.45% (0.42%) | 0.50% (0.43%) | 0.52% (0.54%) | thd |
| THD at 240 nA peak (stretch row) | 0.70% (0.74%) | 4.86% (4.67%) | 1.38% (1.48%) | thd |
| dynamic range | 66.56 dB (66.68 dB) | 66.18 dB (66.32 dB) | 66.30 dB (66.39 dB) | noise |
| overload_gain | 0.863 | 0.998 (0.999) | 0.842 | overload |
| loop margins: splitter, divider, buffer | 73.4, 79.0, 60.2 degrees | 65.6, 77.5, 56.9 degrees | 78.9, 81.0, 63.7 degrees | loops |

The dynamic range before comes from the same noise decks run with the old
sizes. At fast_hot the four signal devices Mm0, Mm2, Mp0 and Mp2 went from
4.2% to 6.7% of the output noise power and the total rose 1.1% (0.09 dB).
Their resistors' share did not move, because R and the current are
unchanged. The offset shares of the mp0/mp2 and mm0/mm2 pairs double (Offset
budget). At 1.2 V, 0 C, slow, THD at 120 nA peak and 1 kHz rose from 0.43%
to 0.50%, which stays under the 0.6% target.

## The sinh/cosh arrays (sinh_loop)

The translinear arrays of the sinh/cosh stage are the third drawn leaf,
sinh_loop (228 x 131 um, 29866 um2, 416 npn13G2 units). It contains the two
loop diodes Q21 and Q23 (32 units of Nx=8 each, in three-column slots at the
array's ends), the 64-unit copies Q22 and Q25 (I- and its output copy) and
Q26 (the feedback copy of I+), and Q24 at 128 units (2 I+ into the I+
mirror's two diodes). Each pair is interleaved
column by column, and the array is point-symmetric about its centre, so
every device has its centroid there. The outer columns hold 32 dummies with
their collectors on S4. The clamps' 17-unit sense copies stay in the
schematic stage, because they follow the clamp's design and not the array's.

The leaf is wired sparsely. A column carries a Metal3 track only for the
nets that meet it there, and each track runs from its lowest terminal to its
own bus. The high-impedance nets stay within their 0.1 pF budget (Magic's
extraction, `make leaves`): cm 70 fF, cp 99 fF and iin 59 fF. cp reaches
all 128 Q24 units, so a Q24 unit without a track of its own crosses to the
lone cp track beside it on Metal3, at the column's edge. The low-impedance
nets carry the rest (vss 634 fF, s4 415 fF, b23 341 fF, vcp 303 fF, r4
272 fF).

The leaf's own sign-off (SIGNOFF PASS) runs blk_sinh_loop, which holds
4 Ir = 120 nA in each loop diode and sweeps V'C - S4. Its row sinh_law is
the larger of the product law's error (the largest |I+ I- / Ir^2 - 1|) and
each copy's error against its pair, where I+ and I- lie from 3 to 300 nA.
It read 3.25% at worst (slow_cold) against 5%, 2.29% at tt and 0.79% at
fast_hot (`signoff run` of sinh_loop on the cells of the two-diode
mirrors).
