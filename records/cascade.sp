perlog cascade: two PERLOGs in cascade as a second-order low-pass
* Stage 1 has the harness's source (10 Mohm with 2 pF to its VCM). Its IOUTP
* and IOUTN are joined into the IIN of stage 2, which keeps its own 10 Mohm
* with 2 pF to its VCM, and stage 2 drives the harness's load. Both stages get
* the same ITUNE: the 1.6 kHz setting of stage 1, found here on its output.
* Noiseless CCVSs outside the IP read the currents at 1 V/A: v(nmid) is the
* output of stage 1 (I(IOUTP1) - I(IOUTN1)), v(nout) that of stage 2.
* Every op of the search must show a 10 Hz gain within 1 dB; the final op is
* checked against a settled transient (IDD, both vbp, both outputs). Prints
* each corner, the cascade's ratio to stage 1's, the 10 Hz gain, the slope
* from 16 to 64 kHz, the peaking and the headroom of the joined outputs.
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include cells/sinhcosh.spice

* supplies, EN and the host's ITUNE sources, as in the harness
vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vddl vddl 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
ven en 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vitset itset 0 dc 0
bitune1 vdd itune1 i = v(itset) * min(max(v(vdd), 0), 1)
bitune2 vdd itune2 i = v(itset) * min(max(v(vdd), 0), 1)

* stage 1 and its source
xdut vdd 0 en itune1 iin vcm ioutp1 ioutn1 perlog
iac 0 iin dc 0 ac 1
rs iin vcm 10meg
cs iin vcm 2p

* outputs of stage 1 joined into IIN of stage 2
vj1 ioutp1 iin2 0
vj2 iin2 ioutn1 0
hmid nmid 0 poly(2) vj1 vj2 0 1 -1

* stage 2 and its source network, kept
xdut2 vdd 0 en itune2 iin2 vcm2 ioutp ioutn perlog
rs2 iin2 vcm2 10meg
cs2 iin2 vcm2 2p

* load of stage 2, the next stage's mirror pair
vmp ioutp lp 0
xln lp lp 0 0 sg13_lv_nmos w=4u l=4u
vmn ln ioutn 0
xlp ln ln vddl vddl sg13_lv_pmos w=4u l=4u
hout nout 0 poly(2) vmp vmn 0 1 -1

* starting guesses for both PTATs, as in the harness
.nodeset v(xdut.vbp)={vdd-0.36} v(xdut.xbias.nb)=0.53 v(xdut.xbias.ne)=0.055 v(xdut.vbn)=0.16
+ v(xdut.xbias.xbn)=0.72 v(xdut.xbias.xnn)=0.68 v(xdut.xbias.su)={vdd} v(xdut.xbias.sus)={vdd}
+ v(xdut.vnn)=0.12 v(xdut.vpn)={vdd-0.32}
.nodeset v(xdut2.vbp)={vdd-0.36} v(xdut2.xbias.nb)=0.53 v(xdut2.xbias.ne)=0.055 v(xdut2.vbn)=0.16
+ v(xdut2.xbias.xbn)=0.72 v(xdut2.xbias.xnn)=0.68 v(xdut2.xbias.su)={vdd} v(xdut2.xbias.sus)={vdd}
+ v(xdut2.vnn)=0.12 v(xdut2.vpn)={vdd-0.32}

.control
set fc_target = 1600
set found = 0
set nbad = 0

* bracket the setting: fc of stage 1 at ITUNE 0 and 10 nA
set ia = 0
set ib = 10e-9
alter vitset dc = $ia
source records/cascade_meas.ctl
set fa = $fc1_hz
set ga = $g1_db
alter vitset dc = $ib
source records/cascade_meas.ctl
set fb = $fc1_hz
set gb = $g1_db
echo "search: ITUNE 0 gives $fa Hz ($ga dB at 10 Hz), 10 nA gives $fb Hz ($gb dB)"
let bad = ($fa lt 0) or ($fb lt 0) or (abs($ga) gt 1) or (abs($gb) gt 1)
if bad = 1
  set nbad = 1
end

* secant steps on fc of stage 1 (fc is linear in ITUNE)
if $nbad = 0
  set k = 0
  while $k < 5
    let iv = $ib + ($ia - $ib) * ($fc_target - $fb) / ($fa - $fb)
    set itry = "$&iv"
    alter vitset dc = $itry
    source records/cascade_meas.ctl
    echo "search: ITUNE $itry A gives $fc1_hz Hz ($g1_db dB at 10 Hz)"
    let bad = ($fc1_hz lt 0) or (abs($g1_db) gt 1)
    if bad = 1
      set nbad = 1
      break
    end
    let err = abs($fc1_hz / $fc_target - 1)
    if err < 0.003
      set found = 1
      break
    end
    set ia = $ib
    set fa = $fb
    set ib = $itry
    set fb = $fc1_hz
    let kk = $k + 1
    set k = "$&kk"
  end
end

* check the op of both stages against a settled transient
set op_ok = 0
if $found = 1
  echo "1.6 kHz setting of stage 1: ITUNE $itry A, both stages"
  set pu_ramp = 1
  source benches/power_up.ctl
  tran 1u 2m 0 1u
  meas tran itr avg i(vdd) from=1.7m to=2m
  meas tran vtr1 avg v(xdut.vbp) from=1.7m to=2m
  meas tran vtr2 avg v(xdut2.vbp) from=1.7m to=2m
  meas tran otr1 avg v(nmid) from=1.7m to=2m
  meas tran otr2 avg v(nout) from=1.7m to=2m
  set pu_ramp = 0
  source benches/power_up.ctl
  set itr_s = "$&itr"
  set vtr1_s = "$&vtr1"
  set vtr2_s = "$&vtr2"
  set otr1_s = "$&otr1"
  set otr2_s = "$&otr2"
  op
  let e1 = abs(i(vdd) / $itr_s - 1)
  let e2 = abs(v(xdut.vbp) - $vtr1_s)
  let e3 = abs(v(xdut2.vbp) - $vtr2_s)
  let e4 = abs(v(nmid) - $otr1_s)
  let e5 = abs(v(nout) - $otr2_s)
  echo "op against transient: IDD $&e1 (rel), vbp $&e2 V and $&e3 V, outputs $&e4 A and $&e5 A"

  * headroom of the joined outputs at rest: Q25's VCE and Mp2's VSD
  let vj = v(iin2)
  let vce = v(iin2) - v(xdut.vcp)
  let vsd = v(xdut.xsc.smp2) - v(iin2)
  set vj_s = "$&vj"
  set vce_s = "$&vce"
  set vsd_s = "$&vsd"
  if (e1 < 0.02) & (e2 < 0.7e-3) & (e3 < 0.7e-3) & (e4 < 1e-9) & (e5 < 1e-9)
    set op_ok = 1
  else
    echo "cascade: the op disagrees with the settled transient"
  end
else
  echo "cascade: no 1.6 kHz setting found (failed meas or dead op $nbad)"
end

* the response on the checked op
if $op_ok = 1
  source records/cascade_meas.ctl
  let bad = ($fc1_hz lt 0) or ($fc2_hz lt 0) or ($fcc_hz lt 0)
  if bad = 1
    echo "cascade: a corner was not found ($fc1_hz, $fc2_hz, $fcc_hz Hz)"
  else
    echo "10 Hz gain: stage 1 $g1_db dB, stage 2 $g2_db dB, cascade $gc_db dB"
    if abs($gc_db) > 1
      echo "cascade: the 10 Hz gain is wrong, the op is not the filter's rest"
    else
      let it = $itry * 1e9
      let f1 = $fc1_hz / 1000
      let f2 = $fc2_hz / 1000
      let fcc = $fcc_hz / 1000
      let ratio = $fcc_hz / $fc1_hz
      echo "itune_na = $&it"
      echo "fc1_khz = $&f1"
      echo "fc2_khz = $&f2"
      echo "fc_cascade_khz = $&fcc"
      echo "corner_ratio = $&ratio"
      echo "gain_10hz_db = $gc_db"
      echo "slope_db_dec = $slope"
      echo "peak_db = $peak"
      echo "iin2_rest_v = $vj_s"
      echo "ioutn1_vce_v = $vce_s"
      echo "ioutp1_vsd_v = $vsd_s"
    end
  end
end
.endc
.end
