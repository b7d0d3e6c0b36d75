perlog model THD: the thd bench's 120 nA tone, for the model's comparison (row model_thd)
* The rest and the first part of benches/thd.sp: rest to 2 ms, then 120 nA
* peak at 1 kHz to 8 ms, at the 1.6 kHz setting that fc_search.ctl finds.
* The model bench takes THD of v(nout) over the last four periods.
.include cells/perlog.spice
.include cells/splitter.spice
.include cells/divider.spice
.include cells/sinhcosh.spice
.include benches/harness.spice
bsig 0 ns i = (time>2m)*120n*sin(2*pi*1000*(time-2m))
.control
set fc_target = 1600
source benches/fc_search.ctl
if $fc_ok = 0
  echo "error: no 1.6 kHz setting; no figure"
  quit 1
end
alter vitset dc = $itune_set
save v(nout)
tran 0.5u 8m 0 2u
write model_thd.raw v(nout)
echo "itune_set = $itune_set"
echo "fc_found = $fc_found"
.endc
.end
