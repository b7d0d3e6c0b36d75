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

Blocks, one subcircuit a file in `cells/`: `ptat`, `splitter` with its leaf
`split_loop`, `divider` with its leaf `div_loop`, `integrator`, `sinhcosh`, and
the top `perlog` (pins VDD VSS EN ITUNE IIN VCM IOUTP IOUTN). The two leaves
are drawn by `perlog/layout.py` (pictures in `doc/`). The plan, with its noise,
offset and headroom budgets, is `doc/design.md`.

## Results

RESULTS_TABLE

Rows that are open stand in `signoff/pending` with their reason. The review
findings and their state are in `doc/design_review.rst`, each design failure
with its cause and fix in `doc/failures.md`, and the runs at the crossings of
the corners in `doc/crossings.md`.

## Commands

Both do all the set-up on a fresh machine (`setup.sh` installs the Debian and
Python packages the project uses and checks for the tools and the kit that
come with the machine):

    bash setup.sh && make sim     # the filter at the typical corner: prints its function, tuning and supply figures
    bash setup.sh && make test    # what CI runs: pytest, the layout, then signoff run on every configuration in signoff/, then the open list

`make layout` writes the leaves' GDS to `build/gds/` (never committed), and
`make crossings` runs each block's shortest bench at the crossings (outside
CI).

The project needs ngspice (45), the IHP SG13G2 kit under `PDK_ROOT`, KLayout's
Python module, Python 3 with numpy, scipy, matplotlib and pytest, and
`signoff`, the machine's sign-off command, which judges every row of the
specification at every corner and the drawn leaves' DRC, LVS and extracted
simulation. Its last line is the verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`;
it is not a sign-off.

## Tree

    cells/      one subcircuit a file, sizes with their reasons beside the devices
    benches/    plain ngspice decks, one a bench; harness.spice (source, load, output),
                fc_search.ctl, fc_meas.ctl, op_check.ctl, power_up.ctl, loop_gain.ctl
                (control fragments); blk_* block benches
    perlog/     measure.py (raw files in, figures out), layout.py (the drawn leaves)
    signoff/    perlog.toml, split_loop.toml, div_loop.toml, their locked limits, pending
    crossings/  the crossings configuration (outside CI)
    tests/      pytest; cases/ (inputs written here), faults/ (deliberate test-bug patches)
    doc/        design.md, design_review.rst, failures.md, crossings.md, layout pictures
