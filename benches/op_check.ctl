*ng_script
* op_check (R7): settle a transient from power-up (10 us supply ramp) at the
* present settings, zero input, then run op; op_ok = 1 only when the op's supply current agrees with the settled
* transient's within 2% and the PTAT bias vbp within 0.7 mV (2% of IP in weak
* inversion). A small-signal analysis that follows uses this op.
* A transient op (optran) with its supply ramp leaves the ramp engaged in
* ngspice 45: every later op, and the op inside .ac and .noise, then solves
* the circuit with every source at 0 V until a reset (W4's dead state). The
* op is therefore solved twice, and the second op must see the supply as
* well. A failed check is retried once after a reset, at the caller's ITUNE;
* op_reset = 1 then tells a caller that its other alters and options are
* gone. A transient op without the ramp would leave nothing engaged, but in
* offset sample 11 at 10 nA it had not finished after 18 minutes.
* In: shell variable op_gain (optional, 1 for the whole filter): the 10 Hz
* gain must also lie within 6 dB of 0 dB.
* Out: shell variables op_ok, op_reset, idd_tr (A), vbp_tr (V), op_g10 (dB).
.control
set op_ok = 0
set op_reset = 0
set op_g10 = 0
set pu_ramp = 1
source benches/power_up.ctl
tran 1u 1.5m 0 1u
meas tran itr avg i(vdd) from=1.2m to=1.5m
meas tran vtr avg v(xdut.vbp) from=1.2m to=1.5m
set pu_ramp = 0
source benches/power_up.ctl
let iddp = -itr
set idd_tr = "$&iddp"
set vbp_tr = "$&vtr"
let itk = @vitset[dc]
set op_itune = "$&itk"
let vsup = @vdd[dc]
set op_vdd = "$&vsup"

set k = 0
while $k < 2
  * solve the op twice: the second sees what the next analysis will
  op
  op
  let idd_op = -i(vdd)
  let vbp_op = v(xdut.vbp)
  let vdd_op = v(vdd)
  let e1 = abs(idd_op / $idd_tr - 1)
  let e2 = abs(vbp_op - $vbp_tr)
  let e3 = abs(vdd_op - $op_vdd)
  let good = (e1 lt 0.02) & (e2 lt 0.7e-3) & (e3 lt 1e-6)

  * check the 10 Hz gain of the whole filter
  if $?op_gain
    if good = 1
      ac lin 1 10 10
      let gten = vdb(nout)
      set op_g10 = "$&gten"
      let good = (gten gt -6) & (gten lt 6)
    end
  end

  if good = 1
    set op_ok = 1
    break
  end
  echo "op_check: op (VDD $&vdd_op V, IDD $&idd_op A, vbp $&vbp_op V, 10 Hz gain $op_g10 dB) disagrees with the settled transient (IDD $idd_tr A, vbp $vbp_tr V)"

  * retry once after a reset
  if $k = 0
    echo "op_check: retried after a reset, ITUNE $op_itune A"
    reset
    set op_reset = 1
    alter vitset dc = $op_itune
  end
  let kk = $k + 1
  set k = "$&kk"
end
.endc
