perlog func: the whole circuit as a low-pass at fc 1.6 kHz (rows function_tt, function)
* R1: +10 nA DC must give +10 nA (within 1 nA) out before any figure is printed.
* Then 200 Hz and 4 kHz together, 50 nA peak each; the post script takes each
* tone's gain over the last 5 ms (whole periods of both) against an ideal
* first-order low-pass at 1.6 kHz and prints err_db, the worse deviation.
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include benches/harness.spice
* signal: rest to 1 ms, +10 nA from 1 to 2 ms (10 us edges), tones from 2 ms
bsig 0 ns i = 10n*min(max((time-1m)/10u,0),1)*min(max((2m-time)/10u,0),1) + (time>2m)*(50n*sin(2*pi*200*(time-2m)) + 50n*sin(2*pi*4000*(time-2m)))
.control
let idd_tr = 0
let vbp_tr = 0
let dpol = 0
let idd_op = 0
let vbp_op = 0
set fc_target = 1600
source benches/fc_search.ctl
if $fc_ok = 1
  echo "fc setting: ITUNE $itune_set A gives $fc_found Hz"
  alter itune dc = $itune_set
  tran 1u 12m 0 1u
  meas tran itr avg i(vdd) from=0.7m to=1m
  meas tran vtr avg v(xdut.vbp) from=0.7m to=1m
  meas tran p0 avg v(nout) from=0.6m to=1m
  meas tran p1 avg v(nout) from=1.6m to=2m
  let idd_tr = -itr
  let vbp_tr = vtr
  let dpol = p1 - p0
  write func.raw v(nout) i(vsig)
  op
  let idd_op = -i(vdd)
  let vbp_op = v(xdut.vbp)
  echo "op check: IDD $&idd_op A (transient $&idd_tr A), vbp $&vbp_op V (transient $&vbp_tr V)"
  echo "polarity: +10 nA in gives $&dpol A out"
  if abs(idd_op / idd_tr - 1) > 0.02
    echo "func: op disagrees with the settled transient; no figure"
    shell rm -f func.raw
  end
  if abs(vbp_op - vbp_tr) > 0.7e-3
    echo "func: op's PTAT bias disagrees with the settled transient; no figure"
    shell rm -f func.raw
  end
  if abs(dpol - 10n) > 1n
    echo "func: polarity check failed (R1); no figure"
    shell rm -f func.raw
  end
end
.endc
.end
