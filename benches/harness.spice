* harness: PERLOG as the specification connects it (included by every bench)
* Source (R3): the signal current comes from VSS into IIN (the bench's own
* source, named bsig or isig, through the ammeter vsig), and only the host's
* 10 Mohm with 2 pF returns IIN to VCM. iac is the .ac/.noise input (ac 1).
* Load: IOUTP into a diode-connected sg13_lv_nmos, IOUTN from a diode-connected
* sg13_lv_pmos (the next stage's complementary mirror pair), each through a
* 0 V ammeter; the load's own supply vddl is not counted in IDD.
* Output (R6): a noiseless CCVS outside the IP, v(nout) = I(IOUTP) - I(IOUTN) at 1 V/A.
* ITUNE: the host's source hangs from the IP's supply, so IDD includes it; it
* delivers the value set on vitset (in volts for amperes) once the supply is
* above 1 V and scales down with the supply below that, as a host's source on
* the same supply would (an ideal 100 nA forced at 0 V supply left the
* transient's first point without a solution).
* Solver: KLU ([spice] options). On the whole filter (about 720 npn13G2) a
* 1.5 ms settling transient at tt took 24 s under KLU against 219 s under
* Sparse 1.3, with the same fc to 1e-5, and the block benches' dc sweeps took
* half the time. Sparse 1.3 stays, switched by the aliases solver_sparse and
* solver_klu, for .noise, which ngspice refuses under KLU, and for the fc
* search (fc_search.ctl), whose first op under KLU ended in the dead state in
* an offset sample at tt; the two leaf benches set it for their dc sweeps.
* Supply, load supply and EN sit flat at the supply; a bench that needs a
* power-up ramps them with power_up.ctl.
vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vddl vddl 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
ven en 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vitset itset 0 dc 0
bitune vdd itune i = v(itset) * min(max(v(vdd), 0), 1)
xdut vdd 0 en itune iin vcm ioutp ioutn perlog
vsig ns iin 0
iac 0 iin dc 0 ac 1
rs iin vcm 10meg
cs iin vcm 2p
vmp ioutp lp 0
xln lp lp 0 0 sg13_lv_nmos w=4u l=4u
vmn ln ioutn 0
xlp ln ln vddl vddl sg13_lv_pmos w=4u l=4u
hout nout 0 poly(2) vmp vmn 0 1 -1
* Starting guesses for ngspice's op (held for the first iterations, then
* released): the nets of a settled transient (make nodeset). With the PTAT's
* nets alone, gmin stepping fails at slow_cold from ITUNE 30 to 40 nA up,
* where Q15a carries 2 Iout1, and the transient op that follows leaves the
* supply ramp engaged (W4). Every op that a figure uses is still checked
* against a settled transient.
.include benches/nodeset.spice
