perlog curves_1k6: THD against frequency at 120 nA peak, and the supply current, fc 1.6 kHz (make plots)
* After the fc search, the supply current and the THD points
* (thd_points.ctl). The post script takes the 1 kHz point, the plot every
* curves_1k6_F.raw.
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include cells/sinhcosh.spice
.include benches/harness.spice
bsig 0 ns i = 0
ithd 0 ns dc 0 sin(0 0 1k 0)
.control
set fc_target = 1600
source benches/fc_search.ctl
if $fc_ok = 1
  alter vitset dc = $itune_set
  let ina = $itune_set * 1e9
  let fck = $fc_found / 1000
  echo "itune_na = $&ina"
  echo "fc_khz = $&fck"
  save v(nout) i(vdd)

  set tp_deck = curves_1k6
  set tp_freqs = ( 100 200 500 1000 1600 )
  source benches/thd_points.ctl
end
.endc
.end
