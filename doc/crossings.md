# PERLOG crossings

The locked corners cross the passives against the transistors. slow_cold puts
slow, cold transistors at 1.2 V with the smallest R C, and fast_hot puts fast,
hot transistors at 1.4 V with the largest R C. The crossings are the other
combinations that the specification's range allows (1.2 to 1.4 V, 0 to 70 C,
and the kit's MOS, HBT, resistor and capacitor corners). Before the corners
count as closed, each block's shortest bench runs once at each crossing,
outside CI. This page gives the crossings, the rows they are held to and the
record of the run.

## Running the crossings

You run them with `make crossings`, which calls
`signoff run -j 3 crossings/perlog_crossings.toml`. The configuration lies
outside `signoff/`, so CI does not run it. It has the leaf cells and the
`[spice]` settings of `signoff/perlog.toml`, its own corners and rows, and no
locked limits file. A run took 8 to 30 minutes on three cores of a shared
machine and leaves each bench's deck and log in `build/signoff/perlog_crossings/spec/BENCH/CROSSING/`.
Every block is simulated from its schematic, with no mismatch sample and no
extracted layout. While any row is missed the verdict is SIGNOFF FAIL and
make exits with an error.

## Crossings

| crossing | MOS | VDD | temp | HBT | resistors | cap_cmim | what it stresses |
|---|---|---|---|---|---|---|---|
| slow_cold_rc_high | ss | 1.2 V | 0 C | wcs | wcs | wcs | least headroom with the largest resistors, so degenerated mirrors drop the most and IP is lowest |
| slow_cold_1v4 | ss | 1.4 V | 0 C | wcs | bcs | bcs | slow and cold at the top of the supply, with the highest fc floor of the cold side |
| fast_hot_1v2 | ff | 1.2 V | 70 C | bcs | wcs | wcs | most leakage at the least headroom, with the largest R C for the 8 kHz end |
| fast_hot_rc_low | ff | 1.4 V | 70 C | bcs | bcs | bcs | the smallest R C, so the highest IP, fc floor and supply current |
| sf_1v2 | sf | 1.2 V | 27 C | typ | typ | typ | slow NMOS against fast PMOS at the low supply |
| fs_1v2 | fs | 1.2 V | 27 C | typ | typ | typ | fast NMOS against slow PMOS at the low supply |
| slow_hot_typ | ss | 1.3 V | 70 C | wcs | typ | typ | the most noise for a typical C, with slow transistors (the noise bench at 1.2, 1.3 and 1.4 V) |
| fast_hot_typ | ff | 1.3 V | 70 C | bcs | typ | typ | the same with fast transistors |

The HBT corner follows the MOS corner as in the locks (wcs with slow, bcs with
fast). Process and temperature move the thresholds the same way on the slow
and cold side and on the fast and hot side, so for headroom and leakage slow
and hot, or fast and cold, lie between the crossings that are run. The noise
is not bounded that way: it grows with temperature, and a larger C lowers it,
so the two hot crossings with typical passives are run for the noise bench
(row dynamic_range_hot), and the other benches run there too. Fast and cold
is left out. The skew corners take the low supply because a skew shows first
as a mirror or source that runs out of headroom.

## Benches and rows

| block | bench | figure | row | limit |
|---|---|---|---|---|
| ptat | blk_ptat | start_us, en_start_us | ptat_start, ptat_enable | at most 2000 us (the start-up rows' 2 ms) |
| ptat | blk_ptat | off_idd_na | ptat_off | at most 10 nA with EN low (the EN pin's limit in the plan) |
| ptat | blk_ptat | in0_na, in_100_na | ptat_floor_*, ptat_reach_* | the In of 1.6 kHz and of 8 kHz at the crossing (below) |
| split_loop | blk_split_loop | law_err_pct | split_law | at most 5% (as in `signoff/split_loop.toml`) |
| div_loop | blk_div_loop | law_err_pct | div_law | at most 10% (as in `signoff/div_loop.toml`) |
| sinh_loop | blk_sinh_loop | sinh_err_pct | sinh_law | at most 5% (as in `signoff/sinh_loop.toml`) |
| splitter, divider, integrator, sinhcosh | func | err_db | function | at most 1 dB |
| whole circuit | iq | idd_ua | quiescent_current | at most 2.0 uA |
| whole circuit | noise | dr_db | dynamic_range_hot | at least 66 dB, slow_hot_typ and fast_hot_typ, at 1.2, 1.3 and 1.4 V |
| whole circuit | tune | fc_min_khz, fc_max_khz, gain_db | tune_low, tune_high, tune_gain | at most 1.6 kHz, at least 8 kHz, 10 Hz gain within 1 dB |

The specification binds the quiescent current at typical process and 1.3 V
only. A miss of that row at a crossing is a record for the budget, not a
missed specification row.

The tune bench is not a shortest bench. It is added because the other benches
stay at the 1.6 kHz setting, while the divider's Iout1 mirror is sized for
ITUNE 100 nA at the locked corners. Its tune_gain row holds the 10 Hz gain of
each of its three `.ac` runs (ITUNE 0, 50 and 100 nA) to the function row's
1 dB.

The PTAT's floor and reach rows carry the tuning row to the bias through
fc = In/(2 pi VT C). In0 (the vpn unit at ITUNE 0) must stay at or below the
In that gives 1.6 kHz, and In at ITUNE 100 nA at or above the In that gives
8 kHz, with VT at the crossing's temperature and C = 50 pF moved 10% by its cap
corner.

| crossing | VT | C | In of 1.6 kHz | In of 8 kHz |
|---|---|---|---|---|
| slow_cold_rc_high | 23.5 mV | 55 pF | 13.01 nA | 65.07 nA |
| slow_cold_1v4 | 23.5 mV | 45 pF | 10.65 nA | 53.24 nA |
| fast_hot_1v2 | 29.6 mV | 55 pF | 16.35 nA | 81.75 nA |
| fast_hot_rc_low | 29.6 mV | 45 pF | 13.38 nA | 66.89 nA |
| sf_1v2, fs_1v2 | 25.9 mV | 50 pF | 13.00 nA | 65.01 nA |

## Results

This record comes from one `make crossings` on the present cells (the
two-diode Iout1 and I+ mirrors, Q24 at 128 units, the X tail at fourteen
units), every block from its schematic. The spec item took 1714 s of wall
time with three runs at a time, beside a five-core sign-off run on the same
machine. In that run the func bench's post script could not import its
spicelib module (the machine's Python packages had not been set up), so the
function row gave no figure and the verdict was SIGNOFF FAIL. The func bench
was then run alone at the eight crossings (`signoff sim
crossings/perlog_crossings.toml func`, same cells) and its figures are in
the table. quiescent_current is over the 2.0 uA, which the specification
binds at tt only, at every crossing above 1.2 V or at 70 C; it is a record.
At slow_cold_1v4 the tune bench's op at ITUNE 100 nA needed ngspice's
transient op and read the circuit unpowered (10 Hz gain -48.4 dB, W4); the
retry 0.1 nA inside gave a live op and the figure below.

| row | bench | slow_cold_rc_high | slow_cold_1v4 | fast_hot_1v2 | fast_hot_rc_low | sf_1v2 | fs_1v2 | slow_hot_typ | fast_hot_typ | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| function (dB) | func | 0.146 | 0.082 | 0.057 | 0.078 | 0.089 | 0.091 | 0.069 | 0.065 | met |
| dynamic_range_hot (dB), 1.2 / 1.3 / 1.4 V | noise | | | | | | | 66.51 / 66.37 / 66.24 | 66.31 / 66.20 / 66.08 | met |
| quiescent_current (uA) | iq | 1.46 | 2.00 | 2.09 | 2.82 | 1.86 | 1.87 | 2.29 | 2.40 | over at five crossings, recorded |
| tune_low (kHz) | tune | 0.859 | 1.299 | 0.856 | 1.298 | 1.043 | 1.049 | 1.024 | 1.044 | met |
| tune_high (kHz) | tune | 22.95 | 27.25 | 14.43 | 16.78 | 20.59 | 20.52 | 16.95 | 15.55 | met |
| tune_gain (dB, worst of ITUNE 0 and 100 nA) | tune | -0.000 | 0.011 | 0.002 | 0.006 | 0.009 | 0.009 | 0.009 | 0.004 | met |
| split_law (%) | blk_split_loop | 3.20 | 3.20 | 1.72 | 1.72 | 2.32 | 2.32 | 4.66 | 1.72 | met |
| div_law (%) | blk_div_loop | 6.44 | 6.44 | 3.03 | 3.03 | 4.56 | 4.56 | 9.02 | 3.03 | met (at most 10%) |
| sinh_law (%) | blk_sinh_loop | 3.25 | 3.05 | 1.01 | 0.78 | 2.39 | 2.39 | 3.67 | 0.89 | met (at most 5%) |
| ptat_start (us) | blk_ptat | 72.4 | 63.6 | 62.7 | 57.4 | 65.4 | 70.1 | 69.4 | 59.7 | met |
| ptat_enable (us) | blk_ptat | 66.2 | 57.3 | 57.4 | 52.3 | 60.2 | 64.3 | 65.0 | 54.5 | met |
| ptat_off (nA) | blk_ptat | 0.06 | 0.12 | 1.44 | 2.21 | 0.28 | 0.19 | 0.16 | 1.76 | met |
| In floor, In at 100 nA (nA) | blk_ptat | 7.44, 107.6 | 9.14, 109.5 | 9.33, 109.3 | 11.44, 111.6 | 8.97, 109.2 | 9.03, 109.1 | | | met |

The dynamic range holds at 70 C with typical passives at every supply; the
least is 66.08 dB with fast transistors at 1.4 V. The same bench with
split_loop, div_loop and sinh_loop extracted (`signoff sim` of the noise
bench at these two crossings) gave 66.50, 66.36 and 66.22 dB with slow transistors and 66.30, 66.18 and
66.06 dB with fast ones at 1.2, 1.3 and 1.4 V. The loop laws are worst at slow_hot_typ,
where the HBT corner is wcs and the temperature 70 C: div_law reads 9.02%
against the 10% of the divider's own configuration, and split_law 4.66%
against 5%. The locked leaf configurations judge the laws at slow_cold, tt
and fast_hot only. The PTAT works at every crossing. This record replaces
the one on the cells of 38c7af8 (the clamped sinh/cosh stage before the
two-diode mirrors), in which the function and quiescent_current rows gave no
figure at slow_cold_1v4 (W4) and quiescent_current read 2.71 uA at
fast_hot_rc_low.

## Failures

The analyses in this section were made on the first record, on the cells of
0a79216; the Iout1 mirror has been mended since (open items).

### Divider Iout1 mirror out of headroom at ITUNE 100 nA

This is a crossing failure of the divider. At slow_cold_rc_high and ITUNE
100 nA the tune bench reads a 10 Hz gain of -1.79 dB and an fc of only
8.57 kHz, against 8.09 kHz at ITUNE 50 nA, although In grows from about 57 to
108 nA. At ITUNE 0 and 50 nA the gain is within 0.003 dB. At the locked
slow_cold (resistors bcs) the same bench gives -0.024 dB at worst and
22.0 kHz.

An op of the same deck at ITUNE 100 nA shows the cause. M17 carries
Iout1 = 56.0 nA, and its degeneration R17 (rhigh, 5 Mohm drawn) drops 0.45 V
at resistors wcs and 0 C (about 8 Mohm). s17 sits at 0.75 V and s18 at
0.83 V, while C rests at 0.83 V. M18, the mirror's output onto C, is left with
2.8 mV of VSD against a VDSAT of 111 mV and delivers 46.4 nA of the 56.0 nA.
The I1 path to C loses 17%, which appears as the lost gain and the stalled fc.
At ITUNE 50 nA (Iout1 30.6 nA) M18 keeps 124 mV of VSD.

tune_high is still met (8.57 kHz against 8), but the filter's gain is off by
more than the function row's 1 dB at the top of the control range. The mend
belongs in the divider (less drop on R17 and R18 at the largest Iout1, or more
room between VDD and the rest voltage of C). tune_gain keeps the case as a row.

### Quiescent current at fast and hot

iq gives 2.71 uA at fast_hot_rc_low, against 2.0 uA. On the same cells, iq
from `signoff/perlog.toml` gives 1.85 uA at tt, 1.68 uA at slow_cold and
2.15 uA at fast_hot (schematic). Only tt binds, and it is within 8% of the
limit.

The bias currents follow IP = VT ln(8)/R, which rises with temperature and
falls with the rppd corner. The integrator's reference VR is fed from VDD
through rhigh, so its current follows the supply over rhigh and grows fastest.
A copy of the iq deck with a 0 V ammeter in each block's supply and one in
VR's branch, at the ITUNE that the fc search found, gives these currents (nA).

| block | tt | fast_hot | fast_hot_rc_low |
|---|---|---|---|
| ptat | 172 | 183 | 210 |
| splitter | 253 | 267 | 327 |
| divider | 90 | 131 | 114 |
| integrator | 860 | 1020 | 1393 |
| VR branch (in the integrator) | 353 | 441 | 686 |
| sinhcosh | 473 | 542 | 662 |
| ITUNE | 4 | 7 | 2 |
| total | 1852 | 2150 | 2709 |

VR alone grows by 333 nA from tt to fast_hot_rc_low.

### Loop benches under a raised gmin

The first runs of this configuration copied gmin = 1e-11 S from
`signoff/perlog.toml`, which has since gone back to the default. They missed
div_law at every crossing (96% to 137%) and split_law at four (5.0% to 5.6%).
ngspice places gmin across the junctions of every npn13G2 unit, and the loop
benches drive 32-unit arrays at fractions of a nA. In blk_div_loop at
fast_hot_rc_low (I1 7 nA, Id 260 nA), Q15a should give In I1/Id = 0.35 nA. An
op of that deck gave 0.83 nA with gmin = 1e-11 S and 0.40 nA with the
default, so the raised gmin added 0.43 nA, about 13 pA a unit. With the
default gmin both loop rows are met (table above), with the figures of the
blocks' own configurations at slow_cold, tt and fast_hot. The loop benches
hold their inputs and outputs at fixed values and feed only a follower's
collector from VDD, so they see the temperature and the HBT corner alone, and
the crossings add nothing to the locked corners for them.

## Runs outside the configuration

The causes above rest on diagnostic runs that `make crossings` does not
repeat. Each started from a deck that signoff generated and changed only what
is named here. Except where a line says otherwise, they ran on the cells of
0a79216 with the default gmin.

- The tune deck at slow_cold_rc_high, with an op at ITUNE 50 and 100 nA that
  prints node voltages and the currents of M17 and M18.
- The iq deck at tt, fast_hot and fast_hot_rc_low, with the ammeters above.
- iq and tune at tt, slow_cold and fast_hot from `signoff/perlog.toml`, for
  comparison.
- blk_split_loop and blk_div_loop at every crossing with gmin = 1e-11 S and
  without it, and one op of blk_div_loop at fast_hot_rc_low (I1 7 nA,
  Id 260 nA) both ways, on the cells of 6a52bac (the loop cells are the same
  in 0a79216).

## Open items

| item | state |
|---|---|
| divider Iout1 mirror at ITUNE 100 nA | Mended: R17 and R18 went from 5 to 3 Mohm. tune_gain is met at every crossing in the record above, and stays as the row for the case. |
| ops at slow_cold_1v4 | With the op's starting guesses (benches/nodeset.spice) the fc search finds its setting there, and func and iq give their figures. The tune bench's op at ITUNE 100 nA still needed the transient op and read the circuit unpowered (W4); tune_point's retry 0.1 nA inside gave its figures. Open with W4. |
| quiescent current | 2.82 uA at fast_hot_rc_low against 1.96 uA at tt (sign-off run). The VR branch grows most, because rhigh feeds it from VDD. The specification binds this row at tt only, so it is recorded, not mended. |
| loop laws hot with slow HBTs | div_law 9.02% and split_law 4.66% at slow_hot_typ, within their configurations' 10% and 5%. The leaves' own sign-off does not run that corner. |
