perlog iq: quiescent supply current at fc 1.6 kHz (row quiescent_current)
* Zero input, settled transient from power-up; IDD counts the ITUNE current
* (the host's source hangs from the IP's supply) and not the load's supply.
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include cells/sinhcosh.spice
.include benches/harness.spice
bsig 0 ns i = 0
.control
set fc_target = 1600
source benches/fc_search.ctl
if $fc_ok = 1
  alter vitset dc = $itune_set
  tran 1u 2m 0 1u
  meas tran itr avg i(vdd) from=1.6m to=2m
  let iua = -itr * 1e6
  echo "idd_ua = $&iua"
end
.endc
.end
