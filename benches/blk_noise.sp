perlog noise block bench: each device's noise at the output and into C, with C held at its rest
* The whole circuit as the harness connects it, C's node held by vhold and
* its current read as a voltage by the noiseless CCVS hcap (1 V/A, outside
* the IP). Four .noise runs, each over a 10% band with every source's
* integrated output kept: v(nout) and v(ncap) at 100 Hz and at 10 kHz. The
* model bench takes each device's density (white and flicker) from them.
* Writes blk_noise_out_lo.raw, blk_noise_out_hi.raw, blk_noise_cap_lo.raw and
* blk_noise_cap_hi.raw.
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include cells/sinhcosh.spice
.include benches/harness.spice
bsig 0 ns i = 0
vhold xdut.vc 0 dc 0.8 pwl(0 0.8 1 0.8)
hcap ncap 0 vhold 1

.control
alter vitset dc = 4n
source benches/hold_rest.ctl
if $v_rest < 0
  echo "error: no rest found with C held; no figure"
  quit 1
end
alter vhold dc = $v_rest
op
let idd_op = -i(vdd)
let vbp_op = v(xdut.vbp)
let vdd_op = v(vdd)
set idd_noise = "$&idd_op"
set vdd_noise = "$&vdd_op"
set vbp_noise = "$&vbp_op"

* .noise only under Sparse 1.3 (harness.spice)
solver_sparse
noise v(nout) iac lin 10 95 105 1
write blk_noise_out_lo.raw
noise v(nout) iac lin 10 9.5k 10.5k 1
write blk_noise_out_hi.raw
noise v(ncap) iac lin 10 95 105 1
write blk_noise_cap_lo.raw
noise v(ncap) iac lin 10 9.5k 10.5k 1
write blk_noise_cap_hi.raw
solver_klu

* check the supply after the noise runs
* An op solved by the transient op leaves its supply ramp engaged (W4), and
* every later analysis then runs unpowered. The op that follows shows it.
op
let vdd_after = v(vdd)
set vdd_late = "$&vdd_after"
let e0 = abs(vdd_after - $vdd_noise)
if e0 > 1e-3
  echo "error: the supply read $vdd_late V after the noise runs, $vdd_noise V before; no figure"
  quit 1
end

* the noise runs' op against a settled transient
set pu_hold = $v_rest
source benches/op_check.ctl
let e1 = abs($idd_noise / $idd_tr - 1)
let e2 = abs($vbp_noise - $vbp_tr)
if e1 > 0.02
  echo "error: the noise op (IDD $idd_noise A) disagrees with the settled transient ($idd_tr A); no figure"
  quit 1
end
if e2 > 0.7e-3
  echo "error: the noise op (vbp $vbp_noise V) disagrees with the settled transient ($vbp_tr V); no figure"
  quit 1
end
echo "v_rest = $v_rest"
.endc
.end
