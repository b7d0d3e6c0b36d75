*ng_script
* fc_search: the ITUNE current that puts the .ac -3 dB corner at $fc_target Hz
* In: shell variable fc_target. Out: shell variables itune_set (A), fc_found
* (Hz) and fc_ok (1 only when the bracket held, fc(0) <= target <= fc(100 nA),
* every meas succeeded and the corner lies within 0.5% of the target).
* fc is close to linear in ITUNE (In = In0 + ITUNE), so a secant step from
* the bracket's ends lands within a few tenths of a percent; at most six
* steps, each an op and an .ac sweep (fc_meas.ctl), each kept inside the
* bracket. State is kept in shell variables, which outlive the plots.
.control
set fc_ok = 0
set itune_set = 0
set fc_found = 0
set nbad = 0

* the bracket: ITUNE 0 and 100 nA
set k = 0
foreach iend 0 100e-9
  alter vitset dc = $iend
  op
  source benches/fc_meas.ctl
  let fce = $fc_hz
  if fce < 0
    set nbad = 1
  end
  if $k = 0
    set fc_lo = $fc_hz
  else
    set fc_hi = $fc_hz
  end
  set k = 1
end

* secant steps between the nearest points on either side
if $nbad = 0
  let inside = ($fc_lo <= $fc_target) & ($fc_hi >= $fc_target)
  if inside = 1
    set ia = 0
    set fa = $fc_lo
    set ib = 100e-9
    set fb = $fc_hi
    set k = 0
    while $k < 6
      let midv = $ia + ($ib - $ia) * ($fc_target - $fa) / ($fb - $fa)
      set mid = "$&midv"
      alter vitset dc = $mid
      op
      source benches/fc_meas.ctl
      let fcm = $fc_hz
      if fcm < 0
        set nbad = 1
        break
      end
      set fcv = "$&fcm"
      let err = abs(fcm / $fc_target - 1)
      if err < 0.001
        break
      end
      if fcm < $fc_target
        set ia = $mid
        set fa = $fcv
      else
        set ib = $mid
        set fb = $fcv
      end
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
  echo "fc_search: no setting found for $fc_target Hz (fc at 0 nA $fc_lo, at 100 nA $fc_hi, failed meas $nbad)"
end
.endc
