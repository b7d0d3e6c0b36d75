perlog tune_floor: fc at ITUNE 0 alone (row tune_low_mismatch)
* The floor of the control range, for the mismatch samples at slow_cold,
* where the other end is not held.
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include cells/sinhcosh.spice
.include benches/harness.spice
bsig 0 ns i = 0
.control
set tp_itune = 0
set tp_name = fc_min_khz
source benches/tune_point.ctl
.endc
.end
