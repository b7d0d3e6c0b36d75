perlog step: 20 nA step, 4 kHz THD and excess phase at the 8 kHz setting (rows step_overshoot, thd_4k, excess_phase)
* Rest to 1.5 ms, +20 nA from 1.5 to 2 ms, back to 0 after; 1 us edges.
* The post script prints the larger overshoot of the two edges, and the THD
* of a second run (ithd, 120 nA peak at 4 kHz from time zero) over its last
* 4 whole periods, which end as the step begins.
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include cells/sinhcosh.spice
.include benches/harness.spice
bsig 0 ns i = 20n*min(max((time-1.5m)/1u,0),1)*min(max((2m-time)/1u,0),1)
ithd 0 ns dc 0 sin(0 0 4k 0)
.control
set fc_target = 8000
source benches/fc_search.ctl
if $fc_ok = 1
  alter vitset dc = $itune_set
  tran 0.2u 2.5m 0 0.2u
  write step.raw v(nout)

  * THD at 4 kHz, 120 nA peak, 2 periods to settle and 4 to measure
  alter @ithd[sin] = [ 0 120n 4k 0 ]
  tran 0.5u 1.5m 0 0.5u
  write step_thd.raw v(nout)

  * phase at 8 kHz at rest, checked live and at the searched corner
  solver_sparse
  op
  * Sweep 3 points: ngspice's "ac lin 2" gives its first point alone.
  ac lin 3 10 8k
  let f8 = frequency[2]
  let g10 = db(v(nout)[0])
  let g8 = db(v(nout)[2]) - g10
  let ph8 = ph(v(nout)[2]) * 180 / pi
  let excess = ph8 + 45
  let excess_mag = abs(excess)
  echo "at rest: 10 Hz gain $&g10 dB, at $&f8 Hz $&g8 dB and $&ph8 degrees"
  if (g10 gt -6) & (abs(g8 + 3.01) lt 0.2) & (abs(f8 - 8000) lt 1e-6)
    echo "excess_phase_deg = $&excess"
    echo "excess_phase_mag_deg = $&excess_mag"
  else
    echo "no excess phase: the op at rest is dead or not at the searched corner"
  end
  solver_klu
end
.endc
.end
