perlog startup: supply ramp and enable, C from 0 V, ITUNE 0 (rows startup*)
* Run 1: the supply ramps in 10 us, C starts at 0 V, ITUNE 0, 10 ms; the post
* script finds when IDD stays within 2% of its final value (settle_ms); the
* deck prints idd_final_ua and iout_final_na (mean of the last 0.5 ms).
* Run 2: supply up, EN low to 1 ms (C emptied by the switch), EN rising in
* 10 us at 1 ms; en_settle_ms counted from the EN edge.
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include benches/harness.spice
bsig 0 ns i = 0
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
set enpwl = "0 0 1e-3 0 1.01e-3 $&vset"
alter @ven[pwl] = [ $enpwl ]
tran 2u 11m 0 2u
write startup_en.raw i(vdd)
.endc
.end
