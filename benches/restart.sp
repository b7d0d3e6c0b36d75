perlog restart: 10 ms supply ramp and a brown-out to 0.3 V, ITUNE 0, each run ending in a 10 nA step
* Both runs end with a +10 nA input step (vstp, 1 us edge) after their own
* figures' windows, and run 1.5 ms past it; the settle posts cut each record
* at the step.
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include cells/sinhcosh.spice
.include benches/harness.spice
bsig 0 ns i = 10n*v(nstp)
vstp nstp 0 dc 0 pwl(0 0 1 0)
.control
* Set gmin to 1e-15 S. At gmin 1e-11 S the 32 Q2 base-collector
* junctions of a PTAT that is off feed about 0.4 nA into its base node, which
* starts the bias loop without its start-up branch.
option gmin=1e-15
alter vitset dc = 0
let vset = @vdd[dc]
set vsup = "$&vset"
save i(vdd) v(nout) v(xdut.vc) v(xdut.xbias.ne)

* ramp supply, load supply and EN from 0 V in 10 ms, C at 0 V
set pwr = ( 0 0 10e-3 $vsup )
alter @vdd[pwl] = [ $pwr ]
alter @vddl[pwl] = [ $pwr ]
alter @ven[pwl] = [ $pwr ]

* run 2.5 ms past the ramp's end, then the step
alter @vstp[pwl] = [ 0 0 12.5e-3 0 12.501e-3 1 ]
tran 2u 14m 0 10u
meas tran iramp avg i(vdd) from=12m to=12.5m
meas tran neramp avg v(xdut.xbias.ne) from=12m to=12.5m
let ramp_ua = -iramp * 1e6
echo "ramp run ends at IDD $&ramp_ua uA, PTAT resistor at $&neramp V"

* Print a final supply current only while the PTAT runs, its resistor above
* 25 mV (VT ln 8 is 49 to 63 mV over the corners). The signal path's
* rhigh-fed sources draw current with the bias dead (1.1 uA at tt), so the
* supply current alone no longer shows it.
if neramp > 25e-3
  echo "ramp_idd_final_ua = $&ramp_ua"
else
  echo "no ramp_idd_final_ua: the PTAT is off at the end of the ramp run"
end
write restart_ramp.raw i(vdd) v(nout)

* drop all three to 0.3 V for 1 ms from the operating point, 10 us edges
set pwb = ( 0 $vsup 0.1e-3 $vsup 0.11e-3 0.3 1.11e-3 0.3 1.12e-3 $vsup )
alter @vdd[pwl] = [ $pwb ]
alter @vddl[pwl] = [ $pwb ]
alter @ven[pwl] = [ $pwb ]

* run 2.5 ms past the supply's return at 1.12 ms, then the step
alter @vstp[pwl] = [ 0 0 3.62e-3 0 3.621e-3 1 ]
tran 2u 5.12m 0 2u
let ne0 = v(xdut.xbias.ne)[0]
let vc0 = v(xdut.vc)[0]
echo "brown-out run starts with the PTAT resistor at $&ne0 V, C at $&vc0 V"
meas tran ibo avg i(vdd) from=3.12m to=3.62m
meas tran nebo avg v(xdut.xbias.ne) from=3.12m to=3.62m
let bo_ua = -ibo * 1e6
echo "brown-out run ends at IDD $&bo_ua uA, PTAT resistor at $&nebo V"

* judge the brown-out only if the operating point has the PTAT running
if ne0 > 25e-3
  write restart_bo.raw i(vdd) v(nout)
  if nebo > 25e-3
    echo "bo_idd_final_ua = $&bo_ua"
  else
    echo "no bo_idd_final_ua: the PTAT is off at the end of the brown-out run"
  end
else
  echo "no brown-out figures: the operating point has the PTAT off"
end
.endc
.end
