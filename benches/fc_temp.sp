perlog fc_temp: fc against temperature at the 1.6 kHz setting
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include cells/sinhcosh.spice
.include benches/harness.spice
bsig 0 ns i = 0
.control
* find the setting at 27 C
option temp=27
set fc_target = 1600
source benches/fc_search.ctl

* hold it over temperature
if $fc_ok = 1
  echo "1.6 kHz setting at 27 C: ITUNE $itune_set A"
  alter vitset dc = $itune_set
  foreach tc 0 10 20 27 40 55 70
    option temp=$tc
    source benches/op_check.ctl
    if $op_ok = 1
      source benches/fc_meas.ctl
      let fce = $fc_hz

      * Refuse an op in which the filter passes nothing: op_check compares
      * only the supply and the PTAT with the transient, and the core's dead
      * state (10 Hz gain near -50 dB) passes it.
      if fce > 0 & abs(g0) < 1
        let fck = fce / 1000
        echo "fc_{$tc}c_khz = $&fck"
      else
        echo "$tc C: no fc, 10 Hz gain $&g0 dB, corner $&fce Hz"
      end
    else
      echo "$tc C: no fc, the op failed its check"
    end
  end
end
.endc
.end
