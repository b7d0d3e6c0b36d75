# PERLOG design failures

Each failure met while building, with its cause and its fix. Figures name the
run that showed them (bench, corner, schematic).

## Divider nullor latched with Q12 saturated
- Seen: first operating point of the whole circuit (tt, schematic, ideal bias
  in a development deck): the In node at 0.30 V, Q16 off, Q12 saturated and the
  outputs at twice In I/Id.
- Cause: the first divider had Q12 (In) as the nullor's input device with the
  follower driving its emitter node X while Q14 (Id) set its base. X up cut Q12,
  its collector rose and the follower lifted X further: positive feedback, with
  a stable state in saturation.
- Fix: the roles swapped. Q14 takes Id as the nullor's input device on S, Q12 is
  a diode at In from Q14's base down to X; X up now lifts Q14's base, Q14 draws
  more and pulls the follower down. The loop holds X at S + VBE(Id) - VBE(In).

## The supply ramp also set the operating point
- Seen: the first fc search read -60 dB at 10 Hz at every ITUNE (func, tt).
- Cause: the bench supply was only a PWL ramp from 0 V, and op and .ac take a
  source's value at time zero: the whole circuit sat at 0 V.
- Fix: the harness's supply, load supply and EN have a dc value as well; the
  ramp applies to transients only.

## Control-script state lost between analyses
- Seen: the fc search's bisection failed with "RHS invalid" (func, tt).
- Cause: a sourced fragment with a title line replaced the circuit, and vectors
  made while an op or .ac plot was current vanished with the next analysis.
- Fix: fragments start with *ng_script; state between analyses is kept in shell
  variables.

## Dynamic range: 55.6 dB against 66 (attempt 1 of 3)
- Run: noise bench, tt, schematic: 119 pA integrated output noise, 100 Hz to 8 kHz,
  against 72.8 nA rms of signal.
- Cause, from .noise's per-device contributions: above fc, the PTAT's noise on
  vbp reached the integrator's reference VR through VR's PMOS source (a relative
  current noise moves VR by (1+n) VT dI/I at any current), together with that
  source's own channel and flicker noise and the NMOS diode of VR: all of it is
  Vin noise, which reaches the output times Id/VT, high-passed at fc. The two
  buffers at 30 nA added their VBE noise. Below fc, flicker of the PMOS signal
  mirrors (divider Iout2 mirror, I- and I+ mirrors, splitter I2 copies) led.
- Lesson: the plan's budget (R5) counted the buffer and the reference as
  low-passed; they are high-passed at full weight.

## Dynamic range: 62.8 dB against 66 (attempt 2 of 3)
- Change: VR fed from vdd through 4.2 Mohm of rhigh (no vbp noise), at 120 nA
  with four NPN units; both buffers at 120 nA (Ib1 and the replica's), the
  base-current canceller at the same current.
- Run: noise bench, tt, schematic: 52.6 pA integrated, 72.8 nA rms signal.
- What is left, from .noise: the PMOS signal mirrors' flicker (divider Iout2
  mirror 21 pA a device, I- mirror 20 pA a device, I+ mirror and the splitter's
  I2 copies 12 pA a device), VR's NMOS diode 14 pA, the Ir sources 13 pA each,
  the buffers' sources 13 pA each and their Q19s 11 pA each.
- A first pseudo-resistor filter (anti-series PMOS, 5 pF) on VR's gate made
  the whole circuit's op fail to converge and was dropped for the rhigh feed.

## V'C in saturation at fast_hot
- Seen: func at fast_hot: op failed at ITUNE 100 nA; the settled transient had
  V'C at 0.09 V (Q20 saturated) and 11 nA at the output.
- Cause: VR's NMOS diode, widened to w=4u for noise, sat at 0.14 V at 70 C and
  ff, so V'C = VR - VBE(Q19) fell under Q20's saturation.
- Fix: VR's NMOS diode back to w=1u l=10u (0.22 V at fast_hot): func passes at
  all three corners (0.09, 0.12 and 0.28 dB, schematic).

## Discharge switch leakage
- Seen: startup_rest at fast_hot, 10.2 nA against 10 (first full sign-off run,
  schematic).
- Cause: the discharge switch (w=0.5u l=2u) leaks 6.4 nA off at ff 70 C, and
  what leaks from C reaches the output times Id/In.
- Fix: two minimum NMOS in series: 0.08 nA at ff 70 C.

## Bias block (ptat) while it was built
- A series NMOS stack for In0 gave 0.23 of IP, not 0.30: NMOS stacks are no
  ratio here; In0 is three strings of ten series PMOS units.
- A plain NMOS diode reference read 20 to 30% low for consumers at mid-rail
  (3.6% per 100 mV of VDS at l=10u): the NMOS references are held at
  VGS + VBE by an npn follower.
- A separate ITUNE copy leaked at VGS near 0 (-4.7% at 3.3 nA, fast_hot): In0 is
  summed into the ITUNE input diode.
- The followers' caps kept them on after EN fell (184 nA off): collector
  switches.
- Minimum-length PMOS off switches leaked 0.44 nA onto the outputs: l=2u.
- With the start-up removed, the dead loop idled at 0.8 nA through its 8x gain:
  a pull-down on the Q1/Q2 bases.

## Dynamic range: 64.0 dB against 66 (attempt 3 of 3)
- Change: the signal PMOS mirrors (I- and I+ mirrors, the splitter's I2 mirror,
  the divider's Iout2 mirror) from w=4u l=4u to w=8u l=8u (four times the area,
  half the flicker); the Ir sources and the buffers' sources at the unit's W/L
  with four times its area; VR's NMOS diode w=4u l=40u.
- Run: noise bench, tt, schematic: 64.0 dB. The larger mirrors put the 7 nA
  trough's node poles near 30 to 40 kHz, under R9's 100 kHz; THD at 120 nA peak
  went from 0.53% to 0.27% (thd bench, tt, schematic), so R9's bound is not
  what limits THD here.
- Source degeneration of the mirrors was weighed and not taken: at the 127 nA
  class-AB peak a resistor large enough to quiet flicker at 30 nA (3.4 Mohm)
  drops 0.43 V, more than the 1.2 V supply leaves.
- What is left is the structure: with Iq = Ir = 30 nA, every device at tens of
  nA in the Vin path (buffer, reference, Ir sources) or in a signal mirror adds
  10 to 20 pA. The second review's proposal (sinking copies straight from
  K-unit HBT arrays, no turnarounds) is in place for the sinking copies; the
  sourcing copies need a PMOS mirror each. Closing the last 2 dB needs a change
  of structure (fewer PMOS stages in the signal path, or the reference and the
  buffer out of Vin), which is the next issue's work.

## ngspice's op found no solution, or the PTAT's dead one
- Seen: in full sign-off runs, a few benches (some offset samples, tune at
  slow_cold, loops at fast_hot) stopped at "Transient op failed", or their fc
  search read -104 dB: the op's transient fallback had started from rest with
  the supplies at their dc value, and the PTAT generator stayed in its
  zero-current state (R7's trap). A first fix, an ideal ITUNE source forcing
  100 nA at 0 V supply, had also left the transient's first point unsolvable.
- Fix: the bench's ITUNE source follows the supply below 1 V; the harness gives
  starting guesses for the PTAT's nodes (.nodeset, released after the first
  iterations); gmin 1e-11; the op's last resort is a 2 ms transient with a
  10 us supply ramp (optran), as at power-up, where the start-up branch works.
  Every op that a figure uses is still checked against a settled transient.
- Tried and dropped: guesses for 27 nodes taken from the last point of a
  settled transient (alterparam and reset before each search and op check).
  The last-resort transient op then returned an all-zero solution more often
  (tune at fast_hot, tempco at 0 C lost their figures in a full run), and a
  reset also restores the netlist's sources and temperature.
- Still open: 3 of 30 offset samples and 9 of 30 tuning samples at fast_hot
  (ITUNE 100 nA) took a wrong op, which the op check or the fc search refused,
  and gave no figure (schematic); listed with their rows.

## Planted start-up fault not caught
- Seen: with the start-up injector wired to the wrong net, every start-up row
  passed at every corner.
- Cause: at gmin 1e-11 S the 32 Q2 base-collector junctions feed about 0.4 nA
  into the PTAT's base node while it is off, which starts the loop without
  its branch. In the whole circuit a 10 ms ramp also starts it at tt and
  fast_hot, and a 1 ms brown-out to 0.3 V leaves its gate node charged, so it
  restarts by itself at every corner.
- Fix: the start-up benches run at gmin 1e-15 S (the whole configuration now
  uses ngspice's 1e-12). The restart bench prints its final supply current
  only while the PTAT's resistor carries more than 25 mV, because the signal
  path draws 1.1 uA at tt with the bias dead. The fault now fails
  slow_ramp_alive at slow_cold; at tt and fast_hot the faulted bias still
  starts by itself.

## All-zero operating points from the transient op (V4)
- Seen: 3 of 30 offset samples (tt) and 9 of 30 tuning samples (fast_hot)
  left no figure; the op's last resort "finished successfully" with IDD near
  1e-21 A. In a probe deck the same op gave vbp and every node near 0 V.
- Cause: ngspice's transient op (optran) takes a PWL source at its time-zero
  value. The harness's supply, load supply and EN were PWL ramps from 0 V, so
  the transient op settled the circuit with no supply at all, and the op check
  then refused it.
- Fix: the harness's sources are flat at the supply (a PWL that starts at the
  supply), so the transient op ramps them itself. A bench that needs a
  power-up ramps them with power_up.ctl; op_check's settled transient starts
  from such a ramp, so a wrong op is still caught.

## Degeneration too large for the class-AB peaks
- Seen: with 2.2 Mohm under the I+ and I- mirrors and 10 Mohm under the
  divider's Iout1 mirror, THD at 240 nA peak rose to 6.2% and the top of the
  tuning range fell to 8.1 kHz with -1.4 dB of DC gain (thd and tune benches,
  tt, schematic).
- Cause: the drop across the resistor follows the current. At 240 nA peak
  I+ reaches about 250 nA (0.55 V across 2.2 Mohm), and at ITUNE 100 nA the
  divider's Iout1 rests at 37 nA (0.37 V across 10 Mohm): Q24 and Q15a ran
  out of VCE.
- Fix: 1.5 Mohm and 7.5 Mohm, with the mirrors at W/L = 4 (same area) to give
  back about 50 mV of VSG. THD 0.65% at 120 nA and 0.98% at 240 nA, fc up to
  16.8 kHz (thd and tune benches, tt, schematic).

## VCM replica 41 mV off after the splitter's area change
- Seen: 4.6 nA at the output at rest with a nominal circuit (probe, tt,
  schematic); V(IIN) - V(VCM) = -41 mV.
- Cause: with Q1 at 4 units, Q3 at 8 and Q4 at 32, the input node rests at
  S - VT ln 4 + VBE(Q5 at 0.7 Iq a unit), while the replica still copied
  S + VBE(Iq). The host's 10 Mohm turned the difference into input current.
- Fix: the replica is five units at Iq on S: -2.5 mV at tt (probe), 0.7 nA of
  output at rest.

## Supply current close to its limit
- Seen: 2.00 uA at fc 1.6 kHz (noise bench op, tt, schematic) with both
  buffers at 240 nA, Q19's base-current canceller at 240 nA and the boost's
  sense copies carrying Id.
- Cause: each noise change bought with current was sized alone.
- Fix: the main buffer and its canceller back to 120 nA (its base current's
  noise on C grows with Ib1, so it gained little), the replica at 240 nA, VR at
  380 nA, the boost's sense copies at Id/4: 1.93 uA before the sense change.

## Buffer loop at 25 degrees
- Seen: loop_buffer 25 degrees at every corner against 45 (loops bench,
  schematic, second circuit).
- Cause: the I+ and I- loops' emitters on V'C grew with the second circuit
  (Q23 at four times Q24's area, the 32-unit Q22 and Q25), an estimated 0.6 pF on
  the buffer's output, which pulled its second pole under the crossover.
- Fix: 1 pF cap_cmim on Q20's base (and Q20r's): 69 degrees at slow_cold
  (2 pF gave 77).

## Offset: 5.25 nA worst of 30 against 4 (attempt 2)
- Run: offset bench, tt, 30 fixed seeds, schematic, second circuit with
  32-unit pairs: 1.44 nA sigma about a mean of +2.0 nA, 3 samples over 4 nA;
  one sample's fc search met an op that only the transient fallback found,
  and that op was not settled (2 ms), so it left no figure.
- Cause, from 0 V sources in series with each pair's bases or gates (0.1 Hz
  .ac, tt): the four npn13G2 pairs give 0.72 to 0.77 nA each, every other
  source under 0.2 nA, 1.55 nA together, as planned. The mean came from the
  simulator: gmin = 1e-11 puts its conductance across every junction, about
  30 pA/V a unit, and the 32 units of Q15a sit 0.25 to 0.6 V higher than Q15b's
  (collector at the mirror diode against C). The unit bench reproduced it:
  0.143 against 0.151 nA at the same VBE for 0.48 and 0.73 V on the collector.
- Fix: gmin back to ngspice's 1e-12. The mean at the nominal point fell from
  +2.18 to +0.61 nA at tt and from +3.73 to +1.07 nA at fast_hot (ammeters in
  every pair's collectors, tt and fast_hot, schematic). The transient
  fallback now runs 5 ms, longer than C needs to slew from 0 V.

## Offset: 4.76 nA worst of 30 (attempt 3)
- Run: offset bench, tt, 30 fixed seeds, schematic, still with gmin = 1e-11,
  the signal mirrors at l=8u and the divider's I2 copy 2.5% wider to offset the
  Q13b and Q15b base currents: 1.35 nA sigma, 2 samples over 4 nA.
- Lesson: the two compensations chased what was mostly the gmin artefact;
  they were not kept.

## Offset: 3.82 and 5.27 nA worst of 30 with 32-unit pairs (attempts 4 and 5)
- Runs: offset bench, tt, 30 fixed seeds, default gmin: 3.82 nA worst (met,
  schematic leaves), then 5.27 nA worst (missed, the leaves extracted, which
  draw each unit's mismatch under other instance names): 1.59 and 1.61 nA
  sigma about +0.4 and +0.7 nA.
- Cause: with 1.6 nA sigma the worst of 30 samples lands above 4 nA about one
  time in three; the second review of the plan had computed it.
- Fix: 64 units for the four pairs (Q4, Q15a, Q13b, Q15b, Q22, Q25, Q24, Q26),
  16 for Q3 to keep A2 A4 = A1 A3, and 32 instances of Nx=8 for the loop
  diodes.

## Splitter loop margin with 64-unit arrays
- Seen: loop_splitter 45.7 degrees at slow_cold (loops bench, leaves
  extracted), against 58 with 32-unit arrays and 70 on the schematic; the
  locked limit is 45 and the plan's target 60.
- Run: the return ratio at slow_cold, ITUNE 0 (loops bench with its Bode
  points printed): 36 at 100 Hz, a first pole near 5 kHz set by the host's
  10 Mohm with 2 pF on the input node, unity at 80 kHz, -135 degrees at
  100 kHz.
- Attempts: 2 pF more on the input node gave 33 degrees, and 1 pF on the Q
  node (Q3's diode with the bases of Q4 and Q15a) 40 degrees; both were
  dropped.
- Poles: the same run with the loop's node ratios printed (a copy of the
  bench's run deck, 0 V sources in M9's drain and in the collectors of Q2
  and Q4). At the 80 kHz crossover the follower lagged 11 degrees, the
  input node 55 (its load is partly resistive) and the transconductance from
  X into the input node 68. The second pole is the I2 mirror's gate c2:
  2.2 Mohm (1/gm of M8 with R8, read at 100 Hz) with about 0.7 pF, near
  100 kHz, 39 degrees at the crossover. The third is the Q node: Q3's diode
  at IP (about 0.8 Mohm) with about 0.7 pF, near 280 kHz, 16 degrees. S,
  shared with the divider, also moves at the crossover (P, which follows it,
  at 0.37 of X and 45 degrees ahead) and takes about 30 degrees more out of
  Q4's VBE.
- Fix: R8 and R9 bypassed with cap_cmim, 6 pF on R8 and 2 pF on R9. Above
  the band c2 sits at about 1/gm of M8, which moves its pole up, and M9
  still mirrors 1:1. Results (loops bench, leaves extracted): 65.6 degrees
  at tt, 59.4 at slow_cold and 68.4 at fast_hot. Noise at tt 66.552 dB
  (66.586 before), THD at tt 1.24% (1.37% before).
- Also tried at slow_cold, ITUNE 0 (the copy of the run deck): R9 bypassed
  alone gave 53.9 degrees with 3 pF and 51.6 with 6 pF, because the lead
  lifts the crossover. R8 alone with 4.5 pF gave 54.4. All four of R8 to R11
  with 3 pF gave 53.1, against 57.9 for R8 and R9 alone. 10 pF from S to
  ground gave 51.6. R8 and R9 with 4.5 pF each gave 60.0 degrees but cost
  0.054 dB of dynamic range at tt.

## Ops not found in some mismatch samples with the extracted 64-unit leaves
- Seen: 1 of 30 offset samples (tt) and 3 of 30 tuning samples (fast_hot)
  left no figure (CI run on a clean clone, leaves extracted). The op at some
  ITUNE failed gmin and source stepping, and the transient fallback returned
  either an all-zero state or a state in which the filter passes nothing
  (10 Hz gain -68 dB).
- Cause 1: the dummies at the array ends had every terminal on VSS. At zero
  bias the kit's VBIC makes the units' internal nodes singular, and with
  self-heating on (the extracted netlists carry nx=1 only, so selft=1) the
  temperature limiter receives NaN. Runs of the failing samples with the
  dummies' collectors moved to S, or with selft=0 added, or with the dummies
  removed, all found their ops; the first also halved the run time.
- Cause 2: the core has a second DC solution, a state that passes nothing.
  An .ac sweep runs its own op, and from some starting states gmin stepping
  ends there. Starting guesses for the core's nodes steered every op of a
  failing sample to the filter's rest.
- Cause 3: the fc search kept one end of its bracket fixed (false position),
  so from the 100 nA end it crept towards 1.6 kHz in six ops, each a chance
  to fail. A secant through the last two points lands in two or three.
- Fix: dummies with their collectors on S (layout and leaf schematics), the
  core's starting guesses in the harness, the secant search, and the tune
  bench's middle point dropped (it printed no figure).
- Result: 30 of 30 offset samples at tt gave a figure, worst 3.45 nA, and 29
  of 30 tuning samples at fast_hot (signoff sim, leaves extracted).
- Still open: fast_hot sample 20. Its op at ITUNE 0 fails gmin and source
  stepping even with the guesses. The transient op then finds the right
  state, but every later analysis of the same run lands in an all-zero state
  or one that passes nothing (10 Hz gain -98 dB), with or without source
  stepping. A transient op without its supply ramp did not finish within 8
  minutes. The row stays in signoff/pending.
- Taken back: the core's starting guesses (set at tt values) and the secant
  search broke the nominal slow_cold runs in the clean-clone CI on f8aa69c.
  The .ac op landed in wrong states (tune_high 0.028 kHz, loops -65 degrees),
  and the search divided by zero on two equal corners. The harness and
  fc_search.ctl are back at their earlier versions. The dummies on S, the
  tune bench without its middle point and one thread a run stay. The offset
  and tuning rows are pending again.
- Fixed later: fc_search.ctl takes secant steps again but keeps the op
  before each .ac, and bisects where two corners are equal. It reaches
  1.6 kHz in three steps where false position took six (noise bench,
  slow_cold: dr_db 66.236 against 66.234 dB before). Offset sample 27 at
  tt now gives 1.19 nA, and all 30 samples give a figure, worst 3.45 nA
  (signoff sim, extracted loops). fast_hot sample 20 of the tuning rows
  gave a figure in the CI run on 21c2388.
- An op that still ends in the dead state (10 Hz gain under -6 dB) is
  retried once. Each op starts from the last solution, so the retry needs a
  reset as well as a nearby ITUNE: with the old search, sample 27's eighth
  op went dead, and the retry stayed dead at a 0.2% higher ITUNE without a
  reset, stayed dead after a reset at the same ITUNE, and stayed dead after
  op_check's settled transient (whose op fell to all-zero). A reset with a
  0.2% higher ITUNE found the rest and gave 1.19 nA. A reset drops the
  caller's `option temp`, so tempco refuses its setting after one. The
  tuning rows' tune_point.ctl retries the same way, 0.1 nA inside the
  range.

## A `<` inside a control-script `let` is a redirection
- Seen: the first dead-state retry in fc_search.ctl never fired, even when
  forced, and the application cascade bench's validity checks never ran.
  Also, `option temp=$var` in a sourced control file was refused (bad type)
  or left the temperature unchanged, so fc_search does not restore one.
- Cause: ngspice reads `<` in a `let` line as input redirection, so
  `let dead = (g0 < -6)` leaves `dead` unset without an error. In an `if`
  line, and as `<=`, it compares.
- Fix: `lt` and `gt` in every `let` comparison. No other `let` in benches/
  used `<` or `>`.

## The model's block benches: DC states that the op does not check
- Seen: while the block benches were written, a DC sweep of the held circuit
  that followed op_check started from a state with the I+ mirror's node
  above the supply, and op_check's transient left a `save` list that
  dropped vectors that the next analysis needed.
- Fix: op_check runs last in each block bench, after the sweeps and the
  .ac runs, and each bench states its own `save` list before its sweeps.

## Planted Id-copy fault timed out at slow_cold
- Seen: in a full sign-off run, the model_fit bench under the fault
  (tests/faults/id_copy_half_width.patch) had not finished at slow_cold
  after 15 minutes; blk_sinhcosh alone took 13 minutes, against 1.3 without
  the fault. The fault was not judged.
- Cause: op_check's transient starts at 0 V supply, while the block
  benches held C's node at the rest voltage (vhold). That first op failed
  gmin and source stepping and fell back to the 5 ms transient op.
- Fix: power_up.ctl ramps vhold with the supply when the bench sets
  pu_hold. The faulted model_fit at slow_cold took 4.9 minutes and gave a
  cosh departure of 11.7% against the 2% limit (signoff sim, leaves
  extracted).

## CI time over its 30 minute aim
- Seen: 44 minutes for the CI run on 21c2388, of which 41 in the perlog
  sign-off. The tuning samples (60 runs) and the offset samples (30) took
  most of it.
- Fix: the mismatch rows take one end of the control range each
  (tune_floor at slow_cold, tune_top at fast_hot) in place of both; the fc
  search takes three steps in place of six; the long transients run with
  step limits of 2 us (thd, model_thd), 4 us (func, noise) and 5 us
  (offset) in place of 0.5 to 1 us, which moved the figures at tt by at
  most 5e-5 points of THD, 7e-5 dB of err_db and 3e-3 dB of dr_db. The
  model benches add about 35 CPU minutes.
- Taken back: a 5 us step limit in op_check's settling transient. It left
  fast_hot sample 24 of tune_top with an op that failed gmin and source
  stepping and fell back to the 5 ms transient op, which ran for more than
  18 minutes (CI run on e2fe170). With 1 us the sample gives 13.58 kHz.
- Still open: with op_check back at 1 us, tune_top's fast_hot sample 24
  still falls back to the transient op, for about 25 minutes of its
  30-minute limit (CI run on 04b4c40; it then gives 13.56 kHz). The old
  tune bench, which ran ITUNE 0 before 100 nA, did not need it for that
  sample, so the state that the op starts from decides it. This tail is the
  larger part of the CI time over its aim.
- Cause of most of the time: the matrix solver. Every run used ngspice's
  default, Sparse 1.3. On the whole filter (about 720 npn13G2, each with
  its internal and thermal nodes) op_check's 1.5 ms settling transient at
  tt took 219 s under Sparse and 24 s under KLU, and fc came out the same
  to 1e-5 (tune_top, tt). The block benches' dc sweeps took about half the
  time under KLU.
- Fix (second): KLU is the configurations' solver ([spice] options).
  Sparse stays, switched by two aliases from the [spice] init lines
  (solver_sparse, solver_klu), in three places:
  - .noise, which ngspice refuses under KLU ("Noise simulation is not
    (yet) supported");
  - the fc search's ops and .ac sweeps: with them under KLU, offset sample
    30 at tt found the dead state at ITUNE 0, on its retry and at 100 nA,
    and gave no figure;
  - the two leaf benches (blk_split_loop, blk_div_loop), whose dc sweep
    met a singular matrix under KLU at Id 210 nA (tt).
- ngspice drops an `option` line in a sourced control file: the transient
  in op_check.ctl stayed on Sparse with one there. The switch is therefore
  an alias defined in the start-up file.
- Taken back: KLU for the transients alone, with every op, .ac and dc on
  Sparse. fast_hot sample 24 of tune_top then fell into the transient op
  after op_check's transient again (more than 2 minutes and still running
  when the run was stopped). With op_check's op under KLU the sample took
  36 s and gave 13.58 kHz (signoff sim, 30 samples, worst 12.93 kHz).
- Also: the planted fault id_copy_half_width stays on the model_fit bench.
  Under the fault the model bench's transistor THD transient ran for 381 s
  at tt, where model_fit's block decks take 129 to 169 s (cosh departure
  9.1 to 11.7% against the 2% limit).
- Result: the perlog sign-off (spec and faults, 8 cores) took 24 minutes
  with the fault on the model bench, spec 18 of them; every row met, worst
  offset 3.45 nA of 30 samples (signoff run on the working tree before
  model_fit came back, December 24).
- The model bench then started its decks one after another, and signoff
  runs a fault's corners two at a time, so the faults took 349 s in the CI
  run on e44d43c (27.4 minutes in all). The model bench now starts all its
  decks at once: the CI run on d00ea5d took 23.2 minutes, spec 1220 s and
  faults 115 s, SIGNOFF PASS for split_loop, div_loop and perlog.
- State: met. CI keeps within its 30-minute aim, with about 7 minutes to
  spare; the 30 offset samples (about 40 CPU minutes, most of it the fc
  search's ops under Sparse) are now its largest part.


## Leaf wiring tripled THD (W2)
- Seen: thd bench, tt, 120 nA peak: 1.37% with split_loop and div_loop
  extracted, 0.42% on the schematic. The extracted div_loop put 539 fF of
  wiring on c15a, the Iout1 mirror's gate, which rests at 6.5 nA and falls
  to 2 nA at the trough.
- Cause: layout.py ran a Metal3 track for every port up every column, over
  the whole array, at 0.6 um pitch. Every high-impedance net therefore ran
  about 1.9 mm beside two other signal tracks (c15a coupled 0.24 pF to bb
  and as much to vc).
- First fix, taken back: each device of split_loop and div_loop in its own
  columns, with tracks only where a net has terminals (merge bbf42e9), gave
  THD 0.49% at tt. The whole sign-off run then found no live op in the
  loops bench at slow_cold at ITUNE 100 nA, and the leaves went back to
  full-height tracks (9ca9051).
- Fix: the same per-device columns (still point-symmetric, with the same
  dummies) on the sparse wiring routine that sinh_loop already used, which
  is now the only one in perlog/layout.py. A column carries a track only
  for the nets that meet it there, and each track runs from its lowest
  terminal to its own bus, which spans only the columns it serves. `make
  wiring` checks the extracted leaves against the budgets in
  perlog/layout.py (`python3 -m perlog.layout --budget`), and `make
  signoff` runs it first.
- Result, extracted wiring (`make leaves`, all three leaves; before is
  main at d44e529):

| net | leaf | before | after | budget |
|---|---|---|---|---|
| c15a | div_loop | 539 fF | 77 fF | 100 fF |
| c12 | div_loop | 504 fF | 36 fF | 100 fF |
| bb | div_loop | 592 fF | 173 fF | 180 fF |
| q | div_loop | 525 fF | 78 fF | |
| c2 | split_loop | 175 fF | 5 fF | 100 fF |
| c4 (iin) | split_loop | 205 fF | 66 fF | 100 fF |
| q | split_loop | 208 fF | 99 fF | |
| cm | sinh_loop | 67 fF | 67 fF | 100 fF |
| cp | sinh_loop | 66 fF | 66 fF | 100 fF |
| iin | sinh_loop | 58 fF | 58 fF | 100 fF |

- iin is wired in two leaves, so the net carries 124 fF in all.
- THD at 120 nA peak (thd bench, leaves extracted, `signoff sim`): 0.42%
  at tt, 0.43% at slow_cold and 0.54% at fast_hot, against 1.37%, 1.38%
  and 1.29% with the full-height tracks. thd_4k (step bench): 2.17% at tt,
  1.92% at slow_cold and 2.22% at fast_hot, against 3.69% at tt in the CI
  run on c4bf5a0.
- The op at slow_cold was not the wiring. main at d44e529 loses the same
  op (loops bench, slow_cold, a copy of main): 61.0, 63.1 and 56.6 degrees
  at ITUNE 0, and at ITUNE 100 nA gmin and source stepping fail, the
  transient op finds the rest, and the .ac after it reads a dead filter
  (10 Hz gain -50 dB), because the transient op leaves its supply ramp
  engaged (W4). The new leaves do the same (loops bench, slow_cold: 71.5,
  77.8 and 56.6 degrees at ITUNE 0, no figure at 100 nA). At tt and
  fast_hot every margin is measured: 74.5, 79.2 and 59.8 degrees, and
  79.6, 81.2 and 63.3 degrees at worst.
- Still open: thd_4k. The step bench's deck at tt, run by hand with leaf
  capacitors removed, gave 1.97% with none, 2.04% without sinh_loop's and
  2.12% without div_loop's. The wiring now costs about 0.2 points, most of
  it in sinh_loop, and the rest is the trough nodes' own capacitance (W3).
  At fast_hot the deck with no leaf capacitor gave 2.04%.
- State: landed; the loops bench at slow_cold still gives no figure at
  ITUNE 100 nA (W4), as before.

## An .ac of two linear points gives one
- Seen: the step bench's excess-phase lines failed with "indexing a scalar
  (frequency)" (step, tt, extracted loops), and the run gave no figure.
- Cause: ngspice's `ac lin 2 10 8k` writes its first point alone (10 Hz).
- Fix: `ac lin 3 10 8k` (10 Hz, 4005 Hz, 8 kHz), with the phase read at index 2
  and the frequency there checked.

## The core's dead DC state is ngspice's supply ramp (W4)
- Seen: in offset sample 11 at tt (extracted loops), ten ops over ITUNE
  (0, 5, 10, 20, 50, 100, 50, 20, 10, 5 nA, each from the last) gave a 10 Hz
  gain of -67.83 dB from the .ac after the op at 10 nA, and every later op
  stayed there. The op at 10 nA itself was live (IDD 1.80 uA, vbp 0.9404 V,
  VC 0.7859 V). It had failed gmin and source stepping and was solved by
  the transient op.
- Cause: ngspice 45 leaves the transient op's supply ramp (the last
  argument of `optran`, 10 us here) engaged at time zero. Every later DC
  solution in the run, including the op inside .ac and .noise and the op
  of a transient, then has every independent source at 0 V. The next op in
  sample 11 read VDD 0 V, IDD 0 and vbp 0 V. A reset clears it.
  Changing `optran` back and a transient do not. (A source-stepping op
  does clear it, contrary to this note's first version, but it fails on
  this circuit: "The bounded core's ops, second look" below.) A
  five-line deck with a resistor and a diode shows the same. The filter has
  no dead state of its own. The earlier all-zero ops (V4) and the dead
  retries in the fc search were the same fault.
- Fix, first cut: op_check.ctl solved its op twice and required the
  supply, IDD and vbp in the second one, with the 10 Hz gain where
  `op_gain` is set, and retried once after a reset. In the whole sign-off
  run it cost figures it had given before: tune_top at fast_hot sample 1
  gave none, and in the loops bench at slow_cold the reset restored the
  harness's .ac input, so the loop gains read 4 to 10 degrees. op_check is
  back to its single checked op; the loops bench silences the .ac input
  after it. The fc search's retries and the block benches' rest search
  (hold_rest.ctl) now reset when an op reads the supply at 0 V and put the
  caller's settings back.
- Still open: a retry whose op again needs the transient op ends dead
  again and gives no figure. A transient op without the ramp
  (`optran 1 1 1 1u 5m 0`) leaves nothing engaged, but in sample 11 at
  10 nA it had not finished after 18 minutes on a shared machine.
  `records/dead_state.sp` forces the transient op at tt and shows the dead
  .ac, the unpowered filter, the reset, and the powered filter started from
  the dead op's nodes with a 1 nA kick and a +10 nA step.

## Overload ran away on the negative half, and every start clicked (W1)
- Seen: thd and startup benches of the second circuit (tt): 480 nA peak
  gave -6.3 uA out, and the output peaked at 6.4 uA at power-up and at EN
  rising. A quasi-static input ramp to +-600 nA (scratch bench, tt and
  slow_cold, schematic) showed each copy's limit: the I- feedback copy Mm2
  stopped at 275 nA (tt) and 190 nA (slow_cold), the Id copies Mm1 and Mp1
  at 210 and 130 nA, while the output copy Q25 followed I- to 6.3 uA.
- Cause: the I- output copy is an npn13G2 array with no bound, and the I-
  feedback and the Id copies are degenerated PMOS copies whose drains sit
  high (input node, id node). Once the feedback stopped, the loop opened and
  C ran down. At a start C sits far from its rest, and the unbounded copy
  passed that straight to IOUTN.
- Fix: I+ and I- clamps at 8 Ir, the I- mirror at 0.75 Mohm, Id from npn13G2
  copies into undegenerated PMOS mirrors, and an output mute at every start
  (design plan, Bounds at overload and at every start). The same ramp gave
  +245/-244 nA at tt and +263/-246 nA at slow_cold for 1 uA in, with every
  copy on its diode but the Id share of I+ at slow_cold.

## Start mute: a regenerative latch stalled the transient
- Seen: the first mute was an SR latch (set by the boost, reset when Id fell
  under 3 Ir, held by a starved inverter and a keeper). The startup bench
  (tt) stopped with "timestep too small" at the moment the latch flipped,
  and the op of every bench failed into the transient op. With 0.2 pF on
  the latch node it ran, but the keeper charged the node at power-up before
  the set acted, and the output clicked at 4.9 uA.
- Fix: no latch. A timer node held at 0 V while a start is under way,
  rising in about 0.5 ms through a long PMOS, drives the output switches
  directly, so the output fades in.

## Start mute: the boost's Id sense is no start sign
- Seen: startup bench, run 4 (C at VDD at the op, tt): the output peaked at
  366 nA at 1.2 us, unmuted. The mute then hung on the slew boost (Id above
  12 Ir).
- Cause: with C at VDD, I+ is limited by the I+ mirror's diode near 12 Ir,
  so its quarter copy never passes the boost's threshold. The boost's diode
  also conducts from Id = 8 Ir, the clamp level, so an overload came close
  to muting.
- Fix: the mute starts while a clamp carries more than twice its threshold.
  The clamp senses are npn13G2 copies in the loops, with no mirror limit,
  and the clamps hold I+ and I- near 8 Ir for any input. Run 4 then peaked
  at 57 nA (startup bench, tt, schematic).

## Output offset from leakage and gate current of the mute switches
- Seen: the rest output moved from 0.45 to 0.92 nA at tt (op, schematic).
- Cause: the IOUTP switch (NMOS w=2u l=0.5u) had its gate 1.2 V above the
  load's diode: 0.43 nA of gate tunnelling onto IOUTP. The PMOS that feeds
  Q25 while muted (w=1u l=1u) added a few pA, not the rest.
- Fix: the IOUTP switch at w=0.3u l=0.13u (0.50 nA at rest, op, tt) and the
  feed PMOS at w=0.3u l=2u.

## Clamp halves 13.6% apart at 1 uA
- Seen: overload bench, tt, clamps at four times their excess: the halves
  peaked at +292 and -255 nA at 1 uA in (overload_balance 13.6%).
- Cause: the divider pumps C harder on the positive half (Iout1 through
  M17/M18) than on the negative one, whose I2 is limited by the splitter's
  mirror, and the clamp's gain sets how far each current passes its
  threshold.
- Fix: the clamps' outputs at eight times their excess: 3.1% at tt
  (overload bench, schematic).

## An Id copy of twice the width read 4% low
- Seen: the first Id copies (w=8u against a w=4u diode) gave 28.8 nA for
  30.1 nA of I- at rest (ramp bench, tt), 4% low, which raises fc by 4%.
- Fix: two w=4u units in place of one w=8u device.

## The fc search's op under Sparse ran the transient op for 14 minutes
- Seen: overload bench, slow_cold: both ends of the fc search passed nothing
  (10 Hz gain -58 dB), and the thd and noise benches at slow_cold sat in
  the transient op for over 14 minutes.
- Cause: under Sparse 1.3 the op at slow_cold failed gmin and source
  stepping with the third circuit, and the transient op's stuck ramp (W4)
  then left every later op unpowered. Under KLU the same op converges by
  dynamic gmin stepping.
- Fix, taken back with the start mute: the fc search and the step bench's
  phase op ran under KLU, and the same ops then failed into the transient
  op at slow_cold and fast_hot in the whole run (func, noise, thd, step and
  overload benches gave no figure). Without the mute, an op deck over ITUNE
  0 and 100 nA behaves under Sparse as under KLU, and as the second circuit
  did: dynamic gmin converges everywhere but at slow_cold at ITUNE 100 nA,
  where the fc search's retry 0.1 nA inside takes over. The search is back
  under Sparse.

## Ops of the whole circuit slowed by the extracted sinh_loop
- Seen: with sinh_loop extracted, the thd bench at tt spent 4 to 8 minutes
  in each op of its fc search, where it took about a minute with the
  schematic leaf (signoff sim, split_loop and div_loop extracted in both).
- Cause: the extracted netlist carries nx only, so all 448 units of the
  leaf run with self-heating on (selft=1) and add their thermal nodes, where
  the schematic has selft=0. The first op of the thd bench (tt, Sparse 1.3,
  a copy of the run's deck) took 204 s with the extracted leaf as written
  and 9 s with selft=0 added to its units, and both found the same rest
  (V'C 0.17895 V, C 0.78825 V).
- Result: the thd bench at tt with all three leaves extracted did not
  finish within its 30 minutes (still in its fc search, after five ops), so
  it gave no THD. With sinh_loop from its schematic it gave 0.56% at 120 nA
  and 0.88% at 240 nA peak in about 6 minutes (signoff sim, same day).
- Fix: the layout cannot set selft, so `make leaves` adds selft=0 to each
  unit of the extracted netlists that the whole circuit simulates
  (perlog.extracted, which also gives each unit its schematic name). The
  thd bench at tt with all three leaves extracted then finished in about
  6 minutes and gave 1.23% at 120 nA and 1.75% at 240 nA peak (`signoff
  sim` on d44e529).
- A second cause hid behind the first. While the sinh/cosh stage was a
  listed cell, signoff took its sub-cell sinh_loop from the schematic, so
  the runs on 746d1aa still simulated the schematic leaf. The stage is now
  a level that each deck includes, as the splitter and the divider are.

## The start mute's control made the op fail
- Seen: with the supply sense (two NMOS copies of VR's diode against IP)
  and two inverters squaring the timer, the op at ITUNE 0 failed dynamic
  gmin, true gmin and source stepping at tt, slow_cold and fast_hot
  (scratch op deck, schematic sinh/cosh stage, leaves extracted). The
  transient op then solved it, and every later op saw the supply at 0 V
  (W4). Nodesets on the core's and the mute's nodes did not help.
- Runs, op at ITUNE 0 then 100 nA at tt: the clamps and Id copies without
  any mute converged by dynamic gmin at tt and fast_hot, and at slow_cold
  at ITUNE 0 only, as the second circuit did; the switches with their gates
  tied converged; the timer, start sense and switches without the supply
  sense and inverters converged at tt and fast_hot; with either of those
  two added, the first op failed at tt.
- Fix: first the switches were driven by the timer directly, without the
  supply sense. The op deck then converged at tt and fast_hot, but the
  whole sign-off run still found dead ops at both ends of the fc search at
  slow_cold and fast_hot (ngspice's stuck ramp, W4). The whole mute is
  taken back for now: start_click and restart_click stay open in
  signoff/pending with the figures of the mute that was built (startup
  bench, tt: 27 nA at power-up, 27 nA at EN rising, 57 nA from C at VDD,
  against 4.9 uA without it). A mute whose control leaves the op as easy
  as the clamps alone do is the next attempt.

## The bounded core's ops (third circuit not landed)
- Seen: the whole sign-off run on the clamps and Id copies alone (no mute),
  fc search under Sparse: at slow_cold the ops at both ends of the fc search
  passed nothing (10 Hz gain -48 dB) in func, noise and thd, and at
  fast_hot the search's op at 6 nA did. The retries after a reset with the
  sweep on its own op gave a live sweep at ITUNE 0 (1.3 kHz at slow_cold)
  but a wrong one at 99.9 nA (4.9 kHz, gain under -6 dB), so no figure.
- Cause: not found in this session. An op deck converged the same way on
  the second circuit's cells and on the bounded core's (dynamic gmin
  everywhere but slow_cold at ITUNE 100 nA), yet in the benches the bounded
  core's ops failed more often, and every failure costs the figure through
  ngspice's stuck ramp (W4).
- State: the landed cells are the second circuit's. The bounded core is in
  the history of main (cells at commit 621a9ab; with the start mute at 0629802);
  sinh_loop, drawn for it at 390a548, passed its own sign-off there. The new
  rows that the second circuit misses stand in signoff/pending.

## The bounded core's ops, second look (W4)
- Runs: plain ngspice on the run decks that `signoff sim` wrote for scratch
  benches of the bounded core (cells of 621a9ab: sinh_loop from its
  schematic, split_loop and div_loop extracted from that commit's layout),
  one op or .ac at a time, at tt and slow_cold; and a five-line deck (a
  1.3 V source on two 1 kohm resistors).
- What ends the stuck ramp: the ramp is ngspice's source factor, which a
  transient op with a ramp leaves at 0. The five-line deck read 0.65 V in
  its transient op, 0 V in the next op and at time zero of a transient,
  and 0.65 V in both with no ramp (`optran 0 0 0 1u 10u 0`). A
  source-stepping op (`optran 0 0 1 0 0 0`, then `op`) sets the factor back
  to 1 whether it converges or not: on the bounded core at tt, ITUNE 10 nA,
  the op after a forced transient op read VDD 0 V, and after the failed
  source-stepping op VDD 1.3 V, VC 0.788 V, 10 Hz gain 0.001 dB.
- Why it is not used: source stepping never converges on this circuit. Its
  first step, all sources at 0 V, meets a singular matrix at the internal
  base node of a PTAT Q1 unit, and ngspice's VBIC temperature limiting
  (the npn13G2 model) receives NaN; the same with the supplies, EN and
  ITUNE altered to 0 V, and with gshunt 1e-12. The failed op prints an ngspice error, and signoff
  voids a run on any ngspice error; a bench's may_fail names measures, and
  the error's text listed there did not keep the run (scratch bench, tt).
  Direct Newton at full supply meets the same NaN at tt before dynamic gmin
  stepping converges.
- The transient op without a ramp, started from 0 V (`optran 0 0 0 1u 1m 0`):
  at slow_cold, ITUNE 100 nA, it took 22 s and gave VC 0.861920 V (the
  ramped 5 ms one: 0.861922 V), and a second op read the same with VDD at
  1.2 V, so nothing stays engaged. Started from the failed Newton's last
  point (`optran 1 0 0 ...`, `optran 1 1 0 ...`) it had not finished after
  two minutes, and with the ramp from 0 V (`optran 0 0 0 1u 1m 10u`) it
  failed at tt with "timestep too small". But an .ac whose op was this
  transient op read -71.4 dB at 10 Hz at tt, ITUNE 0 (IOUTP -62.4 dB, IOUTN
  -66.1 dB), while that op's node voltages were within 15 mV of the DC op's
  (the clamp sense node; every other node within 1 mV). A small-signal
  analysis cannot stand on it.
- Costs at slow_cold, ITUNE 100 nA: the op took 72 s, of which failed gmin
  stepping about 50 s and the transient op about 17 s (1 ms, 10 us steps).
  Transient ops of 1 ms and 5 ms agreed on VC within 2 uV.
- A nodeset of all 113 signal nodes at the live op's values (4 digits)
  let Newton converge directly there (1.4 s; 10 Hz gain 0.005 dB). The same
  nodes at tt's ITUNE 0 values (near-supply nodes referred to VDD), the 97
  nodes inside the blocks alone, or seven harness nodes alone did not; nor
  did gmin stepping with gminfactor 1.5, 2 or 3 and itl1 300. The failed
  gmin stepping ended with every node but the sources at NaN, and 1 Gohm
  or 100 Mohm from the clamp node clq (the one node that floats at rest)
  to ground did not help. In the same deck the second circuit's sinh/cosh
  stage converged by dynamic gmin stepping (17 s). With the bounded core's,
  taking out the clamps' outputs onto C (Mco, the Qco copies), the clamp
  senses (Qcm, Qcp) or the 32 dummy units, raising reltol to 1e-3 or itl1
  to 1000, or KLU in place of Sparse, left it failing; so did the Id node
  fed by the second circuit's degenerated PMOS copies in place of the new
  Id copies, and the I- mirror back at 1.5 Mohm, each alone. No single
  change of the bounded core is the cause. The next look is for the first
  HBT unit whose model turns to NaN during the stepping, and at the
  changes taken together.
- State: every fallback that ngspice offers past gmin stepping is unusable
  for the benches of this circuit, so the bounded core can land only once
  its own DC op converges by Newton or gmin stepping at every corner,
  ITUNE and sample, as the second circuit's does at its corners. No row's
  attempt count moved: this was a look at the simulator, not a new design.

## The bounded core's ops, third look (W1, W4)
- Runs: plain ngspice on the op decks of the second look (the third
  circuit's run deck at slow_cold, ITUNE 100 nA, Sparse, gmin 1e-14), one op
  and one .ac each, up to seven at once.
- The third circuit made four changes to the sinh/cosh stage: the clamps,
  the I- mirror at 0.75 Mohm, Id from npn13G2 copies, and 32 dummy units.
  All 16 combinations were run. The op converged (12 to 18 s, 10 Hz gain
  0.006 to 0.016 dB) only with the clamps in, the I- mirror at 1.5 Mohm and
  the second circuit's degenerated PMOS Id copies, with or without the
  dummies. Every other combination failed, including the second circuit's
  stage alone in this deck, which an earlier deck of the same corner had
  solved by dynamic gmin stepping. The op's outcome turns on small changes,
  so one corner's deck cannot show that a circuit converges everywhere.
- Options that did not help: gmin 1e-12 and 1e-13, rshunt 1e11 and 1e12,
  pivrel 0.1 and 0.01, pivtol 1e-18, abstol 1e-15, vntol 1e-7, KLU with
  pivrel 0.1, 200 gmin and source steps.
- Nodesets: all 113 nodes at the live values converge (second look). Every
  subset failed: any one block's nodes, the bias generator's with any one
  other block's, all but the harness's nodes, all but the bias generator's.
  The harness's ten bias nodesets at this corner's values, or none, failed
  too.
- Every rhigh and rppd replaced by an ideal resistor of its drawn value (a
  scratch deck): still failed, so the resistor model is not the cause.
- The transient op (`optran 0 0 0 1u 1m 0`) gave VC within 2 uV of the DC op,
  but the .ac on it read -10.6 dB at 10 Hz (and -29.9 dB at ITUNE 0), with
  IOUTP and IOUTN both low, so the harness's output CCVS is not the cause.
  A two-device deck shows the kind of error: an npn13G2 common-emitter stage
  read 14.66 dB after the transient op and 14.86 dB after the DC op, while a
  PSP NMOS stage read the same after both. A small-signal analysis cannot
  stand on the transient op in this circuit.
- Next: the clamps on the second circuit's mirrors and Id copies, which
  converged here (next notes).

## The clamps lost the op at fast_hot (W1, W4)
- Seen: the clamps of the third circuit on the second circuit's mirrors and
  Id copies (with the splitter's bypass capacitors) met the overload rows
  at every corner when each bench ran alone: overload_gain 0.875, 0.994 and
  0.846, balance 0.9%, 3.7% and 2.4% at tt, slow_cold and fast_hot
  (overload bench). At slow_cold func, loops, step, thd, noise, startup and
  restart, and at tt offset over 30 samples (3.45 nA worst) and iq
  (1.862 uA), gave figures within their rows or as before. The whole
  sign-off run (CI on 575eb32) then lost every small-signal figure at
  fast_hot: the ops needed ngspice's transient op, op_check read IDD 0 A,
  the .noise's gain read -96 dB, and noise, tune, loops and the model gave
  no figure. The loops bench at fast_hot failed the same way on the clamps
  without the bypass capacitors, and gave figures on the bypass capacitors
  without the clamps (68.4, 64.6 and 69.4 degrees).
- Cause: the extracted leaves' self-heating. Magic's netlist gives each
  npn13G2 unit nx only, so the kit's default selft=1 added a thermal node to
  each of about 800 units, where the schematics set selft=0. With the
  clamps' extra loop at fast_hot, ngspice's op no longer found that
  solution. No bench had been run at fast_hot on the clamps except the
  overload bench, whose transient does not stand on a small-signal analysis.
- Fix: `make leaves` writes each extracted leaf with selft=0 on its units
  (perlog.extracted), and perlog.toml simulates those netlists. An Nx=1
  unit (rth 11 kK/W) at 1 uA and 1.4 V heats by 16 mK, so nothing of the
  design is lost. The clamps landed again on 065f1d7.
- Result: the loops bench gave 68.4, 64.6 and 69.6 degrees at fast_hot and
  59.5, 63.1 and 62.3 at slow_cold (splitter, divider, buffer). The
  overload bench gave overload_gain 0.999 and 0.845, clip 1.13 and 1.22,
  balance 3.7% and 2.3% at slow_cold and fast_hot (both benches with
  split_loop and div_loop extracted, sinh/cosh stage from its schematic,
  `signoff sim` on 065f1d7).

## The I- mirror at 1.0 Mohm (W1, review of the clamps)
- Seen: with the clamps, overload_gain read 0.994 at slow_cold (overload
  bench), 0.6% inside its row: the I- feedback copy Mm2 falls behind its
  diode from 190 nA, so the negative half rides up to the clamp level.
- Tried: Mm0 to Mm2 at 1.0 Mohm (rhigh b=3) and the boost's I- sense at four
  times that. At slow_cold overload_gain read 0.907 and balance 5.7%
  (overload bench), func 0.17 dB and dynamic range 66.19 dB (66.24 dB
  before). The loops bench at slow_cold then printed margins of 0.0 degrees:
  its op needed the transient op, and the .ac loop sweeps ran on it (W4).
- Second try, with the leaves simulated without self-heating and rewired:
  overload_gain 0.898 and balance 8.6% at slow_cold (overload bench), and
  dynamic range 66.29 dB there (noise bench), but the loops bench's op at
  ITUNE 100 nA failed again. On a copy of its deck the op failed at 100,
  99.95, 99.5, 99, 97, 90 and 80 nA, with gmin at 1e-13 and 1e-12, and with
  a nodeset on C.
- State: taken back; the mirror keeps 1.5 Mohm. The rewired leaves had
  pushed overload_gain to 1.002 at slow_cold with the clamp at 8 IP, so
  the clamp came down to 7.5 IP (17-unit sense copies): 0.967 at slow_cold
  (overload bench), review row K1. The loops bench printed 0.0 degrees as
  figures, which fail their rows but are no measurement. Its op check now
  also requires the filter's 10 Hz gain, and the same case gives no figure
  (review row Z4).

## The fc search's top bracket needed the transient op (W4, W8)
- Seen: make dr_seeds (noise bench, slow_cold, 10 fixed seeds, loops
  extracted, the circuit of 6d51fb9): in seeds 2, 4, 8 and 9 the fc search's
  op at ITUNE 100 nA needed the transient op, and the .ac after it read
  about -48 dB at 10 Hz. The retry after a reset at 99.9 nA gave a live
  sweep in seeds 2 and 8, and a wrong one in seeds 4 and 9 (fc 4.9 and
  4.5 kHz with a failed meas), so those two gave no figure.
- Cause: W4 at the top of the tuning range. In seed 4, plain ngspice on its
  run deck (no transient op) converged by dynamic gmin stepping at 40 nA
  and failed at 60 and 100 nA.
- Fix: the search for 1.6 kHz no longer visits 100 nA. Its bracket's top is
  100 nA x target / 4 kHz (40 nA for 1.6 kHz, 100 nA for 8 kHz), which still
  holds the target at every corner and crossing: In of at least 40 nA
  against at most 16.4 nA for 1.6 kHz (PERLOG crossings). The 8 kHz search of the step bench
  keeps 100 nA, and the op there stays open with W4. make dr_seeds then gave
  66.97 and 66.71 dB in seeds 4 and 9, and no figure in seed 6 (next note).

## The noise bench gave 117.8 dB on an unpowered .noise (W4)
- Seen: make dr_seeds after the fc search's bracket change, seed 6 at
  slow_cold: dr_db 117.76 dB, where the run before the change gave 65.58 dB.
  The fc search found its setting; op_check's op at that ITUNE failed gmin
  and source stepping under KLU and was solved by the transient op, which
  passed the check; the .noise that followed solved its own op with the
  supply ramp engaged and integrated next to no noise (its nodes read near
  1e-60 V). The signal transient after it gave the filter's signal,
  72.7 nA rms, so the ratio was huge. The row counted it as met.
- Cause: W4. op_check checks the op it solves, but every analysis after it
  solves its own op, and after a transient op that op is unpowered.
- Fix: the noise bench reads the .noise's own gain at 100 Hz (output noise
  over input noise) and gives no figure unless it lies within 6 dB of the
  filter's 0 dB. Seed 6 then gives no figure (-51.7 dB), which fails the
  record's row as "not measured" instead of passing it.

## The Iout1 mirror at twice its degeneration raised THD (W8)
- Seen: R17 and R18 at 6 Mohm in place of 3 Mohm (twice as long) gave
  66.74 dB at tt (noise bench, leaves extracted), 0.15 dB more, but THD at
  120 nA peak rose from 1.37% to 2.31% (thd bench, tt, leaves extracted).
  With the buffer sources' change below as well, slow_cold gave 66.47 dB and
  THD at tt 2.32%.
- Cause: the trough pole of c15a. At the 2 nA trough of Iout1, gm R rises
  from 0.23 to 0.46, so the pole falls about 16% (8 kHz to 6.7 kHz with the
  extracted div_loop). THD at 120 nA follows that pole closely.
- Second attempt: M17 and M18 at w=8u l=2u (same W/L, a quarter of the gate
  area) with the 6 Mohm. 66.74 dB at tt and THD 1.85%: the gates' share of
  c15a is too small to give back the pole, and the extracted wiring holds
  the rest.
- State: not landed. The Iout1 mirror keeps 3 Mohm. Its noise can only fall
  once c15a is faster (the div_loop wiring, W2).

## Buffer sources at three times their degeneration: 0.04 dB (W8)
- Seen: Rrf, Rb1 and Rb2 of the integrator three times as long (0.3 V across
  each at its current in place of 0.1 V) gave 66.62 dB at tt and 66.28 dB at
  slow_cold against 66.59 and 66.24 dB (noise bench, leaves extracted), with
  THD at tt 1.371% against 1.367% (thd bench) and the buffer loop at
  62.5 degrees (loops bench, slow_cold).
- Cause of the small gain: the sources' resistors already carry most of
  their noise at gm R near 2.5, and the buffer sources hold 2.9% of the
  output noise power. Their currents also fell 8%, because the reference's
  NMOS copy Mrn sits 0.18 V lower on vbd.
- State: not landed, because THD rose by 0.004 points where the target asks
  for no rise. It is the only change of R found that keeps the trough poles
  and 0.1 V of headroom.

## Bypass capacitors stopped the op at tt
- Seen: loops bench at tt with R8 and R9 bypassed: the op at ITUNE 0 failed
  dynamic gmin, true gmin and source stepping and fell to the transient op,
  so the margins that followed were read unpowered (W4), and the op at
  100 nA came back all zero. The same netlist without the two capacitors
  converged by dynamic gmin stepping (op deck, tt).
- Cause: not proven. The kit's cap_cmim puts 55 mohm from PLUS to an inner
  node, and with PLUS on s8 and s9 that conductance sat on nodes that
  otherwise see about 1 uS at DC. The divider's 2 pF has PLUS on id and
  converges, so the stepping path of W4 may be the rest of the reason.
- Fix: PLUS on vdd and MINUS on s8 and s9. The op converges by dynamic gmin
  stepping at both ITUNE settings (op deck and loops bench, tt).

## The loops bench's op at slow_cold with sinh_loop extracted (W4)
- Seen: with all three leaves extracted, the loops bench at slow_cold gave
  no figure. At ITUNE 100 nA ngspice's op failed dynamic gmin, true gmin
  and source stepping and fell to its transient op, whose 10 Hz gain read
  -50.1 dB, so op_check refused it (`signoff sim` on d44e529). The same
  circuit with the schematic leaf had converged.
- Tried, on a copy of the run's deck (op at ITUNE 100 nA alone): 500
  iterations, Sparse in place of KLU, 100 gmin and source steps, and gmin
  at 2e-14 and 5e-14 all failed. gmin at 1e-13 and 1e-12 converged, as did
  a 1e10 or 1e12 ohm resistor from the clamp's clq node to VSS, but 1e9,
  1e11 and 1e13 ohm did not, and gmin at 1e-12 failed at 99.8 nA. The op
  converged at 99.9 nA and failed at 99.8 nA. Whether the op converges
  therefore turns on the path of ngspice's stepping, not on one node.
- Fix: the loops bench retries a failed op up to twice, after a reset,
  0.1 nA further inside the tuning range each time, as the fc search
  and tune_point do. The bench then gave 58.8, 63.1 and 56.6 degrees at
  slow_cold (splitter, divider, buffer; loops bench, three leaves
  extracted, `signoff sim`).
- The buffer's margin fell from 62.3 to 56.6 degrees when sinh_loop was
  extracted. The leaf puts 300 fF of wiring on V'C and 333 fF on S4, the
  buffers' outputs, where the schematic had 5 fF estimates.

## The curves decks lost their settling time after the first transient
- Seen: curves_1k6 at tt, first run: ngspice's "vector tau is not available"
  at every frequency, so each point settled for one period in place of ten
  time constants, and signoff voided the run.
- Cause: `let` makes a vector in the current plot, and each `tran` makes a
  new current plot, so the filter's time constant set before the loop was
  gone from the first transient on.
- Fix: the decks keep it in a shell variable (`set tau = "$&tauv"`), as
  fc_search.ctl keeps its state, and every point then settles as written.

## Start mute, third attempt: the timer alone let the slow ramp click
- Seen: with the start sense, the timer and the switches of 0629802 on the
  clamped circuit, start_click read 33.3 nA at tt, but the 10 ms supply ramp
  still gave -256 nA between 5.7 and 6.3 ms (restart bench, tt, leaves
  extracted).
- Cause: the bias starts near 0.5 V on the ramp, and the timer (IP/20 into
  1.5 pF, about 1 V/ms) catches the supply long before the core can hold
  its rest, near 0.85 V.
- Fix: a supply sense in the integrator (a fifth of VR's current against
  about IP/4) holds the timer until the supply clears VR by about 45 mV.
  The ramp run then peaked at 21.6 nA (restart bench, tt).

## The brown-out's falling edge drives the core like an input
- Seen: with the supply sense, restart_click read 112.6 nA at tt, 116.2 nA
  at slow_cold and 127.7 nA at fast_hot (restart bench, leaves extracted),
  all at 0.106 ms, on the falling edge of the brown-out run, with the output
  still released.
- Cause: VR is fed from vdd through rhigh, so S4 fell from 0.147 to 0.057 V
  while C held V'C at 0.146 V (fast_hot, scratch copy of the run with more
  nodes saved). I+ rose to about 125 nA through IOUTP and I- fell.
- Tried: a fall sense in series with the supply sense (0.5 pF from vdd onto
  an NMOS diode at IP/4, whose 4x copy opens when the supply falls faster
  than about 15 mV/us). restart_click read 34.7 nA at fast_hot and 30.3 nA
  at slow_cold, but the op failed (next note), so it is not in the cells.
- State: open at fast_hot.

## The start mute's fall sense made the op fail
- Seen: func bench with the fall sense, slow_cold: the first op of the fc
  search failed dynamic gmin, true gmin and source stepping, the transient
  op left the circuit dead (10 Hz gain -61 dB), and the retry at 40 nA ended
  the same, so there was no figure; fast_hot failed the same way at ITUNE 0
  (-105 dB). A PMOS (gate vdd, source and bulk on tm) that let tm follow a
  falling supply made the first op fail at slow_cold in a scratch op deck
  (op at ITUNE 0 and 40 nA, fresh start) and was taken out.
- Runs on a scratch deck of the func bench's order (1 ms transient, then the
  op, slow_cold): main's cells converged by dynamic gmin, with or without the
  two output switches (gates at vdd); the mute without the fall sense
  converged; with it the op needed the transient op. As in the earlier
  notes, the outcome turns on small changes, so a circuit is checked bench
  by bench, corner by corner.
- Fix: the fall sense taken out. func then gave 0.176 dB at slow_cold (with
  the timer still at IP/20) and 0.123 dB at fast_hot (cells as committed;
  the fc search there retried two dead ops and found its setting).

## The staggered release held the supply current high
- Seen: IOUTP opens at tm near 0.45 V, IOUTN only when Q25's feed from vdd is
  off. With the feed driven from tm itself, IOUTN opened 1.5 ms after IOUTP
  at fast_hot, and until then the supply carried I- more (42 nA with Mp2
  also emptied to vss, 2.0% of IDD). The brown-out's settle time read
  1.80 ms (limit 2), and with the timer at IP/20 the func bench's op check
  at fast_hot, which settles a transient for 1.5 ms from power-up, read IDD
  2.19 uA against 2.14 uA from the op and refused its figure.
- Fix: Mp2 is no longer emptied to vss (with its switch off it runs out of
  VSD and carries nothing), the feed's gate is a follower one VSG above tm,
  and the timer runs at IP/10. The start runs at fast_hot then settled in
  0.48, 0.53 and 0.60 ms (startup bench), and the op check passed.

## The start mute lost the loops bench's op at fast_hot
- Seen: loops bench on the committed mute: 58.7, 63.1 and 56.7 degrees at
  slow_cold, but at fast_hot the op at ITUNE 0 needed the transient op, its
  10 Hz gain read -105.5 dB, the next op read IDD 0 A, and no margin was
  measured. An earlier cut (timer at IP/20, Q25's feed driven from tm, with
  the fall sense and a PMOS letting tm follow a falling supply) gave 67.9,
  64.6 and 63.4 degrees at fast_hot, and main's cells give figures there.
- Tried: the committed cells with Q25's feed driven from tm (no follower):
  loops at fast_hot gave 67.9, 64.6 and 63.4 degrees, startup gave
  start_click 86.8 nA and settle times of 0.41 to 0.72 ms, restart 130.7 nA,
  but func at fast_hot then lost its fc search (two ops fell into the
  transient op and the retry found no setting), where the committed cells
  gave 0.123 dB. The timer back at IP/20 with the follower: loops at
  fast_hot gave no margin either.
- Cause: not found in this session. As in the earlier notes, which cut
  converges turns on small changes; no DC path of the mute carries current
  in the released state.
- State: open. start_click and restart_click stay in signoff/pending with
  this attempt's figures, attempt 3 of 3.

## thd_4k over 2% at the trough nodes (W3, attempt 3)
- Seen: thd_4k 2.17% at tt, 1.92% at slow_cold and 2.22% at fast_hot (step
  bench, `signoff sim`, three leaves extracted). With every leaf capacitor
  removed it was still 1.97% at tt and 2.04% at fast_hot.
- Cause: at the 8 kHz setting I+ and I- keep their 30 nA rest and fall to
  7 nA at 120 nA peak, while the divider's currents rise with In. The I+ and
  I- mirror gates cm and cp (0.77 pF extracted, three 64 um2 gates each) put
  their trough pole at 32 kHz.
- Tried, on a copy of the step bench's deck at tt: the I2 mirror's gates at
  a quarter of their area (c2) gave 2.15%, and the Iout1 mirror's (c15a)
  2.13%. Neither was landed: each gains only 0.02 to 0.04 points, and a
  quarter of the gate area raises that mirror's flicker noise (the Iout1
  mirror holds the largest degenerated noise share). Their noise was not
  run.
- Fix: Mm0 to Mm2 and Mp0 to Mp2 at w=8u l=2u (16 um2, the same W/L), and
  the boost sense Mbm and Mbp at w=2u l=2u. cm falls to 0.42 pF and its
  trough pole rises to about 59 kHz.
- Result (`signoff sim`, leaves extracted): thd_4k 1.68% at tt, 1.58% at
  slow_cold and 1.62% at fast_hot. Dynamic range 66.56 dB at tt, 66.18 dB
  at slow_cold and 66.30 dB at fast_hot (66.68, 66.32 and 66.39 dB with the
  old gates, the same noise decks). THD at 120 nA and 1 kHz 0.45%, 0.50% and 0.52% (0.42%, 0.43%
  and 0.54%). overload_gain 0.998 at slow_cold, loop margins at least
  56.9 degrees.
- State: landed. The pairs' offset shares double (0.12 to 0.24 nA each).
  The offset bench gave 2.85 nA at worst of 30 at tt (1.24 nA sigma).

## The crossed-divider fault gave no figure with the clamps
- Seen: in the CI run on 75a7728 the planted fault divider_outputs_crossed
  was not caught. The func bench's rest check passed, because the clamps
  hold C off the rails, and its fc search then found no 1.6 kHz setting,
  so the bench wrote no raw file and function_tt gave no figure rather
  than a failing one. The same run also found the Id-copy fault's patch
  stale after the I+ and I- mirrors took their quarter gates.
- Fix: a filter whose search finds no setting is measured at ITUNE 0, as
  one that does not come to rest, and its deviation is printed as it is.
  The Id-copy patch now halves Mp1 from w=8u to w=4u.

## Dynamic range under 66 dB at 70 C
- Seen: noise bench at 70 C with typical passives, leaves extracted
  (`signoff sim`): 65.65 dB at tt and 1.3 V, 65.53 dB at 1.4 V, and
  65.34 dB with ff MOS, bcs HBT at 1.4 V (schematic leaves). The row
  dynamic_range_hot was written first and missed on these cells.
- Cause: the output noise grows faster than the absolute temperature
  (Q15b's share 9.49, 10.02 and 10.86 pA at 0, 27 and 70 C, tt, 1.3 V),
  because Iq, Ir and the In of the 1.6 kHz setting are PTAT, while the
  signal does not grow. The locked hot corner pairs 70 C with cap_cmim at
  wcs, whose 10% more C lowers the noise on C, so no locked corner showed
  it. A flatter bias was weighed and not built: it moves the noise from hot
  to cold, and slow_cold (0 C, C at bcs) had only 0.18 dB to give.
- Shares at tt, 70 C, 1.4 V (38.2 pA): the Iout1 mirror M17, M18 with
  their resistors 19.5%, the divider's Q15a and Q15b 16.5%, the I+ output
  mirror Mp0, Mp2 with their resistors 11.2%, Q24 and Q25 13%; at ff, 70 C
  also the I+ clamp's leak through Mcpo, Qcq and the Qco copies, 4.2%.
- Tried (noise bench, tt, 70 C, 1.4 V, schematic leaves; 65.55 dB before):
  the Iout1 mirror with two diodes and Q15a at twice Iout1, 65.97 dB; the
  I+ mirror with two diodes and Q24 at 128 units, 65.83 dB; both, 66.28 dB
  (66.06 dB with ff MOS); the Q19 base-current canceller removed, 65.66 dB
  (not kept: it is the offset budget's fix R4); three diodes on the Iout1
  mirror, 66.21 dB with ff MOS against 66.06 dB for two.
- Fix: both two-diode mirrors. Q14 has twice Q12's area and Q15b half of
  Q13b's, so Q15a (64 units) carries 2 Iout1 and c15a keeps its wiring;
  Q24 has 128 units. The X tail grew from eight to fourteen units (next
  notes). Figures in PERLOG design, "Dynamic range at 70 C".

## The two-diode Iout1 mirror lost the op at slow_cold
- Seen: with Q15a at twice Iout1, ngspice's op at slow_cold failed gmin and
  source stepping at every ITUNE from 30 or 40 nA up, in every form tried
  (Q15a at 128 units, Q12 halved, the two diodes as one device), and the
  transient op that followed left the supply ramp engaged (W4): the loops
  bench and the fc search gave no figure. A settled transient at 60 nA
  showed the filter at rest, so the op exists. itl2, gminsteps and
  gminfactor did not help.
- Fix: starting guesses for every net of the filter's levels, taken from a
  settled transient at slow_cold and 60 nA (make nodeset writes
  benches/nodeset.spice; nets near the supply follow {vdd}). With them the
  op converged at every ITUNE from 0 to 100 nA at tt, slow_cold and
  fast_hot, on the old cells as on the new.

## The doubled arrays over their wiring budgets
- Seen (`make wiring`): Q15a at 128 units put 108 to 114 fF on c15a, and
  Q24 at 128 units 114 to 129 fF on cp, against 100 fF each.
- Fix: on the divider side Q15a keeps 64 units and the area ratio doubles
  its current instead (c15a 62 fF). On the sinh/cosh side a Q24 unit
  without a track of its own crosses to the cp track of the P column beside
  it on Metal3, that lone track sits at the column's edge next to it, and
  the cp bus is the first above the array: cp 99.4 fF. A base strap that
  passes a whole unit runs 60 nm below its strip (M2.e at 0.235 um from the
  emitter pads).

## A bleed on the I+ clamp's npn diode
- Seen: a 1 nA NMOS bleed on clq, to keep Mcpo's leak and its shot noise
  off C at ff, 70 C, gave 66.31 dB there against 66.07 dB, but THD at
  120 nA at fast_hot rose from 0.40% to 0.68% (thd bench) and the clamp
  halves fell 14 to 17% apart (overload bench). A bleed of about a
  fifth of that (w=0.15u l=100u) did the same.
- Cause: at rest the Qco copies of Mcpo's leak take from C nearly what Mco
  leaks onto it, and both follow the signal; with clq held at 0 V that
  cancellation is lost, and clq starts each clamp from 0 V.
- State: not kept.

## The X tail at the overloads
- Seen: with Q15a at 2 Iout1 and the X tail at twelve units the clamp
  halves fell 11.5% apart at 1 uA at slow_cold (overload bench), against
  8.2% before.
- Cause: X carries In, 2 Iout1 and Iout2, so at the overloads the tail
  limits the I1 half's pump on C first.
- Fix: fourteen tail units: 8.0% at slow_cold and 6.3% at tt, for about
  20 nA more supply current.

## The application and dead-state record decks without the sinh/cosh level
- Seen: `make application` stopped at once on both decks with "unknown
  subckt ... sinhcosh", and records/dead_state.sp would have done the same.
- Cause: when the sinh/cosh stage became a level that every deck includes
  (review L2), the three record decks outside `benches/` kept their old
  include lists, so the datasheet's cascade and PTAT-fed ITUNE tables had
  not been run on any later cells.
- Fix: the three decks include cells/sinhcosh.spice, and
  tests/test_decks.py holds every deck that instantiates the filter to all
  four levels. Both application
  benches were run again at tt on the present cells; ptat_itune's R went
  from 78.9 to 75.1 um of rppd, since the 1.6 kHz setting now takes 4.42 nA
  at 27 C (tempco bench) and the source gave 4.21 nA (1.574 kHz).
