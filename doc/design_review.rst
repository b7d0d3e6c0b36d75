PERLOG design review
====================

This table keeps every finding of the reviews of the plan (R1 to R9), of the
second review of the plan (S1 to S3), of the review of the first landing (V1
to V8), of the review of the second circuit's plan (D1 onwards), of the
review of the second landing (W1 to W8), of the review of the order for
the bounded core (X1 to X5) and of the review of the bounded core's plan
and cells (Y1 to Y5), the faults that the records runs found in the
benches (Z1 to Z4), the review of the clamps on the second circuit (K1
to K7), the findings of the clamps' landing and the sinh_loop leaf (L1
and L2), and the later findings on the landed circuit (M1 onwards). Each row
gives the failing case, its severity, the fix or the reason for none, and the
test or run that covers it. Figures name their run: "schematic" means the
leaf blocks simulated from their SPICE netlists with estimated wire loads,
"extracted" the drawn loops from their layout.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Written as In Iin/Id onto C with Id = VT dIout/dV, the unity feedback
       is positive and C runs to a rail.
     - serious
     - The sign is set end to end: C takes Iout1 - Iout2 = +In Iin/Id (the
       crossed dividers, V1) and the sinh/cosh stage gives Iout = I+ - I-.
     - func bench, +10 nA DC must give +10 nA out; planted fault
       divider_outputs_crossed must fail function_tt.
   * - R2
     - From C at 0 V the filter slews at In/C and needs 3 to 4 ms to rest.
     - serious
     - A slew boost into the divider's In node and tail above Id = 12 Ir.
     - startup bench (rows startup, startup_alive, startup_rest,
       startup_enable) at every corner.
   * - R3
     - The bench returned the signal through VCM, which clips.
     - serious
     - The signal returns to VSS; only the host's 10 Mohm with 2 pF goes to
       VCM.
     - Every deck's source (harness); the offset bench prints V(IIN) - V(VCM).
   * - R4
     - The offset budget did not close (sigma 2.4 to 2.7 nA planned).
     - serious
     - 32-unit arrays for every offset pair, degenerated PMOS mirrors, the
       VCM replica matched (V6); budget in the design plan, Offset budget.
     - offset bench, 30 fixed seeds at tt; each term's share in V8 below.
   * - R5
     - The noise budget did not close at the design target.
     - serious
     - The second circuit (design plan, Noise budget).
     - noise bench at every corner; its post prints the ten largest devices.
   * - R6
     - .noise had no output to read.
     - serious
     - A noiseless CCVS outside the IP gives v(nout) = Iout at 1 V/A.
     - tests/cases/ccvs_noise.sp (pytest): 10 Mohm reads sqrt(8kT/R) within
       0.1%.
   * - R7
     - Small-signal rows trusted an unchecked op; the PTAT has a dead state.
     - serious
     - op_check compares every op with a transient settled from a 10 us
       power-up; searches check their bracket and every meas; the PTAT pair
       is 4 and 32 separate units.
     - tune, tempco, noise, loops benches; planted fault ptat_startup_open.
   * - R8
     - The divider's nullor lost margin at the top of the tuning range.
     - serious
     - The tail comes from the In sum, so it scales with the tuning.
     - loops bench at ITUNE 0 and 100 nA, every corner.
   * - R9
     - Mirror area against node poles at the class-AB trough.
     - serious
     - Signal mirrors at 64 um2 a device; the boost's sense copies are small.
       Not met as written: the node capacitances, listed beside the devices
       and in the design plan, put cm and cp at 35 kHz, c2 at 31 kHz and c15a
       at 17 kHz at their troughs on the schematic (c15a 8 kHz and iin 79 kHz
       with the leaves extracted).
     - thd bench at every corner: 1.3 to 1.4% at 120 nA peak with the leaves
       extracted (met), against 0.4% on the schematic.
   * - S1
     - A slew boost into C latches the filter when C starts high.
     - serious
     - The boost adds only to the divider's In node and tail.
     - startup bench: the overload run and the start with C at VDD.
   * - S2
     - Single-unit Q12 and Q14 spread fc by 14%.
     - serious
     - Q12 and Q14 are equal 8-unit arrays.
     - tune bench: tune_low_mismatch and tune_high_mismatch over 30 fixed
       seeds.
   * - S3
     - The noise budget omitted most of the low-passed noise.
     - serious
     - Budgeted device by device with its shape (design plan).
     - noise bench contributors.
   * - V1
     - The I2 path passed two PMOS mirrors and the I1 path none.
     - serious
     - Iout1 reaches C through M17/M18, Iout2 is sunk from C by Q15b; the
       sinh/cosh stage gives Iout = I+ - I-.
     - func bench sign check; the crossed-outputs fault rewritten for the new
       wiring.
   * - V2
     - The slew boost added 7 nA to In at rest and up to 10 nA at 120 nA peak
       (fast_hot), from NMOS leakage into its PMOS copy.
     - serious
     - An IP/3 bleed into the boost's PMOS diode, l=4u PMOS copies, and sense
       copies degenerated like the mirrors.
     - thd bench prints the boost current; project row boost_signal (at most
       0.1 nA at rest and at 120 nA peak, every corner).
   * - V3
     - At 240 nA peak the divider's follower Q16 cut off (0.014 nA at
       fast_hot); THD 5.2%.
     - serious
     - Eight In units in the X tail (was four).
     - thd bench prints Q16's least current at 240 nA peak.
   * - V4
     - Mismatch samples left no figure: the transient op returned an
       all-zero solution.
     - serious
     - The harness's sources sit flat at the supply, because the transient
       op takes a PWL at its time-zero value (0 V). With 32-unit arrays every
       sample gave a figure. With the extracted 64-unit leaves, the dummies'
       collectors are on S. The core's second, dead DC state (10 Hz gain
       near -68 dB) still caught some ops, so the fc search takes secant
       steps with an op before each .ac (three steps in place of six), and
       fc_search.ctl and tune_point.ctl retry a dead op once from a nearby
       ITUNE. Offset: 30 of 30 samples, worst 3.45 nA (offset bench, tt,
       signoff sim, extracted loops).
     - offset row (30 seeds, tt); tune_low_mismatch (tune_floor, slow_cold)
       and tune_high_mismatch (tune_top, fast_hot), 30 seeds each.
   * - V5
     - The planted PTAT start-up fault was not caught: a 10 us ramp couples
       the PTAT on.
     - serious
     - Runs where the start-up branch is needed: a 10 ms ramp and a brown-out
       to 0.3 V.
     - restart runs with their project rows; the fault is aimed there.
   * - V6
     - The VCM replica sat 6.7 mV off the input node's rest (41 mV after the
       splitter's area change).
     - minor
     - A five-unit replica at Iq: -2.5 mV at tt (schematic).
     - offset bench prints V(IIN) - V(VCM).
   * - V7
     - Noise 45.9 pA at tt against 36.4 pA for 66 dB.
     - serious
     - The second circuit (design plan).
     - noise bench at every corner.
   * - V8
     - Offset: eight K = 4 arrays were 96.5% of the variance.
     - serious
     - K = 64 for the four pairs (0.53 nA each, design plan). Simulated
       shares at K = 32, from each pair's output sensitivity (0 V source in
       series with one side's bases or gate, 0.1 Hz .ac, tt, schematic)
       times the kit's sigma: Q4/Q15a 0.74 nA, Q13b/Q15b 0.77 nA, Q22/Q25
       0.72 nA, Q24/Q26 0.77 nA, M17/M18 0.16 nA, M8/M11 0.16 nA, M8/M9
       0.15 nA, mp0/mp2 0.12 nA, mm0/mm2 0.12 nA, VCM replica 0.20 nA, every
       other source under 0.07 nA; RSS 1.55 nA, matching the 1.44 to 1.61 nA
       that the 30 samples gave at K = 32. A +2.0 nA mean at K = 32 was the
       simulator's gmin (1e-11) across the arrays' junctions; at the default
       gmin it is +0.4 to +0.9 nA.
     - offset bench, 30 fixed seeds at tt (figures in the README).
   * - D1
     - The Id node (X + VBE(Q16), about 1.0 V at 1.2 V, 0 C, slow) leaves the
       degenerated I+ and I- copies no VSD at the 127 nA peak.
     - serious
     - Q16 of four units (36 mV lower), mirror degeneration 1.5 Mohm (was 2.2)
       at W/L = 4.
     - thd bench at slow_cold: 0.64% at 120 nA peak (schematic). At 240 nA
       peak (stretch) 5.9%: the copies still run out of VSD there.
   * - D2
     - M18 onto C cuts off at ITUNE 100 nA, where Iout1 rests at 55 nA
       (0.41 V across 7.5 Mohm, with VC at 0.86 V).
     - serious
     - 5 Mohm: 0.07 V of VSD left at 1.2 V, 0 C, slow, ITUNE 100 nA.
     - tune bench at every corner.
   * - D3
     - From C at 0 V at 1.2 V, 0 C, slow, the degenerated I- mirror caps Id
       near 0.35 uA, under the 12 Ir boost threshold: C slews at In alone.
     - serious
     - Threshold at 8 Ir and a four times stronger boost copy.
     - startup and restart benches at slow_cold.
   * - D4
     - The supply budget summed to over 2.0 uA.
     - serious
     - Measured branch by branch: main buffer and its base-current canceller
       back to 120 nA, boost sense at Id/4. 1.88 uA (iq bench, tt,
       schematic).
     - iq bench.
   * - D5
     - The plan's worst of 30 (3.4 nA) understated the quantile: sigma
       1.62 nA gives 3.7 nA median worst of 30 and a 34% chance over 4 nA.
     - serious
     - Fixed: K = 32 gave 5.27 nA worst of 30 with the leaves extracted
       (1.61 nA sigma), as predicted; the four pairs went to 64 units.
     - offset bench, 30 fixed seeds.
   * - W1
     - 480 nA peak at 1 kHz gave -6.3 uA out at tt: the I- feedback copy
       (degenerated PMOS) stopped at 275 nA, 190 nA at slow_cold, while the
       I- output copy (npn13G2) had no bound; every start clicked at 2.5 to
       8.5 uA.
     - serious
     - Clamps on C at 8 IP, on the second circuit's mirrors and Id
       copies, landed with the leaves simulated without self-heating (L1):
       overload_gain 0.875, 0.999 and 0.845, balance 1.1%, 3.7% and 2.3% at
       tt, slow_cold and fast_hot (overload bench; tt with three leaves
       extracted on d44e529, the other corners on 065f1d7 and again with
       three leaves on d44e529: 0.999 and 0.845); with the leaves rewired
       the clamps came down to 7.5 IP (K1). The start clicks are open after
       three attempts (start_click, restart_click in signoff/pending): the
       third, a timer-held mute (eae1a36), met start_click at every corner
       and restart_click at tt and slow_cold, but lost the loops bench's op
       at fast_hot and was not landed. An earlier third
       circuit (the I- mirror at 0.75 Mohm, Id from npn13G2 copies, a start
       mute) lost its op at slow_cold and fast_hot and was not landed.
     - overload bench (overload_gain, overload_clip, overload_balance,
       overload_step), startup bench (start_click, start_step), restart
       bench (restart_step, restart_click); the thd bench prints each copy
       against its diode at the 240 nA peaks.
   * - W2
     - Extraction tripled THD (1.37% against 0.42% at tt): every Metal3
       track ran over the whole array.
     - serious
     - Each leaf's devices keep to their own columns, a column carries a
       track only for the nets that meet it there, and each bus spans only
       the columns it serves. Each high-impedance net has a wiring budget of
       0.1 pF (bb 0.18 pF), checked on every extraction by make wiring,
       and carries it as a wire load where it is still schematic. THD at
       120 nA fell to 0.42%, 0.43% and 0.54% at tt, slow_cold and fast_hot
       (thd bench, three leaves extracted, `signoff sim`).
     - thd bench at every corner; make wiring in CI (make test).
   * - W3
     - THD 3.99% at 4 kHz and the 8 kHz setting; 19.3 degrees of excess
       phase at 8 kHz (tt, extracted).
     - serious
     - The wiring fix (W2) brought thd_4k to 2.17%, 1.92% and 2.22% at tt,
       slow_cold and fast_hot (step bench); with no leaf wiring at all it
       was still 2.04% at fast_hot. The I+ and I- mirrors, whose gates cm
       and cp set the trough pole at the 8 kHz setting, then took a quarter
       of their gate area at the same W/L: 1.68%, 1.59% and 1.62% (step
       bench, three leaves extracted), for 0.09 to 0.14 dB of dynamic range
       and an offset of 2.85 nA worst of 30 (offset bench, tt). The excess
       phase (14 to 18 degrees) stays a stretch row.
     - step bench: thd_4k (row) and excess_phase (stretch row).
   * - W4
     - ngspice's op landed in a dead state in some samples and corners.
     - serious
     - Not a state of the filter: ngspice leaves the transient op's supply
       ramp engaged, and every later DC solution sees the sources at 0 V.
       A reset ends it: the fc search and tune_point retry a dead op once
       after a reset, and the block benches' rest search resets when an op
       reads the supply at 0 V. op_check checks each figure's op against a
       settled transient. A source-stepping op also ends it but fails on
       this circuit with an ngspice error, which voids a run, and an .ac on
       a transient op without the ramp read wrong on the bounded core
       (PERLOG design failures, "The bounded core's ops, second look"). The
       third look bisected the bounded core's changes, ngspice's options,
       nodesets and the resistor model: only the full nodeset or one
       combination of the changes converged at slow_cold, and an .ac on a
       transient op reads wrong even on one npn13G2 stage. The loops bench's
       op_check now also requires the filter's 10 Hz gain (Z4), and the
       noise_spectrum and blk_noise benches check their .noise's gain or
       supply. With the clamps and three leaves extracted the loops
       bench's op at slow_cold, ITUNE 100 nA, fell to the transient op
       again; it now retries twice after a reset, 0.1 nA further inside the
       range, as the fc search does (PERLOG design failures, "The loops
       bench's op at slow_cold with sinh_loop extracted").
     - records/dead_state.sp (records configuration); op_check in every
       small-signal bench, with the 10 Hz gain in the loops bench; the dead
       check in the fc search and tune_point; the .noise checks of the
       noise, noise_spectrum and blk_noise benches.
   * - W5
     - Supply current 2.06 to 2.13 uA at fast_hot.
     - minor
     - Stated in the datasheet with the supply current at every corner,
       at the 1.6 kHz and the 8 kHz setting (curves decks of the records
       configuration: 2.14 and 2.60 uA at fast_hot).
     - iq row at tt; startup bench prints the final supply current;
       make plots.
   * - W6
     - The splitter's nullor loop kept 45.6 degrees at slow_cold.
     - moderate
     - Design target 55 degrees (design plan, with its best figure).
     - loops bench.
   * - W7
     - Stale statements: the boost threshold in the plan, the pin names.
     - minor
     - The plan gives 12 Ir and the IP bleed.
     - reading.
   * - W8
     - Dynamic range 65.58 dB in one of four seeds at slow_cold.
     - moderate
     - Design target 67 dB nominal at every corner, and every one of 10
       seeds at slow_cold at 66 dB or more. The seed target is met on the
       two-diode Iout1 and I+ mirrors: every seed gave a figure, 66.39 to
       67.55 dB. The nominal target misses at slow_cold (66.96 dB, noise
       bench, sign-off run); PERLOG design notes, "Dynamic range at 70 C".
     - noise bench; make dr_seeds (noise bench, slow_cold, 10 fixed seeds,
       loops extracted), its record in doc/.
   * - X1
     - A silent or dead output would pass the new rows.
     - serious
     - A floor on each half's clipped peak, the halves within 10%, a +10 nA
       step at the end of every start, EN, precharge, restart and overload
       run, and the 10 Hz gain in op_check.
     - overload, startup and restart benches.
   * - X2
     - Excess phase of at most 5 degrees cannot be had without dynamic range.
     - moderate
     - A stretch row; the locked rows outrank it.
     - step bench.
   * - X3
     - Shielding does not cure W2.
     - serious
     - The wiring budget (W2), not landed.
     - the wiring check, with W2.
   * - X4
     - The Id copies clipped before the feedback.
     - serious
     - Planned with W1 (Id from npn13G2 copies into undegenerated PMOS
       mirrors), not landed. The thd bench prints each copy against its
       diode at the 240 nA peaks.
     - thd bench prints each copy against its diode.
   * - X5
     - Pending must not hold a row that is met today.
     - serious
     - Only the new rows stand in signoff/pending.
     - signoff/pending.
   * - Y1
     - Slow 10 ms supply ramp, tt: -202 nA out at VDD 0.78 V, after the
       timer had run out.
     - serious
     - A supply sense (a copy of VR's current against IP) holding the timer
       at 0 V under about 1.0 V was built and taken back with the whole
       mute: with it, the op failed gmin and source stepping at every
       corner. Open.
     - restart_click (project row, pending).
   * - Y2
     - Brown-out falling edge, tt: +145 nA for 1.5 us.
     - moderate
     - As Y1. Open.
     - restart_click (pending).
   * - Y3
     - The two pins are released at different timer levels (IOUTP at about
       0.55 V, IOUTN at 0.94 V): a 37 nA step at the end of every start.
     - moderate
     - Squaring inverters were built and taken back with the mute. Open
       with the mute.
     - startup bench.
   * - Y4
     - The clamps' off leakage onto C is 0.43 nA each way at ff 70 C and
       cancels only by matching.
     - minor
     - The clamp mirrors at l=4u, which halves both terms (third circuit,
       not landed).
     - offset row (tt); the rest rows at fast_hot.
   * - Y5
     - Stale plan text (block currents, mirror degeneration, the id row).
     - minor
     - Updated.
     - reading.
   * - Z1
     - The noise bench took a .noise on an unpowered op for the filter:
       117.76 dB in seed 6 of make dr_seeds (slow_cold). op_check's op had
       needed the transient op, and the .noise's own op after it saw the
       sources at 0 V (W4).
     - serious
     - The bench checks the .noise's own gain at 100 Hz (output over input
       noise) within 6 dB of 0 dB, or gives no figure: seed 6 then read
       -51.7 dB and gave none; tt still gives 66.59 dB (noise bench,
       schematic).
     - noise bench (dynamic_range); make dr_seeds.
   * - Z2
     - The crossings' tune_gain read the gain of an .ac that tune_point
       had refused and retried: -45.71 dB at slow_cold_1v4.
     - moderate
     - The row reads gain_db, the gain of the op behind each fc figure:
       0.0068 and 0.0076 dB there on a re-run of the tune bench.
     - make crossings (tune_gain).
   * - Z3
     - The fc search's top bracket, ITUNE 100 nA, needed the transient op
       in mismatch seeds at slow_cold; seeds 4 and 9 of make dr_seeds gave
       no figure.
     - serious
     - The top is 100 nA x target / 4 kHz (40 nA for 1.6 kHz, still over
       twice the In of 1.6 kHz at any crossing); seeds 4 and 9 then gave
       66.97 and 66.71 dB. The 8 kHz search keeps 100 nA, open with W4.
     - every bench with the fc search; make dr_seeds.
   * - Z4
     - The loops bench printed margins of 0.0 degrees at slow_cold on the
       clamps with the I- mirror at 1.0 Mohm: op_check passed a transient
       op (IDD and vbp matched), and the loop sweeps ran on it (W4).
     - moderate
     - op_check takes op_gain: the op must also give the filter's 0 dB at
       10 Hz within 1 dB. The loops bench sets it; the same case then
       printed a 10 Hz gain of -48.2 dB and no figure, and tt gave 65.6,
       63.6 and 65.9 degrees as before (loops bench).
     - loops bench (loop_splitter, loop_divider, loop_buffer).
   * - K1
     - overload_gain 0.994 at slow_cold with the clamps, 0.6% inside its
       row: Mm2 falls behind its diode from 190 nA, under the 8 IP clamp
       level, so the negative half rides up to the clamp; a 1% rise of IP
       misses the row.
     - serious
     - The I- mirror at 1.0 Mohm covered the clamp level (0.907 at
       slow_cold) but lost the loops bench's op at slow_cold (PERLOG design
       failures, "The I- mirror at 1.0 Mohm"), and did so again with the
       rewired leaves. The clamps came down to 7.5 IP (17-unit sense
       copies) instead: 0.967 at slow_cold, where 8 IP read 1.002 with the
       rewired leaves (overload bench, three leaves extracted).
     - overload bench at every corner; the thd bench's copy prints.
   * - K2
     - At fast_hot the clamp's Mco leaks about 0.23 nA onto C at rest,
       0.4 nA at the THD condition's peak and 1.2 nA at the 240 nA peak:
       the sense's IP units go into triode below the threshold and raise
       the VSG of Mcd and Mco (device deck, hand figures). The cell's
       "VSG = 0" and the design notes' "pA onto C" were wrong there.
     - moderate
     - No row missed (thd 1.20% and rest output 1.19 nA at fast_hot, thd
       and startup benches). Comments and design notes corrected; a higher
       threshold with more feedback range (K1) is the cure.
     - thd and startup benches at fast_hot.
   * - K3
     - Net rest error onto C at fast_hot about 18 pA (0.08 nA at the
       output); about 7 pA at tt, where the offset row runs.
     - minor
     - None needed: offset 3.45 nA worst of 30 at tt with the clamps,
       3.45 nA without (offset bench).
     - offset bench.
   * - K4
     - The clamp loop (sense, mirror, C, VC) crosses over near 57 to
       70 kHz; the clm pole moves from about 40 to 250 kHz with the excess
       current, about 30 to 45 degrees by hand at the clamp's onset. No
       bench probes it.
     - moderate
     - Not built: the clamps landed without a probe of the clamp loop,
       which is off at rest, where the loops bench runs. No latch and no
       ringing was found in the runs that drive it: C from 0 V, C at VDD, EN
       rising and the 480 nA and 1 uA overloads all ended live and
       stepped +10 nA within 1 nA.
     - startup bench (start_step, precharged_rest); the loop probe is open.
   * - K5
     - The halves clip alike in threshold; the balance (0.9% to 3.7%)
       comes from the divider's pump, which differs between the halves.
     - minor
     - None needed.
     - overload bench (overload_balance).
   * - K6
     - Statements untrue to the clamped cell: the device comment that no
       current leaves its feedback copy's range, "failed at every ITUNE",
       the 240 nA stretch figure laid on the Id copies alone, a stale
       19% figure in a comment, 8 Ir for 8 IP, and the block table without
       the clamps' current.
     - minor
     - Corrected in the clamped cell's comments (commit 149b45d) and in the
       design notes.
     - none (documents).
   * - K7
     - The mismatch benches and fast_hot had not been run on the clamps
       before landing.
     - serious
     - The whole sign-off run did run them and lost every small-signal
       figure at fast_hot; the clamps were taken back.
     - the whole sign-off run (CI).
   * - L1
     - The extracted leaves ran with the kit's self-heating: Magic's netlist
       gives each npn13G2 unit nx only, so selft=1 added a thermal node to
       each of about 800 units. The clamps' ops at fast_hot failed on it,
       and the thd bench's ops took 4 to 8 minutes each with the extracted
       sinh_loop.
     - serious
     - `make leaves` writes each extracted leaf with selft=0 on its units,
       as the schematics set it, and names each unit as the schematic does
       (perlog.extracted). An Nx=1 unit at 1 uA and 1.4 V heats by 16 mK.
     - tests/test_extracted.py; loops and overload benches at slow_cold and
       fast_hot.
   * - L2
     - While the sinh/cosh stage was a listed cell, the whole circuit took
       its sub-cell sinh_loop from the schematic, though perlog.toml gave
       the leaf's extraction.
     - moderate
     - The stage is a level that every deck includes, as the splitter and
       the divider are, so the leaf is listed on its own.
     - the runs' cells.spice names "sinh_loop, extracted by the project".
   * - M1
     - The datasheet gave the cascade's fall as 41.0 dB per decade (the
       cascade bench prints 58.3) and returned the signal current through
       VCM.
     - minor
     - Both statements corrected.
     - none (documents).
   * - M2
     - At 70 C with typical passives the dynamic range fell to 65.3 to
       65.8 dB: the noise grows with the PTAT bias.
     - serious
     - Two-diode Iout1 and I+ mirrors, halving their diodes' noise.
     - noise bench, row dynamic_range_hot; the crossings record.
   * - M3
     - The datasheet's supply table and 2.7 uA budget predated the
       two-diode mirrors, which draw up to 3.20 uA at the 8 kHz setting.
     - minor
     - Table rerun on the present cells; budget withdrawn.
     - curves_1k6 and curves_8k decks.
