perlog func: the whole circuit as a low-pass at fc 1.6 kHz (rows function_tt, function)
* First a rest check: 1 ms from power-up at ITUNE 0, zero input. A filter that
* comes to rest (|Iout| under 20 nA, C off both rails) gets its 1.6 kHz setting
* by a secant search (fc_search), each op checked against a settled transient (R7).
* Then one transient: rest to 1 ms, +10 nA from 1 to 2 ms, which must give
* +10 nA (within 1 nA) out (R1) before any figure is printed, then 200 Hz and
* 4 kHz together, 50 nA peak each; the post script takes each tone's gain over
* the last 5 ms (whole periods of both) against an ideal first-order low-pass at
* 1.6 kHz and prints err_db, the worse deviation.
* A filter that does not come to rest has no 1.6 kHz setting to find, and one
* whose search finds none has none either (the crossed-divider fault, whose C
* the clamps hold off the rails): their tones run at ITUNE 0 and their
* measured deviation is printed as it is.
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include cells/sinhcosh.spice
.include benches/harness.spice
* signal: rest to 1 ms, +10 nA from 1 to 2 ms (10 us edges), tones from 2 ms
bsig 0 ns i = 10n*min(max((time-1m)/10u,0),1)*min(max((2m-time)/10u,0),1) + (time>2m)*(50n*sin(2*pi*200*(time-2m)) + 50n*sin(2*pi*4000*(time-2m)))
.control
set rest_ok = 0
alter vitset dc = 0
tran 1u 1m 0 1u
meas tran ir avg v(nout) from=0.8m to=1m
meas tran vcr avg v(xdut.vc) from=0.8m to=1m
let vtop = @vdd[dc] - 0.15
if abs(ir) < 20n
  if vcr > 0.3
    if vcr < vtop
      set rest_ok = 1
    end
  end
end
set run_ok = 0
set itune_use = 0
if $rest_ok = 1
  set fc_target = 1600
  source benches/fc_search.ctl
  if $fc_ok = 1
    echo "fc setting: ITUNE $itune_set A gives $fc_found Hz"
    alter vitset dc = $itune_set
    source benches/op_check.ctl
    if $op_ok = 1
      set run_ok = 1
      set itune_use = $itune_set
    end
  else
    * no setting: measure at ITUNE 0 as a filter that does not come to rest
    echo "func: no 1.6 kHz setting found; tones at ITUNE 0"
    set rest_ok = 0
    set run_ok = 1
  end
else
  echo "func: the filter did not come to rest (output $&ir A, C at $&vcr V after 1 ms); tones at ITUNE 0"
  set run_ok = 1
end
if $run_ok = 1
  alter vitset dc = $itune_use
  tran 1u 12m 0 4u
  meas tran p0 avg v(nout) from=0.6m to=1m
  meas tran p1 avg v(nout) from=1.6m to=2m
  let dpol = p1 - p0
  echo "polarity: +10 nA in gives $&dpol A out"
  if $rest_ok = 1
    if abs(dpol - 10n) < 1n
      write func.raw v(nout) i(vsig)
    else
      echo "func: polarity check failed (R1); no figure"
    end
  else
    write func.raw v(nout) i(vsig)
  end
end
.endc
.end
