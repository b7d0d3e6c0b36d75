perlog tune: fc at the ends of the control range (rows tune_low, tune_high)
* ITUNE 0 and 100 nA, each through tune_point.ctl. Prints fc_min_khz (ITUNE 0)
* and fc_max_khz (ITUNE 100 nA).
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
set tp_itune = 100e-9
set tp_name = fc_max_khz
source benches/tune_point.ctl
.endc
.end
