perlog tune: fc at the ends of the control range (rows tune_low, tune_high)
* ITUNE 0 and 100 nA: each an op checked against a settled transient (R7),
* then .ac (fc_meas.ctl); fc is the -3 dB corner against the 10 Hz gain.
* Prints fc_min_khz (ITUNE 0) and fc_max_khz (ITUNE 100 nA).
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include benches/harness.spice
bsig 0 ns i = 0
.control
set k = 0
foreach it 0 100e-9
  alter vitset dc = $it
  source benches/op_check.ctl
  if $op_ok = 1
    source benches/fc_meas.ctl
    let fce = $fc_hz
    if fce > 0
      let fck = fce / 1000
      if $k = 0
        echo "fc_min_khz = $&fck"
      end
      if $k = 1
        echo "fc_max_khz = $&fck"
      end
    end
  end
  let kk = $k + 1
  set k = "$&kk"
end
.endc
.end
