perlog tempco: fc at the 1.6 kHz setting over temperature (row fc_temperature)
* The 1.6 kHz setting is found in this run at 27 C (R7), then held while the
* circuit returns to the run's temperature; op checked against a settled
* transient, then .ac. Prints fc_khz.
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include cells/sinhcosh.spice
.include benches/harness.spice
bsig 0 ns i = 0
.control
set trun = $temp
option temp=27
set fc_target = 1600
source benches/fc_search.ctl

* a reset in the search drops the 27 C option: refuse the setting then
if $fc_reset = 1
  echo "no figure: the search reset the circuit, so its setting was not found at 27 C"
  set fc_ok = 0
end
if $fc_ok = 1
  echo "1.6 kHz setting at 27 C: ITUNE $itune_set A; run temperature $trun C"
  option temp=$trun
  alter vitset dc = $itune_set
  source benches/op_check.ctl
  if $op_ok = 1
    source benches/fc_meas.ctl
    let fce = $fc_hz

    * refuse the core's dead state, which passes op_check
    if fce > 0 & abs(g0) < 1
      let fck = fce / 1000
      echo "fc_khz = $&fck"
    else
      echo "tempco: no fc, 10 Hz gain $&g0 dB, corner $&fce Hz"
    end
  end
end
.endc
.end
