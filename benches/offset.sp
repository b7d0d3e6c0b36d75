perlog offset: untrimmed output offset at zero input, fc 1.6 kHz (row offset)
* Each mismatch sample finds its own 1.6 kHz setting, then settles a transient
* from power-up; iout_na is the magnitude of the mean output over 1.6-2 ms.
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include cells/sinhcosh.spice
.include benches/harness.spice
bsig 0 ns i = 0
.control
set fc_target = 1600
source benches/fc_search.ctl
if $fc_ok = 1
  alter vitset dc = $itune_set
  tran 1u 2m 0 5u
  meas tran io avg v(nout) from=1.6m to=2m
  let vio_t = v(iin) - v(vcm)
  meas tran vio avg vio_t from=1.6m to=2m
  let ion = abs(io) * 1e9
  echo "V(IIN) - V(VCM) at rest: $&vio V (R3)"
  echo "iout_na = $&ion"
end
.endc
.end
