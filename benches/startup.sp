perlog startup: power-up, enable, overload and C from VDD, ITUNE 0, each run ending in a 10 nA step
* Every run ends with a +10 nA input step (vstp, 1 us edge) after its own
* figures' windows, and runs 1.5 ms past it. The settle posts cut each record
* at the step; the step post takes the change between the last 0.3 ms before
* the step and the last 0.3 ms of the run.
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include cells/sinhcosh.spice
.include benches/harness.spice
bsig 0 ns i = -350n*v(novl) + 10n*v(nstp)
* overload gate for run 3, 0 V elsewhere
vovl novl 0 dc 0 pwl(0 0 1 0)
* step gate, set for each run
vstp nstp 0 dc 0 pwl(0 0 1 0)
* C's start: 0 V in runs 1 to 3 (their sources give no other), VDD in run 4
.param vcstart = 0
.ic v(xdut.vc) = {vcstart}
.control
* Set gmin to 1e-15 S. At gmin 1e-11 S the 32 Q2 base-collector
* junctions of a PTAT that is off feed about 0.4 nA into its base node, which
* starts the bias loop without its start-up branch.
option gmin=1e-15
alter vitset dc = 0
let vset = @vdd[dc]
set vsup = "$&vset"

* run 1: power-up in 10 us, C from 0 V
set pu_ramp = 1
source benches/power_up.ctl
alter @vstp[pwl] = [ 0 0 10e-3 0 10.001e-3 1 ]
tran 2u 11.5m 0 2u
meas tran itr avg i(vdd) from=9.5m to=10m
meas tran io avg v(nout) from=9.5m to=10m
let iua = -itr * 1e6
let ina = abs(io) * 1e9
echo "idd_final_ua = $&iua"
echo "iout_final_na = $&ina"
write startup.raw i(vdd) v(nout)

* run 2: supply up, EN low to 1 ms (C emptied by the switch), then rising
set pu_ramp = 0
source benches/power_up.ctl
alter @ven[pwl] = [ 0 0 1e-3 0 1.01e-3 $vsup ]
alter @vstp[pwl] = [ 0 0 11e-3 0 11.001e-3 1 ]
tran 2u 12.5m 0 2u
write startup_en.raw i(vdd) v(nout)

* run 3: power-up, then -350 nA from 1 to 3 ms drives C above its rest
set pu_ramp = 1
source benches/power_up.ctl
alter @vovl[pwl] = [ 0 0 1e-3 0 1.01e-3 1 3e-3 1 3.01e-3 0 ]
alter @vstp[pwl] = [ 0 0 10e-3 0 10.001e-3 1 ]
tran 2u 11.5m 0 2u
meas tran io3 avg v(nout) from=9.5m to=10m
meas tran iovl avg v(nout) from=2.5m to=3m
let ina3 = abs(io3) * 1e9
echo "output during the overload: $&iovl A"
echo "ovl_iout_na = $&ina3"
write startup_ovl.raw i(vdd) v(nout)

* run 4: supply and EN up, C at VDD at time zero. The reset restores the
* flat sources and the options, so gmin and the step are set again.
alterparam vcstart = $vsup
reset
option gmin=1e-15
alter @vstp[pwl] = [ 0 0 5e-3 0 5.001e-3 1 ]
tran 2u 6.5m 0 2u
let vc0 = v(xdut.vc)[0]
let ne0 = v(xdut.xbias.ne)[0]
echo "run 4 starts with C at $&vc0 V, the PTAT resistor at $&ne0 V"
meas tran io4 avg v(nout) from=4.5m to=5m
let ina4 = abs(io4) * 1e9

* judge run 4 only if C starts within 10 mV of VDD with the PTAT running
if abs(vc0 - $vsup) < 10e-3 & ne0 > 25e-3
  echo "pre_iout_na = $&ina4"
  write startup_pre.raw i(vdd) v(nout)
else
  echo "no run 4 figures: it does not start with C at VDD and the PTAT running"
end
.endc
.end
