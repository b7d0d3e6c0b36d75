perlog op guess: the nets of a settled transient, for the op's starting guesses (make nodeset)
* Power-up with the harness's 10 us ramp at ITUNE 60 nA, mid-range, then
* 2 ms to settle; nodes.raw keeps the end point, from which perlog/nodeset.py
* writes benches/nodeset.spice.
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include cells/sinhcosh.spice
.include benches/harness.spice
bsig 0 ns i = 0
.control
alter vitset dc = 60e-9
set pu_ramp = 1
source benches/power_up.ctl
tran 1m 2m 0 4u
linearize
write nodes.raw
.endc
.end
