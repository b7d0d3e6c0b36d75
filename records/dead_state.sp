perlog dead_state: the dead op of W4 and the powered filter from the same nodes
* The dead op is ngspice's, not the filter's. A transient op (optran) with a
* supply ramp leaves the ramp engaged at time zero, so every later DC solution
* of the run (op, and the op inside .ac and .noise) has every independent
* source at 0 V until a reset. The filter then sits unpowered: all nodes near
* 0 V and a 10 Hz gain near -68 dB at tt. The deck forces the transient op
* once, shows the next op and .ac, the same circuit with its sources set to
* 0 V, and a reset. It then starts the powered filter from the dead op's nodes
* (all at 0 V, uic), kicks it with 1 nA for 10 us and steps the input by
* +10 nA at 2.5 ms.
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include cells/sinhcosh.spice
.include benches/harness.spice
bsig 0 ns i = 1n*(time>0.5m)*(time<0.51m) + 10n*(time>2.5m)
.control
solver_sparse
alter vitset dc = 10e-9

* force the op through the transient op, with its 10 us supply ramp
optran 1 0 0 1u 5m 10u
op
let vlive = v(vdd)
echo "op through the transient op: VDD $&v(vdd) V, IDD $&i(vdd) A, vbp $&v(xdut.vbp) V, VC $&v(xdut.vc) V"
optran 1 1 1 1u 5m 10u

* show the next op and .ac
op
let vdead = v(vdd)
echo "next op: VDD $&v(vdd) V, IDD $&i(vdd) A, vbp $&v(xdut.vbp) V, VC $&v(xdut.vc) V"
ac lin 1 10 10
let gdead = vdb(nout)
echo "gain_dead_db = $&gdead"

* compare the filter with its sources at 0 V
reset
alter vitset dc = 10e-9
alter vdd dc = 0
alter vddl dc = 0
alter ven dc = 0
op
ac lin 1 10 10
let goff = vdb(nout)
echo "gain_unpowered_db = $&goff"

* reset and solve again
reset
alter vitset dc = 10e-9
op
echo "op after a reset: VDD $&v(vdd) V, IDD $&i(vdd) A, vbp $&v(xdut.vbp) V, VC $&v(xdut.vc) V"
ac lin 1 10 10
let glive = vdb(nout)
echo "gain_live_db = $&glive"

* start the powered filter from the dead op's nodes
solver_klu
tran 1u 4m 0 2u uic
meas tran io_a avg v(nout) from=2.2m to=2.5m
meas tran io_b avg v(nout) from=3.7m to=4m
meas tran itr avg i(vdd) from=3.7m to=4m
let step = (io_b - io_a) * 1e9
let iua = -itr * 1e6
echo "output before the step: $&io_a A"
echo "step_na = $&step"
echo "idd_final_ua = $&iua"
.endc
.end
