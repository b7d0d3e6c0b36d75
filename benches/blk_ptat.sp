ptat block bench: start-up after a 10 us ramp, unit currents, ITUNE steps, EN low and back
* Cell: cells/ptat.spice. Loads as the plan counts them: 20 PMOS units on vbp,
* 4 on vpn, 10 NMOS units on vbn, 4 on vnn, drains at mid-rail; one of each
* group is a probe read through a 0 V ammeter, and one NMOS unit on vbn and
* one on vnn are second probes with the drain at 0.25 V. The block's supply
* goes through its own ammeter (vblk); ITUNE comes from a current source on
* vdd, outside it.
* Models, corner and {vdd} come from signoff. The deck sets no .temp or
* supply value, because its own would override the corner's.
* Time plan: 0-10 us supply ramp with en tied to it; settled by 400 us (ITUNE 0);
* ITUNE 3.3, 10, 30, 100 nA for 200 us each from 400 us; en low 1.400 ms to
* 1.600 ms (1 us edges); en back up, run to 2.0 ms.
* Prints (name = value, each only when its measurement succeeded):
*   ip_na       IP, PMOS unit probe on vbp, ITUNE 0, 380-400 us average
*   ipn_na      IP, NMOS unit probe on vbn (drain at mid-rail); ipn_lo_na with
*               the drain at 0.25 V
*   in0_na      In at ITUNE 0, PMOS probe on vpn; in0_over_ip = in0_na/ip_na
*   inn0_na     In at ITUNE 0, NMOS probe on vnn; inn0_lo_na at 0.25 V
*   in_100_na   In at ITUNE 100 nA (vpn probe); inn_100_na on vnn
*   ictl_err_pct   worst of (In - In0)/Ictl - 1 at 3.3, 10, 30, 100 nA (vpn)
*   ictl_n_err_pct the same at 100 nA through the vnn probe
*   idd_na      block supply current (vblk), ITUNE 0; the host's ITUNE and the
*               loads draw from vdd outside it
*   start_us    from the start of the ramp until IP stays within 2 % of ip_na
*   off_idd_na  block supply current with en low (ITUNE 100 nA still flowing
*               into the pin from the host)
*   en_start_us from en rising until IP stays within 2 % of ip_na
.include ../cells/ptat.spice
.options method=gear reltol=1e-4

* supply: 10 us ramp; the block draws through vblk
vsup vdd 0 pwl(0 0 10u {vdd})
vblk vdd vddb 0
* en tied to the supply, then low from 1.400 to 1.600 ms
ven  en 0 pwl(0 0 10u {vdd} 1400u {vdd} 1401u 0 1600u 0 1601u {vdd})
* host's tuning current from vdd (1 us edges)
iit  vdd itune pwl(0 0 400u 0 401u 3.3n 600u 3.3n 601u 10n 800u 10n 801u 30n
+ 1000u 30n 1001u 100n 2000u 100n)

xdut vddb 0 en itune vbp vbn vpn vnn enb ptat

* mid-rail for the load drains (bench only)
emid mid 0 vdd 0 0.5
* consumer loads (m copies: bench loads, not matched devices)
xlp  mid vbp vdd vdd sg13_lv_pmos w=2u l=10u m=19
xlpn mid vpn vdd vdd sg13_lv_pmos w=2u l=10u m=3
xln  mid vbn 0 0 sg13_lv_nmos w=2u l=10u m=8
xlnn mid vnn 0 0 sg13_lv_nmos w=2u l=10u m=2
* probes: one unit of each group through a 0 V ammeter to mid-rail
xprp  dpp vbp vdd vdd sg13_lv_pmos w=2u l=10u
vprp  dpp mid 0
xprpn dppn vpn vdd vdd sg13_lv_pmos w=2u l=10u
vprpn dppn mid 0
xprn  dpn vbn 0 0 sg13_lv_nmos w=2u l=10u
vprn  mid dpn 0
xprnn dpnn vnn 0 0 sg13_lv_nmos w=2u l=10u
vprnn mid dpnn 0
* NMOS probes with the drain at 0.25 V, as a tail under an emitter follower
* sits (an NMOS unit's current moves about 3.6 % per 100 mV of VDS)
vlow  low 0 0.25
xprnl  dpnl vbn 0 0 sg13_lv_nmos w=2u l=10u
vprnl  low dpnl 0
xprnnl dpnnl vnn 0 0 sg13_lv_nmos w=2u l=10u
vprnnl low dpnnl 0
* enb drives one discharge switch gate elsewhere
xlenb 0 enb 0 0 sg13_lv_nmos w=1u l=0.13u

.control
save i(vprp) i(vprpn) i(vprn) i(vprnn) i(vprnl) i(vprnnl) i(vblk)
tran 0.5u 2000u
* nothing is printed unless the transient reached its end: a meas avg over a
* window past the end returns 0 without failing
let tend = time[length(time)-1]
if tend < 1999u
  echo "error: transient stopped at $&tend s; no figures"
  quit 1
end
* sentinels: a failed meas keeps the old value, so each one is checked
let bad = -1e30
let ipf = bad
let ipnf = bad
let ipnlf = bad
let innlf = bad
let in0f = bad
let inn0f = bad
let in3 = bad
let in10 = bad
let in30 = bad
let in100 = bad
let inn100 = bad
let iddf = bad
let ioff = bad
let tlo = bad
let thi = bad
let telo = bad
let tehi = bad
meas tran ipf    avg i(vprp)  from=380u  to=400u
meas tran ipnf   avg i(vprn)  from=380u  to=400u
meas tran ipnlf  avg i(vprnl) from=380u to=400u
meas tran in0f   avg i(vprpn) from=380u  to=400u
meas tran inn0f  avg i(vprnn) from=380u  to=400u
meas tran innlf  avg i(vprnnl) from=380u to=400u
meas tran iddf   avg i(vblk)  from=380u  to=400u
meas tran in3    avg i(vprpn) from=580u  to=600u
meas tran in10   avg i(vprpn) from=780u  to=800u
meas tran in30   avg i(vprpn) from=980u  to=1000u
meas tran in100  avg i(vprpn) from=1380u to=1400u
meas tran inn100 avg i(vprnn) from=1380u to=1400u
meas tran ioff   avg i(vblk)  from=1580u to=1600u
* start: last time IP leaves the +-2 % band of its settled value, inside the
* 400 us window after the ramp starts and after en rises; a start later than
* 300 us into its window is not shown settled and is not printed
if ipf > 1n
  let lo = 0.98*ipf
  let hi = 1.02*ipf
  meas tran tlo  when i(vprp)=$&lo cross=last from=0     to=400u
  meas tran thi  when i(vprp)=$&hi cross=last from=0     to=400u
  meas tran telo when i(vprp)=$&lo cross=last from=1600u to=2000u
  meas tran tehi when i(vprp)=$&hi cross=last from=1600u to=2000u
end
echo "--- ptat block bench results"
if ipf > 0
  let ip_na = ipf*1e9
  echo "ip_na = $&ip_na"
end
if ipnf > 0
  let ipn_na = ipnf*1e9
  echo "ipn_na = $&ipn_na"
end
if ipnlf > 0
  let ipn_lo_na = ipnlf*1e9
  echo "ipn_lo_na = $&ipn_lo_na"
end
if in0f > 0
  let in0_na = in0f*1e9
  echo "in0_na = $&in0_na"
  if ipf > 0
    let ratio = in0f/ipf
    echo "in0_over_ip = $&ratio"
  end
end
if inn0f > 0
  let inn0_na = inn0f*1e9
  echo "inn0_na = $&inn0_na"
end
if innlf > 0
  let inn0_lo_na = innlf*1e9
  echo "inn0_lo_na = $&inn0_lo_na"
end
if in100 > 0
  let in_100_na = in100*1e9
  echo "in_100_na = $&in_100_na"
end
if inn100 > 0
  let inn_100_na = inn100*1e9
  echo "inn_100_na = $&inn_100_na"
end
* In - In0 against Ictl at 3.3, 10, 30 and 100 nA (vpn probe); the worst
if in0f > 0 & in3 > 0 & in10 > 0 & in30 > 0 & in100 > 0
  let e1 = 100*((in3-in0f)/3.3n-1)
  let e2 = 100*((in10-in0f)/10n-1)
  let e3 = 100*((in30-in0f)/30n-1)
  let e4 = 100*((in100-in0f)/100n-1)
  let ew = e1
  if abs(e2) > abs(ew)
    let ew = e2
  end
  if abs(e3) > abs(ew)
    let ew = e3
  end
  if abs(e4) > abs(ew)
    let ew = e4
  end
  echo "ictl_err_pct = $&ew"
end
* NMOS side: (In - In0) at 100 nA against Ictl through the vnn probe
if inn0f > 0 & inn100 > 0
  let en4 = 100*((inn100-inn0f)/100n-1)
  echo "ictl_n_err_pct = $&en4"
end
if iddf > 0
  let idd_na = iddf*1e9
  echo "idd_na = $&idd_na"
end
if tlo > 0 & tlo < 300u
  let ts = tlo
  if thi > ts
    let ts = thi
  end
  if ts < 300u
    let start_us = ts*1e6
    echo "start_us = $&start_us"
  end
end
if ioff > bad
  let off_idd_na = ioff*1e9
  echo "off_idd_na = $&off_idd_na"
end
if telo > 1600u & telo < 1900u
  let ts = telo
  if tehi > ts
    let ts = tehi
  end
  if ts < 1900u
    let en_start_us = (ts-1600u)*1e6
    echo "en_start_us = $&en_start_us"
  end
end
.endc
.end
