perlog startup: supply ramp and enable, C from 0 V, ITUNE 0 (rows startup*)
* Run 1: the supply ramps in 10 us, C starts at 0 V, ITUNE 0, 10 ms; the post
* script finds when IDD stays within 2% of its final value (settle_ms); the
* deck prints idd_final_ua and iout_final_na (mean of the last 0.5 ms).
* Run 2: supply up, EN low to 1 ms (C emptied by the switch), EN rising in
* 10 us at 1 ms; en_settle_ms counted from the EN edge.
* Run 3 (second review, case 1): EN up with the supply, ITUNE 0, a -350 nA
* input overload from 1 to 3 ms drives C above its rest (Id past 10 Ir, where
* the slew boost acts); ovl_settle_ms counts from its end until IDD stays
* within 2% of its final value, and ovl_iout_na is the output's magnitude over
* the last 0.5 ms: the filter must come back to rest, not stay latched.
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include benches/harness.spice
bsig 0 ns i = -350n*v(novl)
* overload gate for run 3 (0 V in runs 1 and 2): 10 us edges at 1 and 3 ms
vovl novl 0 dc 0 pwl(0 0 1 0)
.control
alter vitset dc = 0
tran 2u 10m 0 2u
meas tran itr avg i(vdd) from=9.5m to=10m
meas tran io avg v(nout) from=9.5m to=10m
let iua = -itr * 1e6
let ina = abs(io) * 1e9
echo "idd_final_ua = $&iua"
echo "iout_final_na = $&ina"
write startup.raw i(vdd)
let vset = @vdd[dc]
set vsup = "$&vset"
set enpwl = "0 0 1e-3 0 1.01e-3 $vsup"
alter @ven[pwl] = [ $enpwl ]
tran 2u 11m 0 2u
write startup_en.raw i(vdd)
alter @ven[pwl] = [ 0 0 10e-6 $vsup ]
alter @vovl[pwl] = [ 0 0 1e-3 0 1.01e-3 1 3e-3 1 3.01e-3 0 ]
tran 2u 10m 0 2u
meas tran io3 avg v(nout) from=9.5m to=10m
meas tran iovl avg v(nout) from=2.5m to=3m
let ina3 = abs(io3) * 1e9
echo "output during the overload: $&iovl A"
echo "ovl_iout_na = $&ina3"
write startup_ovl.raw i(vdd)
.endc
.end
