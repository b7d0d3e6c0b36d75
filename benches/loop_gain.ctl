*ng_script
* loop_gain: return ratio T of one local loop by Middlebrook's double injection
* at a probe resistor R that the loop passes through (node a to node b, the
* signal flowing from a to b). A current source across R (source $lg_p, from a
* to b) is a series voltage of I R at R's b end: Tv = -(v(b) - I R)/v(b). A
* current into b (source $lg_z): Ti = -iy/ix with iy = (v(a) - v(b))/R and
* ix = iy + 1. T = (Tv Ti - 1)/(Tv + Ti + 2). Phase margin = 180 + phase(T) at
* |T| = 1. pytest runs this fragment on a loop with a known return ratio
* (tests/cases/loop_toy.sp): its margin agrees within 0.5 degree.
* Every other ac source of the deck must be silent.
* In: shell variables lg_p, lg_z, lg_a, lg_b, lg_r (ohm). Out: lg_ok, lg_pm (deg).
.control
set lg_ok = 0
set lg_pm = 0
alter $lg_z acmag = 0
alter $lg_p acmag = 1
ac dec 10 100 1g
let tv = -(v($lg_b) - $lg_r) / v($lg_b)
set lg_pl = $curplot
alter $lg_p acmag = 0
alter $lg_z acmag = 1
ac dec 10 100 1g
let iy = (v($lg_a) - v($lg_b)) / $lg_r
let ti = -iy / (iy + 1)
let tvc = {$lg_pl}.tv
let t = (tvc * ti - 1) / (tvc + ti + 2)
let tmag = mag(t)
let tph = cph(t) * 180 / pi
alter $lg_z acmag = 0
let fu = -1
meas ac fu when tmag=1 fall=1
if fu > 0
  meas ac phu find tph at=fu
  let pm = 180 + phu
* the continuous phase starts on the principal branch at 100 Hz: bring the
* margin into (-180, 180]
  while pm > 180
    let pm = pm - 360
  end
  while pm <= -180
    let pm = pm + 360
  end
  set lg_pm = "$&pm"
  set lg_ok = 1
  let t0 = tmag[0]
  echo "loop $lg_a to $lg_b: |T| $&t0 at 100 Hz, unity at $&fu Hz, margin $&pm deg"
else
  echo "loop $lg_a to $lg_b: |T| never crosses 1 in 100 Hz to 1 GHz; no margin"
end
.endc
