*ng_script
* hold_rest: the voltage on C's node (held by the bench source vhold) at which
* the fed-back I+ (Q26) and I- (Mm2) are equal, from a few ops starting at
* 0.8 V. While the buffered voltage and the replica's (vcp, s4) differ by
* more than 2 mV, a step moves vhold by that difference; then Newton steps of
* VT/2 ln(I-/I+) of at most 2 mV. Ops far from the rest did not converge at
* slow_cold and fast_hot, so no step is taken from an op that returned no current.
* A reset keeps the mismatch sample and drops the caller's alters: the caller's
* ITUNE and .ac input are put back.
* Out: shell variable v_rest (V), -1 when the steps did not settle within 1 uV.
.control
set v_rest = -1
save @q.xdut.xsc.xloop.xq26_01.qnpn13g2[ic] @n.xdut.xsc.xmm2.nsg13_lv_pmos[ids] v(xdut.vcp) v(xdut.s4) v(vdd)
let hr_vs = @vdd[dc]
let hr_it = @vitset[dc]
let hr_ac = @iac[acmag]
set hr_its = "$&hr_it"
set hr_acs = "$&hr_ac"
let hr_v = 0.8
let hr_k = 0
while hr_k < 20
  alter vhold dc = $&hr_v
  op

  * an op after a transient op sees the supply at 0 V (its ramp stays
  * engaged): reset, put back the caller's settings and solve again
  if abs(v(vdd) - hr_vs) > 1e-3
    reset
    alter vitset dc = $hr_its
    alter iac acmag = $hr_acs
    alter vhold dc = $&hr_v
    op
  end
  let hr_p = 64 * @q.xdut.xsc.xloop.xq26_01.qnpn13g2[ic]
  let hr_m = @n.xdut.xsc.xmm2.nsg13_lv_pmos[ids]
  if hr_p <= 0
    break
  end
  if hr_m <= 0
    break
  end
  let hr_step = v(xdut.s4) - v(xdut.vcp)
  if abs(hr_step) < 2e-3
    let hr_step = 0.013 * ln(hr_m / hr_p)
    if hr_step > 2e-3
      let hr_step = 2e-3
    end
    if hr_step < -2e-3
      let hr_step = -2e-3
    end
    if abs(hr_step) < 1e-6
      set v_rest = "$&hr_v"
      break
    end
  end
  let hr_v = hr_v + hr_step
  let hr_k = hr_k + 1
end
.endc
