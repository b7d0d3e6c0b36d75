perlog startup_curve: supply current and output after a 10 us supply ramp
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include cells/sinhcosh.spice
.include benches/harness.spice
bsig 0 ns i = 0
.ic v(xdut.vc) = 0
.control
* Set gmin to 1e-15 S as the startup bench does. At 1e-11 S the PTAT's
* base-collector junctions start its loop without the start-up branch.
option gmin=1e-15
alter vitset dc = 0
save i(vdd) v(nout)

* ramp from 0 V, C from 0 V, ITUNE 0
set pu_ramp = 1
source benches/power_up.ctl
tran 2u 4m 0 2u
meas tran itr avg i(vdd) from=3.5m to=4m
meas tran io avg v(nout) from=3.5m to=4m
let iua = -itr * 1e6
let ina = io * 1e9
echo "idd_end_ua = $&iua"
echo "iout_end_na = $&ina"
write startup_curve.raw i(vdd) v(nout)
.endc
.end
