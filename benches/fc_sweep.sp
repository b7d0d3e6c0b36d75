perlog fc_sweep: fc against ITUNE
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include cells/sinhcosh.spice
.include benches/harness.spice
bsig 0 ns i = 0
.control
* sweep ITUNE, op checked before each .ac
foreach na 0 2 5 10 20 35 50 70 100

  * Start each point from the nodesets. At fast_hot an op that started from
  * the last point's solution fell into the dead state (IDD 0, vbp 0) from
  * 2 nA on, although the settled transient was alive.
  reset
  let it = $na * 1e-9
  alter vitset dc = it
  source benches/op_check.ctl
  if $op_ok = 1
    source benches/fc_meas.ctl
    let fce = $fc_hz

    * Refuse an op in which the filter passes nothing: op_check compares
    * only the supply and the PTAT with the transient, and the core's dead
    * state (10 Hz gain near -50 dB) passes it.
    if fce > 0 & abs(g0) < 1
      let fck = fce / 1000
      echo "fc_{$na}n_khz = $&fck"
    else
      echo "ITUNE $na nA: no fc, 10 Hz gain $&g0 dB, corner $&fce Hz"
    end
  else
    echo "ITUNE $na nA: no fc, the op failed its check"
  end
end
.endc
.end
