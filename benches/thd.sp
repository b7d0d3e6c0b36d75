perlog thd: THD at 1 kHz, fc 1.6 kHz, 120 and 240 nA peak (rows thd, thd_240n_stretch)
* Rest to 2 ms, 120 nA peak from 2 to 8 ms, 240 nA peak from 8 to 14 ms; the
* post script takes THD (harmonics 2 to 9) over the last 4 whole periods of
* each part. The slew boost's current (R2) at 240 nA is echoed.
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include benches/harness.spice
bsig 0 ns i = (time>2m)*(120n + 120n*(time>8m))*sin(2*pi*1000*(time-2m))
.control
set fc_target = 1600
source benches/fc_search.ctl
if $fc_ok = 1
  alter vitset dc = $itune_set
  tran 0.5u 14m 0 0.5u
  meas tran vnbmax max v(xdut.xsc.nb) from=8m to=14m
  echo "slew boost sense node at 240 nA peak: at most $&vnbmax V (the boost conducts only once it passes an NMOS threshold)"
  write thd.raw v(nout)
end
.endc
.end
