perlog step: 20 nA step at the 8 kHz setting (row step_overshoot)
* Rest to 1.5 ms, +20 nA from 1.5 to 2 ms, back to 0 after; 1 us edges.
* The post script prints the larger overshoot of the two edges.
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include cells/sinhcosh.spice
.include benches/harness.spice
bsig 0 ns i = 20n*min(max((time-1.5m)/1u,0),1)*min(max((2m-time)/1u,0),1)
.control
set fc_target = 8000
source benches/fc_search.ctl
if $fc_ok = 1
  alter vitset dc = $itune_set
  tran 0.2u 2.5m 0 0.2u
  write step.raw v(nout)
end
.endc
.end
