*ng_script
* op_check (R7): settle a transient from power-up (10 us supply ramp) at the
* present settings, zero input, then run op; op_ok = 1 only when the op's supply current agrees with the settled
* transient's within 2% and the PTAT bias vbp within 0.7 mV (2% of IP in weak
* inversion). A small-signal analysis that follows uses this op.
* With op_gain set, the filter's 10 Hz gain must also be 0 dB within 1 dB:
* a transient op matches the transient's IDD and vbp, but an .ac on it reads
* wrong (W4). op_iac gives the harness's ac input back its caller's level.
* Out: shell variables op_ok, idd_tr (A), vbp_tr (V).
.control
set op_ok = 0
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
op
let idd_op = -i(vdd)
let vbp_op = v(xdut.vbp)
let e1 = abs(idd_op / $idd_tr - 1)
let e2 = abs(vbp_op - $vbp_tr)
if e1 < 0.02
  if e2 < 0.7e-3
    set op_ok = 1
  end
end

if $op_ok = 0
  echo "op_check: op (IDD $&idd_op A, vbp $&vbp_op V) disagrees with the settled transient (IDD $idd_tr A, vbp $vbp_tr V)"
end

* check the filter's 10 Hz gain
if $?op_gain
  if $op_ok = 1
    alter iac acmag = 1
    ac lin 1 10 10
    let g10 = vdb(nout)
    set op_g10 = "$&g10"
    alter iac acmag = $op_iac
    setplot previous
    let g10ok = (abs($op_g10) lt 1)
    if g10ok = 0
      set op_ok = 0
      echo "op_check: the 10 Hz gain is $op_g10 dB on this op, not the filter's 0 dB"
    end
  end
end
.endc
