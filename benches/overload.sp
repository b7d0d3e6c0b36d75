perlog overload: 1 kHz at 240 nA, 480 nA and 1 uA peak, fc 1.6 kHz, then a 10 nA step (overload rows)
* Rest to 1 ms, then 5 ms each of 240 nA, 480 nA and 1 uA peak (the steps
* fall on zero crossings), input 0 from 16 ms, +10 nA from 19 ms with a 1 us
* edge. The post script takes each half's peak over the last 2 whole periods
* of each part, and the step's change between 18.7 to 19 ms and 20.2 to 20.5 ms.
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include cells/sinhcosh.spice
.include benches/harness.spice
bsig 0 ns i = (time>1m)*(time<16m)*(240n + 240n*(time>6m) + 520n*(time>11m))*sin(2*pi*1000*(time-1m))
+ + 10n*min(max((time-19m)/1u,0),1)
.control
set fc_target = 1600
source benches/fc_search.ctl
if $fc_ok = 1
  alter vitset dc = $itune_set
  save v(nout) i(vsig) v(xdut.vc)
  tran 0.5u 20.5m 0 2u

  * show where C goes on each part
  meas tran vc_240 min v(xdut.vc) from=4m to=6m
  meas tran vc_480 min v(xdut.vc) from=9m to=11m
  meas tran vc_1u min v(xdut.vc) from=14m to=16m
  echo "C's lowest: $&vc_240 V at 240 nA, $&vc_480 V at 480 nA, $&vc_1u V at 1 uA"
  write overload.raw v(nout) i(vsig)
end
.endc
.end
