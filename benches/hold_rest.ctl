*ng_script
* hold_rest: the voltage on C's node (held by the bench source vhold) at which
* the fed-back I+ (Q26) and I- (Mm2) are equal, from a few ops starting at
* 0.8 V. While the buffered voltage and the replica's (vcp, s4) differ by
* more than 2 mV, a step moves vhold by that difference; then Newton steps of
* VT/2 ln(I-/I+) of at most 2 mV. Ops far from the rest did not converge at
* slow_cold and fast_hot, so no step is taken from an op that returned no current.
* Out: shell variable v_rest (V), -1 when the steps did not settle within 1 uV.
.control
set v_rest = -1
save @q.xdut.xsc.xq26_01.qnpn13g2[ic] @n.xdut.xsc.xmm2.nsg13_lv_pmos[ids] v(xdut.vcp) v(xdut.s4)
let hr_v = 0.8
let hr_k = 0
while hr_k < 20
  alter vhold dc = $&hr_v
  op
  let hr_p = 64 * @q.xdut.xsc.xq26_01.qnpn13g2[ic]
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
