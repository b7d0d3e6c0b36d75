# PERLOG

PERLOG is a class-AB companding current-mode first-order low-pass filter for
the signal path of a hearing instrument, in IHP SG13G2 on npn13G2 translinear
loops. One control current (ITUNE, 0 to 100 nA) tunes its corner from 1.6 to
8 kHz. It runs from 1.2 to 1.4 V over 0 to 70 C on a 2 uA budget.

It is a sinh log-domain integrator with instantaneous companding, after "A
1-volt class-AB instantaneous companding translinear integrator" (Analog
Integrated Circuits and Signal Processing, Sections 2 and 3). A
geometric-mean splitter turns the input into I1 - I2 = Iin with I1 I2 = Iq^2.
Two crossed one-quadrant translinear dividers put In (I1 - I2)/Id onto one
grounded 50 pF capacitor, each path through one PMOS mirror. A sinh/cosh
stage makes the output Iout = I+ - I- = 2 Ir sinh(V/VT) and the divider
current Id = I+ + I- = 2 Ir cosh(V/VT) from the same two currents, so
dIout/dt = In Iin/(VT C) whatever the capacitor voltage. With -Iout fed back
to the input the filter has gain +1 and fc = In/(2 pi VT C). The peak signal
is not held under the bias: at 120 nA peak the quiescent 30 nA devices swing
from 7 to 127 nA.

```
              ITUNE   EN
                |      |
        +-------v------v-------+   vbp vbn (30 nA units), vpn vnn (In = 0.30 IP + ITUNE)
        | ptat: dVBE 4:32 npn, |------------------------------------------------+
        | rppd, start-up       |                                                |
        +----------------------+                                                |
  IIN  +--------------------+  I2, Q   +-----------------------+                |
 ----->| splitter           |--------->| divider (div_loop):   |--> C 50 pF --> integrator: buffer
  VCM <| (split_loop, Q5    |          | Iout1 via M17/M18,    |     (cap_cmim)  V'C = VC - VBE,
       |  nullor, S node)   |          | Iout2 sunk from C     |                 replica for S4
       +--------------------+          +-----------^-----------+                    |
               ^                                   | Id                             v
               |  -Iout = I- - I+        +---------+-------------------------------------+
               +-------------------------| sinhcosh: I+ = Ir e^(Vin/VT), I- = Ir e^(-Vin/VT) |--> IOUTP (sources I+)
                                         | Vin = V'C - S4; slew boost into the divider's In  |--> IOUTN (sinks I-)
                                         +---------------------------------------------------+
```

The datasheet, with pins, operating conditions, characteristics, typical
curves, application circuits and layout, is `doc/datasheet.md`.

Blocks, one subcircuit a file in `cells/`: `ptat`, `splitter` with its leaf
`split_loop`, `divider` with its leaf `div_loop`, `integrator`, `sinhcosh`
with its leaf `sinh_loop`, and the top `perlog` (pins VDD VSS EN ITUNE IIN
VCM IOUTP IOUTN). The three leaves are drawn by `perlog/layout.py`
(pictures in `doc/`). The plan, with its noise,
offset and headroom budgets, is `doc/design.md`.

## Results

From the sign-off run of `signoff/perlog.toml` on the present cells (35
minutes on 8 cores; verdict SIGNOFF OPEN: every locked row and every project
row met before passes, and start_click and restart_click, missed after three
attempts, stand in `signoff/pending`). split_loop, div_loop and sinh_loop
are simulated from their extracted layout, the other blocks from their
schematics with wire-load estimates; benches in `benches/` as named in each
row. "tt" is typical process, 1.3 V, 27 C; the worst is over tt, slow_cold
(ss, wcs, 1.2 V, 0 C) and fast_hot (ff, bcs, 1.4 V, 70 C), as the locked
limits define them. The drawn leaves pass their own sign-off (SIGNOFF PASS):
split_loop 6736 um2, law error 3.2% at worst; div_loop 12323 um2, 6.4% at
worst; sinh_loop 29866 um2, 3.3% at worst (blk_split_loop, blk_div_loop and
blk_sinh_loop benches, extracted). `make wiring` holds each high-impedance
net of the extracted leaves within its wiring budget. ngspice's KLU solver
runs the benches; Sparse 1.3 stays for .noise, the fc search and the leaf
benches (doc/failures.md). The model rows come from the model bench: the
model's parameters are fitted at each corner to the block benches
(extracted loops), and its THD is compared with the transistors'.

| row | limit | tt | worst corner | state |
|---|---|---|---|---|
| function_tt: largest tone-gain deviation from an ideal 1.6 kHz low-pass (func) | at most 1 dB | 0.09 dB | | met |
| function: the same at every corner (func) | at most 1 dB | 0.09 dB | 0.10 dB (slow_cold) | met |
| dynamic_range: 1 kHz 120 nA peak over .noise 100 Hz-8 kHz (noise) | at least 66 dB | 67.3 dB | 66.96 dB (slow_cold) | met |
| dynamic_range_hot (project row): the same at 70 C, typical process and passives, 1.3 and 1.4 V (noise) | at least 66 dB | 66.41 dB (1.3 V) | 66.29 dB (1.4 V) | met |
| dynamic_range_stretch (noise) | at least 72 dB | 67.3 dB | 66.96 dB (slow_cold) | stretch, missed |
| thd: 1 kHz, fc 1.6 kHz, 120 nA peak (thd) | at most 2% | 0.28% | 0.40% (fast_hot) | met |
| thd_240n_stretch: 240 nA peak (thd) | at most 3% | 0.51% | 3.24% (slow_cold) | stretch, missed at slow_cold |
| tune_low: lowest fc, ITUNE 0 (tune) | at most 1.6 kHz | 1.05 kHz | 1.30 kHz (slow_cold) | met |
| tune_high: highest fc, ITUNE 100 nA (tune) | at least 8 kHz | 21.7 kHz | 14.9 kHz (fast_hot) | met |
| fc_temperature: the 27 C 1.6 kHz setting at 0, 27, 70 C (tempco, tt) | 1.45 to 1.75 kHz | 1.60 kHz at 27 C | 1.67 (0 C), 1.52 (70 C) | met |
| offset: output at zero input, 30 fixed-seed samples (offset, tt) | at most 4 nA | | 2.52 nA worst of 30 | met |
| startup: supply current within 2% after the 10 us ramp, C from 0 V (startup) | at most 2 ms | 0.25 ms | 0.25 ms (fast_hot) | met |
| startup_alive: final supply current (startup) | at least 0.3 uA | 1.90 uA | 1.75 uA (slow_cold) | met |
| startup_rest: final output magnitude (startup) | at most 10 nA | 0.48 nA | 1.10 nA (fast_hot) | met |
| startup_enable: settling after EN rises (startup) | at most 2 ms | 0.25 ms | 0.28 ms (fast_hot) | met |
| step_overshoot: 20 nA step at the 8 kHz setting (step) | at most 5% | 0.006% | 0.013% (fast_hot) | met |
| quiescent_current: fc 1.6 kHz, ITUNE included (iq, tt) | at most 2.0 uA | 1.96 uA | (tt only) | met |
| loop_splitter: phase margin, worse of ITUNE 0 and 100 nA (loops) | at least 45 deg | 69.7 deg | 61.6 deg (slow_cold) | met |
| loop_divider (loops) | at least 45 deg | 80.6 deg | 79.6 deg (slow_cold) | met |
| loop_buffer (loops) | at least 45 deg | 61.4 deg | 58.1 deg (slow_cold) | met |
| model_thd: model THD against the transistors' at the THD condition (model) | at most 0.5 pp | 0.07 pp | 0.25 pp (slow_cold) | met |
| cosh_departure (project row): Id against VT dIfb/dV at rest, fitted by the model (model_fit) | at most 2% | 0.24% | 0.52% (fast_hot) | met |
| boost_signal (project row): slew boost into In at rest and at 120 nA peak (thd) | at most 100 pA | 0.26 pA | 12.7 pA (fast_hot) | met |
| slow_ramp (project row): settling after a 10 ms supply ramp (restart) | at most 2 ms | 0 ms | 0 ms | met |
| slow_ramp_alive (project row): bias alive after the 10 ms ramp (restart) | at least 0.3 uA | 1.90 uA | 1.75 uA (slow_cold) | met |
| brownout (project row): settling after 1 ms at 0.3 V (restart) | at most 2 ms | 0.23 ms | 0.26 ms (fast_hot) | met |
| brownout_alive (project row) (restart) | at least 0.3 uA | 1.90 uA | 1.75 uA (slow_cold) | met |
| overload_recovery (project row): settling after a -350 nA overload at ITUNE 0 (startup) | at most 2 ms | 0.18 ms | 0.19 ms (fast_hot) | met |
| overload_rest (project row): output 7 ms after the overload (startup) | at most 10 nA | 0.48 nA | 1.10 nA (fast_hot) | met |
| precharged_start (project row): settling from C at VDD (startup) | at most 2 ms | 0.36 ms | 0.45 ms (fast_hot) | met |
| precharged_rest (project row) (startup) | at most 10 nA | 0.46 nA | 1.10 nA (fast_hot) | met |
| tune_low_mismatch (project row): fc at ITUNE 0, 30 samples at slow_cold (tune_floor) | at most 1.6 kHz | | 1.45 kHz worst sample | met |
| tune_high_mismatch (project row): fc at ITUNE 100 nA, 30 samples at fast_hot (tune_top) | at least 8 kHz | | 12.9 kHz worst sample | met |
| overload_gain (project row): output peak over input peak, 240 nA, 480 nA and 1 uA at 1 kHz (overload) | at most 1.0 | 0.86 | 0.96 (slow_cold) | met |
| overload_clip (project row): each half at 480 nA and 1 uA against its peak at 240 nA (overload) | at least 0.9 | 1.18 | 1.14 (slow_cold) | met |
| overload_balance (project row): the halves' peaks at 480 nA and 1 uA (overload) | at most 10% | 6.4% | 8.0% (slow_cold) | met |
| overload_step (project row): +10 nA step after the overload (overload) | within 1 nA | 0.018 nA | 0.047 nA (fast_hot) | met |
| start_click (project row, pending): peak output at power-up, EN rising and from C at VDD (startup) | at most 120 nA | 5.06 uA | 5.48 uA (slow_cold) | missed: no start mute (three attempts) |
| start_step (project row): +10 nA step at the end of each start-up run (startup) | within 1 nA | 0.011 nA | 0.099 nA (fast_hot) | met |
| restart_click (project row, pending): peak output on the 10 ms ramp and the brown-out (restart) | at most 120 nA | 3.21 uA | 3.52 uA (slow_cold) | missed: no start mute (three attempts) |
| restart_step (project row): +10 nA step at the end of both restart runs (restart) | within 1 nA | 0.039 nA | 0.099 nA (fast_hot) | met |
| thd_4k (project row): 120 nA peak at 4 kHz, the 8 kHz setting (step) | at most 2% | 1.39% | 1.42% (fast_hot) | met |
| excess_phase (stretch): phase at 8 kHz against -45 degrees, the 8 kHz setting (step) | at most 5 deg | 13.9 deg | 15.5 deg (fast_hot) | stretch, missed |

The planted faults: the crossed divider outputs (function_tt) and the PTAT's
start-up injector on the wrong net (slow_ramp_alive, caught at slow_cold) in
the whole circuit, the I+ mirror's Id copy at half width (cosh_departure, a
figure of the model), a Q4 unit's emitter on X in split_loop (LVS) and a Q25
unit's collector on cm in sinh_loop (LVS). All five are caught in that run.

The sinh/cosh stage holds I+ and I- with clamps on C at 7.5 IP, so the output
clips at overload on both halves instead of running away on the negative
half. The Iout1 mirror and the I+ mirror each have two diodes that share
their array's current, so the diodes' noise reaches the output at half its
power; this holds the dynamic range at 66 dB or more at 70 C with typical
passives (row dynamic_range_hot, and the crossings record for slow and fast
transistors). The start is not muted yet (rows start_click and restart_click in
`signoff/pending`).

The review findings and their state are in `doc/design_review.rst`, each
design failure with its cause and fix in `doc/failures.md`, and the runs at
the crossings of the corners in `doc/crossings.md`.

## Commands

Both do all the set-up on a fresh machine (`setup.sh` installs the Debian and
Python packages the project uses and checks for the tools and the kit that
come with the machine):

    bash setup.sh && make sim     # the filter at the typical corner: prints its function, tuning and supply figures
    bash setup.sh && make test    # what CI runs: pytest, the layout, then signoff run on every configuration in signoff/, then the open list

`make layout` writes the leaves' GDS to `build/gds/` (never committed), and
`make leaves` writes their extracted netlists to `build/leaves/`, with
selft=0 on each npn13G2 unit as the schematics set it, for the whole
circuit's benches. The
following targets run outside CI and record their results in `doc/`:

| target | what it runs | result |
|---|---|---|
| `make crossings` | each block's shortest bench at the crossings of the corners | `doc/crossings.md` |
| `make model` | the model bench at each corner, then the long records from the model (THD against amplitude and frequency, noise spectra, dynamic range, the range at 2% THD, class AB against class A) | `doc/records.md` |
| `make plots` | the record decks (fc against ITUNE and temperature, start-up) and the datasheet's curves from the last `make model` | `doc/*.png` |
| `make application` | two PERLOGs in cascade, and ITUNE from a PTAT source, at tt | the datasheet's application section |
| `make nodeset` | a settled transient at slow_cold, whose nets become the op's starting guesses | `benches/nodeset.spice` (generated; run it again after a change of the cells) |
| `make datasheet` | the characteristics table from the last sign-off run's `spec/values.csv` | `doc/datasheet.md` |

The model (`perlog/model.py`) is also a bench of the sign-off. At each corner
it simulates the blocks (`blk_*` benches, the drawn loops extracted), fits its
parameters to them, and compares its THD with the transistors' at the THD
condition (row model_thd). Its fitted cosh departure is a row of its own
(cosh_departure).

The project needs ngspice (45), the IHP SG13G2 kit under `PDK_ROOT`, KLayout's
Python module, Python 3 with numpy, scipy, matplotlib, pytest and spicelib
(its RawRead reads ngspice's raw files in `perlog/measure.py`), and
`signoff`, the machine's sign-off command, which judges every row of the
specification at every corner and the drawn leaves' DRC, LVS and extracted
simulation. Its last line is the verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`;
it is not a sign-off.

## Tree

    cells/      one subcircuit a file, sizes with their reasons beside the devices
    benches/    plain ngspice decks, one a bench; harness.spice (source, load, output),
                fc_search.ctl, fc_meas.ctl, op_check.ctl, power_up.ctl, loop_gain.ctl,
                tune_point.ctl, hold_rest.ctl, thd_points.ctl
                (control fragments); nodeset.spice (the op's starting guesses,
                generated by make nodeset); blk_* block benches
    perlog/     measure.py (raw files in, figures out), layout.py (the drawn leaves),
                extracted.py (the leaves' extracted netlists), nodeset.py (the
                op's starting guesses), model.py (the model
                and its bench), records.py and plots.py (make model, make plots),
                datasheet.py (the characteristics table)
    records/    the record and application configurations and their decks (outside CI)
    signoff/    perlog.toml, split_loop.toml, div_loop.toml, sinh_loop.toml, their locked
                limits, pending
    crossings/  the crossings configuration (outside CI)
    tests/      pytest; cases/ (inputs written here), faults/ (deliberate test-bug patches)
    doc/        datasheet.md, design.md, design_review.rst, failures.md, crossings.md,
                records.md, the datasheet's curves and layout pictures
