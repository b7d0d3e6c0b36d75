*ng_script
* fc_search: the ITUNE current that puts the .ac -3 dB corner at $fc_target Hz
* In: shell variable fc_target. Out: shell variables itune_set (A), fc_found
* (Hz), fc_reset (1 after a retry's reset) and fc_ok (1 only when the bracket
* held, fc(0) <= target <= fc(itop), every meas succeeded and the corner
* lies within 0.5% of the target).
* The bracket's top is itop = 100 nA x target / 4 kHz, at most 100 nA: 40 nA
* for 1.6 kHz, 100 nA for 8 kHz. 40 nA gives In of at least 40 nA, over twice
* the In of 1.6 kHz at any corner or crossing (at most 16.4 nA, PERLOG
* crossings), and keeps the search's ops off the top of the range, where
* the op of some mismatch samples at slow_cold needs the transient op (make
* dr_seeds, sample 4: its op converged at 40 nA, not at 60 or 100 nA).
* fc bends at the low end of ITUNE, so each step is a secant through the last
* two points, kept inside the bracket (a step that would leave it, or two
* equal corners, bisects instead). At most six steps, each an op and an .ac
* sweep (fc_meas.ctl); the op before the .ac is kept, because the sweep's own
* op alone can end in the core's dead state. An op can still end there (10 Hz
* gain near -68 dB, where the filter's is 0 dB). Each op starts from the last
* solution, so a dead one is retried once after a reset, from a slightly
* different ITUNE (offset, tt, sample 27: neither a reset at the same ITUNE
* nor another ITUNE without a reset left the dead state). A reset keeps the
* mismatch sample but drops every alter and option of the caller, so it sets
* fc_reset = 1 for a caller that must refuse its figure then. State is kept
* in shell variables, which outlive the plots.
* The dead op is ngspice's: a transient op with its supply ramp leaves the
* ramp engaged, and every later op solves the circuit with its sources at
* 0 V (records/dead_state.sp). The retry's reset clears it, and the retry runs the
* .ac sweep with no op before it, so the sweep solves its own op afresh.
* Where that op needs the transient op again, the sweep is not to be
* trusted (an .ac on a transient op read wrong on the clamped core: PERLOG
* design failures, "The bounded core's ops, second look"), and the dead
* check below refuses a sweep whose 10 Hz gain is under -6 dB.
.control
* the search's ops and .ac under Sparse 1.3 (harness.spice), KLU again after
solver_sparse
set fc_ok = 0
set itune_set = 0
set fc_found = 0
set fc_reset = 0
set nbad = 0

* take the bracket's ends: ITUNE 0 and itop
let ftop = 100e-9 * $fc_target / 4000
if ftop > 100e-9
  let ftop = 100e-9
end
set itop = "$&ftop"
set k = 0
foreach iend 0 $itop
  alter vitset dc = $iend
  op
  source benches/fc_meas.ctl

  * retry a dead op once from a point 0.1 nA inside the range
  let dead = (g0 lt -6) | ($fc_hz lt 0)
  if dead = 1
    echo "fc_search: the op at ITUNE $iend A passes nothing (10 Hz gain $&g0 dB); retried 0.1 nA inside"
    let iendv = $iend * 0.998 + 0.1e-9
    set iendr = "$&iendv"
    reset
    set fc_reset = 1
    solver_sparse
    alter vitset dc = $iendr
    source benches/fc_meas.ctl
  end
  let fce = $fc_hz
  let dead = (g0 lt -6) | (fce lt 0)
  if dead = 1
    set nbad = 1
  end
  if $k = 0
    set fc_lo = $fc_hz
  else
    set fc_hi = $fc_hz
  end
  set k = 1
end

* step by secants inside the bracket
if $nbad = 0
  let inside = ($fc_lo <= $fc_target) & ($fc_hi >= $fc_target)
  if inside = 1
    set ia = 0
    set fa = $fc_lo
    set ib = $itop
    set fb = $fc_hi
    set ilo = 0
    set ihi = $itop
    set k = 0
    while $k < 6
      let dfab = $fb - $fa
      if abs(dfab) > 1e-3
        let midv = $ib + ($ia - $ib) * ($fc_target - $fb) / ($fa - $fb)
      else
        let midv = ($ilo + $ihi) / 2
      end
      let out = (midv <= $ilo) | (midv >= $ihi)
      if out = 1
        let midv = ($ilo + $ihi) / 2
      end
      set mid = "$&midv"
      alter vitset dc = $mid
      op
      source benches/fc_meas.ctl

      * retry a dead op once from a point 0.2% higher
      let dead = (g0 lt -6) | ($fc_hz lt 0)
      if dead = 1
        echo "fc_search: the op at ITUNE $mid A passes nothing (10 Hz gain $&g0 dB); retried 0.2% higher"
        let midv = $mid * 1.002
        set mid = "$&midv"
        reset
        set fc_reset = 1
        solver_sparse
        alter vitset dc = $mid
        source benches/fc_meas.ctl
      end
      let fcm = $fc_hz
      let dead = (g0 lt -6) | (fcm lt 0)
      if dead = 1
        set nbad = 1
        break
      end
      set fcv = "$&fcm"
      let err = abs(fcm / $fc_target - 1)
      if err < 0.001
        break
      end
      if fcm < $fc_target
        set ilo = $mid
      else
        set ihi = $mid
      end
      set ia = $ib
      set fa = $fb
      set ib = $mid
      set fb = $fcv
      let kk = $k + 1
      set k = "$&kk"
    end
    if $nbad = 0
      let err = abs($fcv / $fc_target - 1)
      if err < 0.005
        set fc_ok = 1
        set itune_set = $mid
        set fc_found = $fcv
      end
    end
  end
end
if $fc_ok = 0
  echo "fc_search: no setting found for $fc_target Hz (fc at 0 nA $fc_lo, at $itop A $fc_hi, failed meas $nbad)"
end

* clear a ramp that the last sweep's transient op left engaged, so that the
* caller's next analysis is powered: a second op then reads the supply at 0 V
op
op
let vsup_set = @vdd[dc]
let vsup_op = v(vdd)
if abs(vsup_op - vsup_set) > 1e-3
  echo "fc_search: the transient op left its supply ramp engaged; reset"
  reset
  set fc_reset = 1
end
solver_klu
.endc
