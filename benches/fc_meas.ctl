*ng_script
* fc_meas: the .ac -3 dB corner of v(nout) against its 10 Hz gain, at the
* present settings (the sweep runs its own op). A failed meas keeps its old
* value, so the corner is preset to -1 in the sweep's plot and checked.
* Out: shell variable fc_hz (Hz), -1 when the corner was not found.
.control
ac dec 40 10 1meg
let fce = -1
meas ac g0 find vdb(nout) at=10
let g3 = g0 - 3
meas ac fce when vdb(nout)=g3 fall=1
set fc_hz = "$&fce"
.endc
