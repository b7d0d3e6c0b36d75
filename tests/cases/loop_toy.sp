loop_toy: a loop with a known return ratio, for benches/loop_gain.ctl (input of tests/test_measure.py)
* A --R-- B; a transconductance gm v(B) drawn out of A closes the loop; A has
* RA || CA to ground, B has CB. The return ratio of the gm source is
*   T = gm (ZA || (R + ZB)) ZB / (R + ZB),  ZA = RA || 1/(s CA),  ZB = 1/(s CB),
* which the test computes itself and compares with the fragment's margin.
* The probe sources are named and wired as in the loops bench.
ra a 0 1meg
ca a 0 1p
rl a b 10k
cb b 0 10p
g1 a 0 b 0 1e-3
ilgp a b dc 0 ac 0
ilgz 0 b dc 0 ac 0
.control
set lg_p = ilgp
set lg_z = ilgz
set lg_a = a
set lg_b = b
set lg_r = 10e3
source benches/loop_gain.ctl
if $lg_ok = 1
  echo "lg_pm = $lg_pm"
end
.endc
.end
