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
  save @q.xdut.xsc.xloop.xq22_01.qnpn13g2[ic] @q.xdut.xsc.xloop.xq25_01.qnpn13g2[ic]
  save @q.xdut.xsc.xloop.xq24_01.qnpn13g2[ic] @q.xdut.xsc.xloop.xq26_01.qnpn13g2[ic]
  save @n.xdut.xsc.xmm0.nsg13_lv_pmos[ids] @n.xdut.xsc.xmm2.nsg13_lv_pmos[ids]
  save @n.xdut.xsc.xmp0.nsg13_lv_pmos[ids] @n.xdut.xsc.xmp2.nsg13_lv_pmos[ids]
  save @n.xdut.xsc.xmp1.nsg13_lv_pmos[ids] @n.xdut.xsc.xmm1.nsg13_lv_pmos[ids]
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

  * each copy of I+ and I- against its diode at the 240 nA peaks (W1, X4)
  let iminus = 64 * @q.xdut.xsc.xloop.xq22_01.qnpn13g2[ic]
  let iplus = 64 * @q.xdut.xsc.xloop.xq24_01.qnpn13g2[ic]
  let minus_out = 64 * @q.xdut.xsc.xloop.xq25_01.qnpn13g2[ic] / iminus
  let minus_fb = abs(@n.xdut.xsc.xmm2.nsg13_lv_pmos[ids]) / abs(@n.xdut.xsc.xmm0.nsg13_lv_pmos[ids])
  let minus_id = abs(@n.xdut.xsc.xmm1.nsg13_lv_pmos[ids]) / abs(@n.xdut.xsc.xmm0.nsg13_lv_pmos[ids])
  let plus_fb = 64 * @q.xdut.xsc.xloop.xq26_01.qnpn13g2[ic] / iplus
  let plus_out = abs(@n.xdut.xsc.xmp2.nsg13_lv_pmos[ids]) / abs(@n.xdut.xsc.xmp0.nsg13_lv_pmos[ids])
  let plus_id = abs(@n.xdut.xsc.xmp1.nsg13_lv_pmos[ids]) / abs(@n.xdut.xsc.xmp0.nsg13_lv_pmos[ids])
  * read each ratio where its diode's current first rises through 99% of its peak
  meas tran im_pk max iminus from=9m to=14m
  let im_99 = 0.99 * im_pk
  meas tran tm_pk when iminus=im_99 rise=1 from=9m to=14m
  meas tran ip_pk max iplus from=9m to=14m
  let ip_99 = 0.99 * ip_pk
  meas tran tp_pk when iplus=ip_99 rise=1 from=9m to=14m
  meas tran r_mout find minus_out at=tm_pk
  meas tran r_mfb find minus_fb at=tm_pk
  meas tran r_mid find minus_id at=tm_pk
  meas tran r_pfb find plus_fb at=tp_pk
  meas tran r_pout find plus_out at=tp_pk
  meas tran r_pid find plus_id at=tp_pk
  echo "copies of I- near its $&im_pk A peak: output $&r_mout of Q22, feedback $&r_mfb and Id $&r_mid of Mm0"
  echo "copies of I+ near its $&ip_pk A peak: output $&r_pout and Id $&r_pid of Mp0, feedback $&r_pfb of Q24"
  write thd.raw v(nout)
end
.endc
.end
