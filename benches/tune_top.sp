perlog tune_top: fc at ITUNE 100 nA alone (row tune_high_mismatch)
* The top of the control range, for the mismatch samples at fast_hot, where
* the floor is not held.
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include cells/sinhcosh.spice
.include benches/harness.spice
bsig 0 ns i = 0
.control
set tp_itune = 100e-9
set tp_name = fc_max_khz
source benches/tune_point.ctl
.endc
.end
