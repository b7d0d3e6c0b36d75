*ng_script
* thd_points: the supply current at rest, then THD points at 120 nA peak
* at the present setting. Each point settles for one period or 10 time
* constants at fc_target, whichever is longer, and runs 4 more periods.
* Step limit 1/500 of the period as in thd and step; 1/2000 gave the same
* THD to 1e-4 points (curves_1k6, tt, 100 Hz and 1 kHz).
* In: shell variables fc_target (Hz), tp_deck (file prefix), tp_freqs
* (list, Hz). Prints idd_ua; writes {tp_deck}_F.raw for each frequency F.
.control

* supply current at rest, ITUNE included
tran 1u 2m 0 1u
meas tran itr avg i(vdd) from=1.6m to=2m
let iua = -itr * 1e6
echo "idd_ua = $&iua"

* one transient a frequency
let tauv = 1 / (2 * pi * $fc_target)
set tau = "$&tauv"
foreach f $tp_freqs
  alter @ithd[sin] = [ 0 120n $f 0 ]
  let per = 1 / $f
  let settle = per
  if settle < 10 * $tau
    let settle = 10 * $tau
  end
  let tstep = per / 500
  let tstop = settle + 4 * per
  tran $&tstep $&tstop 0 $&tstep
  write {$tp_deck}_{$f}.raw v(nout)
end
.endc
