perlog ptat_tune: ITUNE from a transistor PTAT source, fc at 0, 27 and 70 C
* The harness's source, load and output, with the host's ideal ITUNE source
* replaced by ptat_itune (kit devices only) on the same supply. vsrc reads
* the source's supply current and vtun the current into ITUNE. At each
* temperature the op is checked against a settled transient (IDD, vbp and
* ITUNE), then .ac gives fc; a 10 Hz gain off 0 dB refuses the op.
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include cells/sinhcosh.spice
.include records/ptat_itune.spice

* supplies and EN, as in the harness
vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vddl vddl 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
ven en 0 dc {vdd} pwl(0 {vdd} 1 {vdd})

* PTAT control source
vsrc vdd vdds 0
xsrc vdds 0 tsrc ptat_itune
vtun tsrc itune 0

* PERLOG, its source and load
xdut vdd 0 en itune iin vcm ioutp ioutn perlog
iac 0 iin dc 0 ac 1
rs iin vcm 10meg
cs iin vcm 2p
vmp ioutp lp 0
xln lp lp 0 0 sg13_lv_nmos w=4u l=4u
vmn ln ioutn 0
xlp ln ln vddl vddl sg13_lv_pmos w=4u l=4u
hout nout 0 poly(2) vmp vmn 0 1 -1

* starting guesses for PERLOG's PTAT (as in the harness) and for the source
.nodeset v(xdut.vbp)={vdd-0.36} v(xdut.xbias.nb)=0.53 v(xdut.xbias.ne)=0.055 v(xdut.vbn)=0.16
+ v(xdut.xbias.xbn)=0.72 v(xdut.xbias.xnn)=0.68 v(xdut.xbias.su)={vdd} v(xdut.xbias.sus)={vdd}
+ v(xdut.vnn)=0.12 v(xdut.vpn)={vdd-0.32}
.nodeset v(xsrc.vg)={vdd-0.36} v(xsrc.nb)=0.6 v(xsrc.ne)=0.055 v(xsrc.su)={vdd}

.control
set nfound = 0
foreach tc 27 0 70
  option temp=$tc

  * settle from power-up
  set pu_ramp = 1
  source benches/power_up.ctl
  tran 1u 1.5m 0 1u
  meas tran itr avg i(vdd) from=1.2m to=1.5m
  meas tran vtr avg v(xdut.vbp) from=1.2m to=1.5m
  meas tran ttr avg i(vtun) from=1.2m to=1.5m
  set pu_ramp = 0
  source benches/power_up.ctl
  set itr_s = "$&itr"
  set vtr_s = "$&vtr"
  set ttr_s = "$&ttr"

  * op against the transient
  op
  let e1 = abs(i(vdd) / $itr_s - 1)
  let e2 = abs(v(xdut.vbp) - $vtr_s)
  let e3 = abs(i(vtun) / $ttr_s - 1)
  let itn = i(vtun) * 1e9
  let isu = i(vsrc) * 1e9
  echo "$tc C: ITUNE $&itn nA, source supply $&isu nA; op against transient: IDD $&e1, vbp $&e2 V, ITUNE $&e3"
  if (e1 < 0.02) & (e2 < 0.7e-3) & (e3 < 0.01)
    set it_s = "$&itn"
    set isu_s = "$&isu"
    source benches/fc_meas.ctl
    let fce = $fc_hz
    if fce > 0 & abs(g0) < 1
      let fck = fce / 1000
      echo "fc_{$tc}c_khz = $&fck"
      echo "itune_{$tc}c_na = $it_s"
      echo "source_{$tc}c_na = $isu_s"
      set fc_{$tc} = "$&fck"
      set it_{$tc} = $it_s
      let nf = $nfound + 1
      set nfound = "$&nf"
    else
      echo "$tc C: no fc, 10 Hz gain $&g0 dB, corner $&fce Hz"
    end
  else
    echo "$tc C: no fc, the op failed its check"
  end
end

* spread of fc, and ITUNE against an ideal PTAT law
if $nfound = 3
  let fmax = $fc_27
  let fmin = $fc_27
  foreach fv $fc_0 $fc_70
    if $fv > fmax
      let fmax = $fv
    end
    if $fv < fmin
      let fmin = $fv
    end
  end
  let spread = 100 * (fmax - fmin) / $fc_27
  let p0 = 100 * ($it_0 / $it_27 * 300.15 / 273.15 - 1)
  let p70 = 100 * ($it_70 / $it_27 * 300.15 / 343.15 - 1)
  echo "fc_spread_pct = $&spread"
  echo "ptat_err_0c_pct = $&p0"
  echo "ptat_err_70c_pct = $&p70"
end
.endc
.end
