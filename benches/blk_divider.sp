perlog divider block bench: C's current against the input, and the node lags at the rest
* The whole circuit as the harness connects it, with C's node held at its
* rest by the bench source vhold, so that the splitter and the dividers run
* with their real neighbours and the current into C reads as i(vhold).
* Sweeps the input current (DC) and then, at zero input, drives 1 A of AC into
* one node at a time, c15a (the Iout1 mirror), i2 (Q13b's diode) and the
* input, each read at C, and then C's own admittance with the input node held
* as well (rhin closed onto vhin, a bench fixture).
* Writes blk_divider_down.raw and blk_divider_up.raw (the sweep below and
* above zero input) and prints the rest and the lags.
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include cells/sinhcosh.spice
.include benches/harness.spice
isig 0 ns dc 0
vhold xdut.vc 0 dc 0.8 pwl(0 0.8 1 0.8)
iy15 0 xdut.xdiv.c15a dc 0 ac 0
iybb 0 xdut.i2 dc 0 ac 0
rhin iin hin 1e15
vhin hin 0 dc 0.8

.control
alter vitset dc = 4n
alter iac acmag = 0
source benches/hold_rest.ctl
if $v_rest < 0
  echo "error: no rest found with C held; no figure"
  quit 1
end
alter vhold dc = $v_rest

* input from 0 to -150 nA and from 0 to 150 nA (I1 and I2 over the range of
* the 120 nA tone), each half from the op at the rest
save i(vhold) i(vdd) v(iin) v(xdut.xdiv.c15a) v(xdut.vbp) @n.xdut.xdiv.xm17.nsg13_lv_pmos[ids]
save @n.xdut.xsplit.xm9.nsg13_lv_pmos[ids]
dc isig 0 -150n -1n
set down_plot = $curplot
dc isig 0 150n 1n
set up_plot = $curplot
foreach sweep $down_plot $up_plot
  setplot $sweep
  let i_cap = i(vhold)
  let points = 0
  let points = length(i_cap)
  if points < 151
    echo "error: dc sweep stopped after $&points points; no figure"
    quit 1
  end
  let i_out1 = @n.xdut.xdiv.xm17.nsg13_lv_pmos[ids]
  let i_2 = @n.xdut.xsplit.xm9.nsg13_lv_pmos[ids]
  let v_in = v(iin)
  let v_out1 = v(xdut.xdiv.c15a)
end
let idd_rest = -i(vdd)[0]
let vbp_rest = v(xdut.vbp)[0]
set idd_sweep = "$&idd_rest"
set vbp_sweep = "$&vbp_rest"
let vin_rest = v(iin)[0]
set vin_rest = "$&vin_rest"

* lags at zero input: tau = Im(1/T) / (w Re(1/T)) for a transfer T to C
alter isig dc = 0
alter iy15 acmag = 1
ac lin 1 1k 1k
let t15 = 1 / i(vhold)
let tau15 = imag(t15) / (2 * pi * 1e3 * real(t15)) * 1e6
set tau15 = "$&tau15"
alter iy15 acmag = 0
alter iybb acmag = 1
ac lin 1 1k 1k
let tbb = 1 / i(vhold)
let taubb = imag(tbb) / (2 * pi * 1e3 * real(tbb)) * 1e6
set taubb = "$&taubb"
alter iybb acmag = 0

* the input's transfer to C: the input node's lag and half of each output's
alter iac acmag = 1
ac lin 1 1k 1k
let tin = 1 / i(vhold)
let tauin = imag(tin) / (2 * pi * 1e3 * real(tin)) * 1e6
set tauin = "$&tauin"
alter iac acmag = 0

* C's node with the input node held: the loop is open, so i(vhold) is C's own
alter vhin dc = $vin_rest
alter rhin = 1
alter @vhold[acmag] = 1
ac lin 1 1k 1k
let cnode = -imag(i(vhold)) / (2 * pi * 1e3) * 1e12
set cnode = "$&cnode"
alter @vhold[acmag] = 0
alter rhin = 1e15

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
write blk_divider_down.raw i_cap i_out1 i_2 v_in v_out1
setplot $up_plot
write blk_divider_up.raw i_cap i_out1 i_2 v_in v_out1
echo "v_rest = $v_rest"
echo "tau_out1_us = $tau15"
echo "tau_i2_us = $taubb"
echo "tau_in_us = $tauin"
echo "c_node_pf = $cnode"
.endc
.end
