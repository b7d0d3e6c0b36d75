*ng_script
* tune_point: fc at one ITUNE, from an op checked against a settled transient
* (R7), then .ac (fc_meas.ctl); fc is the -3 dB corner against the 10 Hz gain.
* op_check compares only the supply current and the PTAT bias, and the
* core's dead state (10 Hz gain near -68 dB, where the filter's is 0 dB)
* passes it, so the gain is checked here. A dead op is retried once after a
* reset, 0.1 nA inside the range, which moves fc towards the middle of the
* range: the figure stays on the safe side of both tuning limits.
* In: shell variables tp_itune (A) and tp_name, the figure's name. Prints
* "tp_name = fc in kHz" and "gain_db = its 10 Hz gain" only for a live op
* that passed its check.
.control
alter vitset dc = $tp_itune
source benches/op_check.ctl
if $op_ok = 1
  source benches/fc_meas.ctl

  * retry a dead op once, 0.1 nA inside the range
  let dead = (g0 lt -6) | ($fc_hz lt 0)
  if dead = 1
    echo "tune_point: the op at ITUNE $tp_itune A passes nothing (10 Hz gain $&g0 dB); retried 0.1 nA inside"
    let tp_in = $tp_itune * 0.998 + 0.1e-9
    set tp_inr = "$&tp_in"
    reset
    alter vitset dc = $tp_inr
    source benches/op_check.ctl
    if $op_ok = 1
      source benches/fc_meas.ctl
    end
  end
end
if $op_ok = 1
  let dead = (g0 lt -6) | ($fc_hz lt 0)
  if dead = 0
    let fck = $fc_hz / 1000
    echo "$tp_name = $&fck"
    * the 10 Hz gain of the op that gave the figure (a retried dead op's
    * g0 is printed by its .ac too, but is no figure)
    echo "gain_db = $&g0"
  else
    echo "tune_point: no figure for $tp_name, the op passes nothing"
  end
end
.endc
