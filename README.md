# PERLOG

PERLOG is a class-AB companding current-mode first-order low-pass filter for
the signal path of a hearing instrument, in IHP SG13G2 on npn13G2 translinear
loops. One control current (ITUNE, 0 to 100 nA) tunes its corner from 1.6 to
8 kHz; it runs from 1.2 to 1.4 V over 0 to 70 C on a 2 uA budget.

It is a sinh log-domain integrator with instantaneous companding, after "A
1-volt class-AB instantaneous companding translinear integrator" (Analog
Integrated Circuits and Signal Processing, Sections 2 and 3). A
geometric-mean splitter turns the input into I1 - I2 = Iin with I1 I2 = Iq^2,
two one-quadrant translinear dividers put In (I2 - I1)/Id onto one grounded
50 pF capacitor, and a sinh/cosh stage makes the output Iout = I- - I+ =
-2 Ir sinh(V/VT) and the divider current Id = I+ + I- = 2 Ir cosh(V/VT) from
the same two currents, so dIout/dt = In Iin/(VT C) whatever the capacitor
voltage. With -Iout fed back to the input the filter has gain +1 and
fc = In/(2 pi VT C). The peak signal is not held under the bias: at 120 nA peak
the quiescent 30 nA devices swing from 7 to 127 nA.

```
              ITUNE   EN
                |      |
        +-------v------v-------+   vbp vbn (30 nA units), vpn vnn (In = 0.30 IP + ITUNE)
        | ptat: dVBE 4:32 npn, |------------------------------------------------+
        | rppd, start-up       |                                                |
        +----------------------+                                                |
  IIN  +--------------------+  I2, Q   +-----------------------+                |
 ----->| splitter           |--------->| divider (div_loop):   |--> C 50 pF --> integrator: buffer
  VCM <| (split_loop, Q5    |          | Iout2 - Iout1 onto C  |     (cap_cmim)  V'C = VC - VBE,
       |  nullor, S node)   |          | = -In Iin / Id        |                 replica for S4
       +--------------------+          +-----------^-----------+                    |
               ^                                   | Id                             v
               |  -Iout = I+ - I-        +---------+-------------------------------------+
               +-------------------------| sinhcosh: I+ = Ir e^(Vin/VT), I- = Ir e^(-Vin/VT) |--> IOUTP (sources I-)
                                         | Vin = V'C - S4; slew boost into the divider's In  |--> IOUTN (sinks I+)
                                         +---------------------------------------------------+
```

Blocks, one subcircuit a file in `cells/`: `ptat`, `splitter` with its leaf
`split_loop`, `divider` with its leaf `div_loop`, `integrator`, `sinhcosh`, and
the top `perlog` (pins VDD VSS EN ITUNE IIN VCM IOUTP IOUTN).

## Results

From one `signoff run signoff/perlog.toml` (verdict SIGNOFF OPEN: every miss is
in `signoff/pending`), every block as transistors from its schematic with
estimated wire loads (no layout yet), benches in `benches/` as named in each
row. "tt" is typical process,
1.3 V, 27 C; the worst is over tt, slow_cold (ss, wcs, 1.2 V, 0 C) and fast_hot
(ff, bcs, 1.4 V, 70 C), as the locked limits define them.

| row | limit | tt | worst corner | state |
|---|---|---|---|---|
| function_tt: largest tone-gain deviation from an ideal 1.6 kHz low-pass (func) | at most 1 dB | 0.09 dB | 0.09 dB (tt) | met |
| function: the same at every corner (func) | at most 1 dB | 0.09 dB | 0.21 dB (fast_hot) | met |
| dynamic_range: 1 kHz 120 nA peak over .noise 100 Hz-8 kHz (noise) | at least 66 dB | 64.0 dB | 63.6 dB (slow_cold) | open: pending, three attempts recorded |
| dynamic_range_stretch (noise) | at least 72 dB | 64.0 dB | 63.6 dB (slow_cold) | stretch, missed |
| thd: 1 kHz, fc 1.6 kHz, 120 nA peak (thd) | at most 2% | 0.27% | 1.27% (fast_hot) | met |
| thd_240n_stretch: 240 nA peak (thd) | at most 3% | 1.99% | 5.17% (fast_hot) | stretch, missed at fast_hot |
| tune_low: lowest fc, ITUNE 0 (tune) | at most 1.6 kHz | 1.06 kHz | 1.49 kHz (fast_hot) | met |
| tune_high: highest fc, ITUNE 100 nA (tune) | at least 8 kHz | 14.1 kHz | 11.7 kHz (fast_hot) | met |
| fc_temperature: the 27 C 1.6 kHz setting at 0, 27, 70 C (tempco, tt) | 1.45 to 1.75 kHz | 1.60 kHz at 27 C | 1.63 (0 C), 1.70 (70 C) | met |
| offset: output at zero input, 30 fixed-seed samples (offset, tt) | at most 4 nA | 8.5 nA worst, 4.1 nA rms | 27 of 30 samples gave a figure | open: pending |
| startup: supply current within 2% after the ramp, C from 0 V (startup) | at most 2 ms | 0.61 ms | 0.62 ms (slow_cold) | met |
| startup_alive: final supply current (startup) | at least 0.3 uA | 1.14 uA | 1.09 uA (slow_cold) | met |
| startup_rest: final output magnitude (startup) | at most 10 nA | 0.80 nA | 1.21 nA (slow_cold) | met |
| startup_enable: settling after EN rises (startup) | at most 2 ms | 0.61 ms | 0.62 ms (slow_cold) | met |
| step_overshoot: 20 nA step at the 8 kHz setting (step) | at most 5% | 0.011% | 0.011% (slow_cold) | met |
| quiescent_current: fc 1.6 kHz, ITUNE included (iq, tt) | at most 2.0 uA | 1.17 uA | (tt only) | met |
| loop_splitter: phase margin, worse of ITUNE 0 and 100 nA (loops) | at least 45 deg | 93.6 deg | 91.0 deg (slow_cold) | met |
| loop_divider (loops) | at least 45 deg | 84.4 deg | 83.2 deg (slow_cold) | met |
| loop_buffer (loops) | at least 45 deg | 55.6 deg | 54.9 deg (slow_cold) | met |
| model_thd: model against transistor THD (model) | at most 0.5 pp | not built | | open: pending |
| overload_recovery (project row): settling after a -350 nA overload at ITUNE 0 (startup) | at most 2 ms | 0.41 ms | | met at tt |
| overload_rest (project row): output 7 ms after the overload (startup) | at most 10 nA | 0.80 nA | | met at tt |
| tune_low_mismatch (project row): lowest fc, 30 samples at slow_cold (tune) | at most 1.6 kHz | | 1.45 kHz worst sample | met |
| tune_high_mismatch (project row): highest fc, 30 samples at fast_hot (tune) | at least 8 kHz | | 8.9 kHz worst of 21 samples | open: 9 samples' ops refused, pending |

Rows that are open stand in `signoff/pending` with their reason; the review
findings and their state are in `docs/review.md`, each design failure with its
cause and fix in `docs/failures.md`.

## Commands

Both do all the set-up on a fresh machine (`setup.sh` installs the Debian and
Python packages the project uses and checks for the tools and the kit that
come with the machine):

    bash setup.sh && make sim     # the filter at the typical corner: prints its function, tuning and supply figures
    bash setup.sh && make test    # what CI runs: pytest, then signoff run on signoff/perlog.toml, then the open list

The project needs ngspice (45), the IHP SG13G2 kit under `PDK_ROOT`, Python 3
with numpy, scipy, matplotlib and pytest, and `signoff`, the machine's sign-off
command, which judges every row of the specification at every corner. Its last
line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`; it is not a sign-off.

## Tree

    cells/      one subcircuit a file, sizes with their reasons beside the devices
    benches/    plain ngspice decks, one a bench; harness.spice (source, load, output),
                fc_search.ctl, fc_meas.ctl, op_check.ctl, loop_gain.ctl (control fragments)
    perlog/     measure.py: raw files in, figures out (THD, tone gains, corner, noise, settling, overshoot)
    signoff/    perlog.toml, perlog.limits.toml (the locked limits), pending
    tests/      pytest; cases/ (inputs written here), faults/ (deliberate test-bug patches)
    docs/       review.md, failures.md
