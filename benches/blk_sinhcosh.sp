perlog sinh/cosh block bench: I+, I- and Id against the buffered capacitor voltage
* The whole circuit as the harness connects it, with C's node held by the
* bench source vhold, so that the stage drives its real loads: the divider's
* Id input, the splitter's input node with the host's source, and the next
* stage's mirrors. ITUNE is held near the 1.6 kHz setting (4 nA at tt).
* Currents are read at one unit of each 64-unit copy (Q24 and Q22 in the
* loops, Q26 fed back) and at Mm2 (fed back), Mp1 and Mm1 (Id) and the
* output ammeters.
* Writes blk_sinhcosh_down.raw and blk_sinhcosh_up.raw (the sweep below and
* above the rest). Prints the rest and, from 1 A of AC into one node at a
* time, the lags from the I+ mirror's node to IOUTP, from the I- mirror's
* node to C and from the input node to C, and the Id node's admittance. A lag
* is Im(1/T) / (w Re(1/T)) of the transfer T at 1 kHz; the model bench fits
* its node charges to them.
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include cells/sinhcosh.spice
.include benches/harness.spice
bsig 0 ns i = 0
vhold xdut.vc 0 dc 0.8 pwl(0 0.8 1 0.8)
iycp 0 xdut.xsc.cp dc 0 ac 0
iycm 0 xdut.xsc.cm dc 0 ac 0
iyid 0 xdut.id dc 0 ac 0

.control
alter vitset dc = 4n
alter iac acmag = 0
source benches/hold_rest.ctl
if $v_rest < 0
  echo "error: no rest found with C held; no figure"
  quit 1
end

* sweep 70 mV each way from the rest (I+ and I- from 2 to 500 nA), each half
* from an op at the rest: an op 80 mV under it failed to converge at slow_cold
save @q.xdut.xsc.xloop.xq24_01.qnpn13g2[ic] @q.xdut.xsc.xloop.xq22_01.qnpn13g2[ic]
save @q.xdut.xsc.xloop.xq26_01.qnpn13g2[ic] @q.xdut.xsc.xloop.xq25_01.qnpn13g2[ic]
save @n.xdut.xsc.xmm2.nsg13_lv_pmos[ids] @n.xdut.xsc.xmm1.nsg13_lv_pmos[ids]
save @n.xdut.xsc.xmp1.nsg13_lv_pmos[ids] @n.xdut.xsc.xmp2.nsg13_lv_pmos[ids]
save i(vmp) i(vmn) i(vdd) i(vhold) v(xdut.vbp) v(xdut.xsc.cp) v(xdut.xsc.cm) v(xdut.id)
let lo = $v_rest - 0.07
let hi = $v_rest + 0.07
set lo = "$&lo"
set hi = "$&hi"
dc vhold $v_rest $lo -0.5m
set down_plot = $curplot
dc vhold $v_rest $hi 0.5m
set up_plot = $curplot
foreach sweep $down_plot $up_plot
  setplot $sweep
  let iplus = 64 * @q.xdut.xsc.xloop.xq24_01.qnpn13g2[ic]
  let points = 0
  let points = length(iplus)
  if points < 141
    echo "error: dc sweep stopped after $&points points; no figure"
    quit 1
  end
  let iminus = 64 * @q.xdut.xsc.xloop.xq22_01.qnpn13g2[ic]
  let iplus_fb = 64 * @q.xdut.xsc.xloop.xq26_01.qnpn13g2[ic]
  let iminus_fb = @n.xdut.xsc.xmm2.nsg13_lv_pmos[ids]
  let iplus_id = @n.xdut.xsc.xmp1.nsg13_lv_pmos[ids]
  let iminus_id = @n.xdut.xsc.xmm1.nsg13_lv_pmos[ids]
  let iplus_out = i(vmp)
  let iminus_out = i(vmn)
  let v_cp = v(xdut.xsc.cp)
  let v_cm = v(xdut.xsc.cm)
end
let idd_rest = -i(vdd)[0]
let vbp_rest = v(xdut.vbp)[0]
set idd_sweep = "$&idd_rest"
set vbp_sweep = "$&vbp_rest"

* lags at the rest
alter vhold dc = $v_rest
alter iycp acmag = 1
ac lin 1 1k 1k
let tp = 1 / i(vmp)
let taup = imag(tp) / (2 * pi * 1e3 * real(tp)) * 1e6
set taup = "$&taup"
alter iycp acmag = 0
alter iycm acmag = 1
ac lin 1 1k 1k
let tm = 1 / i(vhold)
let taum = imag(tm) / (2 * pi * 1e3 * real(tm)) * 1e6
set taum = "$&taum"
alter iycm acmag = 0
alter iac acmag = 1
ac lin 1 1k 1k
let tin = 1 / i(vhold)
let tauin = imag(tin) / (2 * pi * 1e3 * real(tin)) * 1e6
set tauin = "$&tauin"
alter iac acmag = 0
alter iyid acmag = 1
ac lin 1 10k 10k
let yid = 1 / v(xdut.id)
let c_id = imag(yid) / (2 * pi * 1e4) * 1e12
let g_id = real(yid) * 1e9
set c_id = "$&c_id"
set g_id = "$&g_id"
alter iyid acmag = 0

* the sweep's rest against a settled transient (op_check runs last: a DC
* sweep started from its op found a spurious state above the supply)
set pu_hold = $v_rest
source benches/op_check.ctl
let e1 = abs($idd_sweep / $idd_tr - 1)
let e2 = abs($vbp_sweep - $vbp_tr)
if e1 > 0.02
  echo "error: the sweep's rest (IDD $idd_sweep A) disagrees with the settled transient ($idd_tr A); no figure"
  quit 1
end
if e2 > 0.7e-3
  echo "error: the sweep's rest (vbp $vbp_sweep V) disagrees with the settled transient ($vbp_tr V); no figure"
  quit 1
end
setplot $down_plot
write blk_sinhcosh_down.raw iplus iminus iplus_fb iminus_fb iplus_id iminus_id iplus_out iminus_out v_cp v_cm
setplot $up_plot
write blk_sinhcosh_up.raw iplus iminus iplus_fb iminus_fb iplus_id iminus_id iplus_out iminus_out v_cp v_cm
echo "v_rest = $v_rest"
echo "tau_mirror_p_us = $taup"
echo "tau_mirror_m_us = $taum"
echo "tau_in_us = $tauin"
echo "c_id_pf = $c_id"
echo "g_id_ns = $g_id"
.endc
.end
