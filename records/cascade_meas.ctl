*ng_script
* cascade_meas: .ac of the cascade at the present settings (the sweep runs
* its own op). Each -3 dB corner is taken against its own 10 Hz gain. A failed
* meas keeps its old value, so every corner is preset to -1 and checked.
* Out: shell variables fc1_hz, fc2_hz, fcc_hz (stage 1, stage 2, cascade;
* -1 when not found), g1_db, g2_db, gc_db (10 Hz gains), slope (dB a decade,
* 16 to 64 kHz) and peak (dB above the 10 Hz gain).
.control
ac dec 40 10 1meg
let h1 = vdb(nmid)
let h2 = vdb(nout) - vdb(nmid)
let hc = vdb(nout)

* stage 1
let f1 = -1
meas ac g1 find h1 at=10
let t1 = g1 - 3
meas ac f1 when h1=t1 fall=1

* stage 2 on the output of stage 1
let f2 = -1
meas ac g2 find h2 at=10
let t2 = g2 - 3
meas ac f2 when h2=t2 fall=1

* the cascade
let fcx = -1
meas ac gc find hc at=10
let tc = gc - 3
meas ac fcx when hc=tc fall=1
meas ac ga find hc at=16e3
meas ac gb find hc at=64e3
meas ac gmax max hc
let sl = (ga - gb) / log10(4)
let pk = gmax - gc

set fc1_hz = "$&f1"
set fc2_hz = "$&f2"
set fcc_hz = "$&fcx"
set g1_db = "$&g1"
set g2_db = "$&g2"
set gc_db = "$&gc"
set slope = "$&sl"
set peak = "$&pk"
.endc
