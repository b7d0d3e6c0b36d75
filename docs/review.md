# PERLOG review table

Each finding of the design review of the plan (R1 to R9, "PERLOG design review
of the plan") and of the second review of the plan (S1 to S3), the test or run
that shows it, and its state. Figures name their run; "schematic" means the
leaf blocks simulated from their SPICE netlists with estimated wire loads.

| id | finding | shown by | state |
|---|---|---|---|
| R1 | feedback sign: C must take Iout2 - Iout1 = -In Iin/Id | func bench: +10 nA DC in must give +10 nA (within 1 nA) out before any figure (tt: +9.7 nA, schematic); planted fault tests/faults/divider_outputs_crossed.patch must fail function_tt | fixed: func met at tt, slow_cold and fast_hot (schematic); the fault is caught |
| R2 | start-up is slew-limited; a boost must carry nothing in the signal range | startup bench from C at 0 V, ITUNE 0 (rows startup, startup_rest, startup_enable); thd bench echoes the boost's sense node at 240 nA peak | fixed in design: the boost adds only to the divider's In node and tail (never to C), above Id = 10 Ir; startup 0.43 to 0.62 ms and 0.75 to 1.21 nA at rest over the three corners (schematic) |
| R3 | the bench returned the signal through VCM | every deck's source (benches/harness.spice): the signal from VSS into IIN, only 10 Mohm with 2 pF to VCM; offset bench echoes V(IIN) - V(VCM) | fixed |
| R4 | offset budget did not close | offset bench, 30 fixed-seed samples at tt | open: 8.5 nA worst and 4.1 nA rms of 27 samples against 4 (schematic); each term's simulated share is not yet in this table |
| R5 | noise budget did not close | noise bench at every corner | open: 62.2 to 62.9 dB against 66 (schematic, three corners); the buffer and the reference are high-passed at full weight, not low-passed as the plan counted; attempts 1 and 2 in the failure notes |
| R6 | .noise had no output to read | harness: a noiseless CCVS gives v(nout) = I(IOUTP) - I(IOUTN) at 1 V/A; iac is the ac 1 input | fixed; the bench-only check (tests/cases/ccvs_noise.sp, run by pytest): two shorted 10 Mohm resistors through the two ammeters read sqrt(8kT/R) = 57.6 fA/rtHz at the CCVS within 0.1%. The same check showed that a decade .noise sweep ends at 7.94 kHz: the noise bench sweeps 100 Hz to 8 kHz linearly |
| R7 | small-signal rows trusted unchecked ops | op_check (settled transient against op: supply current within 2%, vbp within 0.7 mV), fc_search (bracket and every meas checked, each preset against stale values), tempco finds its 27 C setting in the same run, selft=0 on every npn13G2, the ITUNE input diode conducts with EN low, the PTAT pair is 4 and 32 separate units; planted fault tests/faults/ptat_startup_open.patch must fail startup_alive | partly: the checks are in every deck; ngspice's op lands in the PTAT's zero-current state at some mismatch samples, so the harness gives the PTAT's nodes starting guesses, with gmin 1e-11 and, as the op's last resort, a transient with a supply ramp (optran); the settled transient still checks each op, and a sample whose op it refuses leaves no figure (listed). The planted start-up fault is not caught: the supply ramp couples the PTAT on without its start-up branch (listed in the pending list) |
| R8 | divider nullor margin at the top of the tuning range | loops bench: return ratio by double injection at a 10 kohm probe resistor in each loop, ITUNE 0 and 100 nA, whole circuit with its source and loads; the divider's tail comes from the In sum (four In units) | fixed: margins in the README's results table (schematic, three corners) |
| R9 | mirror area against node poles at the class-AB trough | thd bench at every corner | open: THD met at every corner (schematic); the node capacitances are not yet listed beside every device |
| S1 | a slew boost into C latches the filter when C is too high | the boost adds only to the divider's In node (and its tail), whose output has the right sign on both sides of rest | fixed in design; the startup run with C starting at VDD is not in the startup bench yet (pending) |
| S2 | single-unit Q12 and Q14 spread fc by 14% | Q12 and Q14 are equal arrays of 8 separate units (fc spread about 5%); tune bench floor 1.05 kHz at tt (schematic) | fixed in design; both tuning limits over the mismatch samples are not checked yet (pending) |
| S3 | the noise budget omits most of the low-passed noise | noise bench, per-device .noise contributions | held: below fc the PMOS mirrors' flicker leads (divider Iout2 mirror 21 pA a device at tt); dynamic range open with R5 |
