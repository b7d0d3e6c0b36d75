perlog curves_8k: THD against frequency at 120 nA peak, phase, and the supply current, fc 8 kHz (make plots)
* After the fc search: the .ac response at rest from 100 Hz to 100 kHz
* against a first-order section at the corner found, then the supply
* current and the THD points (thd_points.ctl). The post script takes the
* 4 kHz point, the plot every curves_8k_F.raw and curves_8k_ac.raw.
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include cells/sinhcosh.spice
.include benches/harness.spice
bsig 0 ns i = 0
ithd 0 ns dc 0 sin(0 0 1k 0)
.control
set fc_target = 8000
source benches/fc_search.ctl
if $fc_ok = 1
  alter vitset dc = $itune_set
  let ina = $itune_set * 1e9
  let fck = $fc_found / 1000
  echo "itune_na = $&ina"
  echo "fc_khz = $&fck"

  * phase at rest, on the op at the searched setting as step does
  solver_sparse
  op
  ac dec 20 100 100k
  let fr = real(frequency)
  let phd = 180 / pi * cph(v(nout))
  let excess = phd + 180 / pi * atan(fr / $fc_found)
  meas ac g100 find vdb(nout) at=100
  meas ac gfc find vdb(nout) at=$fc_found
  meas ac ex8 find excess at=8000
  let drop = gfc - g100
  let lag8 = -ex8
  echo "at rest: 100 Hz gain $&g100 dB, $&drop dB at $fc_found Hz, $&lag8 degrees behind a first-order section at 8 kHz"
  if (abs(g100) lt 1) & (abs(drop + 3.01) lt 0.2)
    echo "lag_8k_deg = $&lag8"
    write curves_8k_ac.raw v(nout)
  else
    echo "no phase: the op at rest is dead or not at the searched corner"
  end
  solver_klu
  save v(nout) i(vdd)

  set tp_deck = curves_8k
  set tp_freqs = ( 100 300 1000 2000 4000 8000 )
  source benches/thd_points.ctl
end
.endc
.end
