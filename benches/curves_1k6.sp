perlog curves_1k6: THD against frequency at 120 nA peak, and the supply current, fc 1.6 kHz (make plots)
* After the fc search: 2 ms at rest for the supply current, then one
* transient a frequency, 120 nA peak from time zero. Each settles for one
* period or 10 time constants of the filter, whichever is longer, and runs
* 4 more periods for the THD. The post script takes the 1 kHz point, the
* plot every curves_1k6_F.raw.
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

  * supply current at rest, ITUNE included
  tran 1u 2m 0 1u
  meas tran itr avg i(vdd) from=1.6m to=2m
  let iua = -itr * 1e6
  echo "idd_ua = $&iua"

  * THD at 120 nA peak, step limit 1/500 of the period as in thd and step;
  * 1/2000 gave the same THD to 1e-4 points (curves_1k6, tt, 100 Hz and 1 kHz)
  let tauv = 1 / (2 * pi * $fc_target)
  set tau = "$&tauv"
  foreach f 100 200 500 1000 1600
    alter @ithd[sin] = [ 0 120n $f 0 ]
    let per = 1 / $f
    let settle = per
    if settle < 10 * $tau
      let settle = 10 * $tau
    end
    let tstep = per / 500
    let tstop = settle + 4 * per
    tran $&tstep $&tstop 0 $&tstep
    write curves_1k6_{$f}.raw v(nout)
  end
end
.endc
.end
