perlog thd: THD at 1 kHz, fc 1.6 kHz, 120 and 240 nA peak (rows thd, thd_240n_stretch, boost_signal)
* Rest to 2 ms, 120 nA peak from 2 to 8 ms, 240 nA peak from 8 to 14 ms; the
* post script takes THD over the last 4 whole periods of each part.
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include cells/sinhcosh.spice
.include benches/harness.spice
bsig 0 ns i = (time>2m)*(120n + 120n*(time>8m))*sin(2*pi*1000*(time-2m))
.control
set fc_target = 1600
source benches/fc_search.ctl
if $fc_ok = 1
  alter vitset dc = $itune_set
  save v(nout) @n.xdut.xsc.xmb4.nsg13_lv_pmos[ids] @q.xdut.xdiv.xq16a.qnpn13g2[ic]
  * a 2 us step limit: THD agrees with 0.5 us to 1e-4 points (tt)
  tran 0.5u 14m 0 2u

  * slew boost into the In node: nothing at rest or at 120 nA peak (V2)
  let ibst = abs(@n.xdut.xsc.xmb4.nsg13_lv_pmos[ids]) * 1e12
  meas tran bst_rest max ibst from=1m to=2m
  meas tran bst_120 max ibst from=2m to=8m
  meas tran bst_240 max ibst from=8m to=14m
  let bst = max(bst_rest, bst_120)
  echo "slew boost into In: $&bst_rest pA at rest, $&bst_120 pA at 120 nA peak, $&bst_240 pA at 240 nA peak"
  echo "boost_pa = $&bst"

  * divider follower Q16 at 240 nA peak (V3)
  let iq16 = @q.xdut.xdiv.xq16a.qnpn13g2[ic] * 4e9
  meas tran q16_min min iq16 from=9m to=14m
  echo "q16_min_na = $&q16_min"
  write thd.raw v(nout)
end
.endc
.end
