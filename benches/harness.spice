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
* The supply ramps in 10 us in a transient (EN follows it); op and .ac take the dc value.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vddl vddl 0 dc {vdd} pwl(0 0 10u {vdd})
ven en 0 dc {vdd} pwl(0 0 10u {vdd})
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
* released): the PTAT generator also has a zero-current state, and without
* them some mismatch samples and corners found no operating point. The
* defaults are near tt; op_check.ctl and fc_search.ctl replace them with the
* last point of a settled transient (alterparam, reset). Every op that a
* figure uses is still checked against a settled transient.
.param ns_vbp={vdd-0.36} ns_nb=0.53 ns_ne=0.055 ns_vbn=0.16
+ ns_xbn=0.72 ns_xnn=0.68 ns_vpn={vdd-0.32} ns_vnn=0.12
+ ns_vc=0.85 ns_vcp=0.2 ns_s4=0.2 ns_s=0.26
+ ns_iin=0.84 ns_vcm=0.84 ns_q=0.8 ns_id=0.86
+ ns_c12=0.8 ns_x=0.3 ns_xs=0.26 ns_p=0.83
+ ns_vr=0.85 ns_n1=0.55 ns_n1r=0.55 ns_r4=0.77
+ ns_b23=0.77 ns_cm={vdd-0.33} ns_cp={vdd-0.33}
.nodeset v(xdut.vbp)={ns_vbp} v(xdut.xbias.nb)={ns_nb} v(xdut.xbias.ne)={ns_ne} v(xdut.vbn)={ns_vbn}
+ v(xdut.xbias.xbn)={ns_xbn} v(xdut.xbias.xnn)={ns_xnn} v(xdut.vpn)={ns_vpn} v(xdut.vnn)={ns_vnn}
+ v(xdut.vc)={ns_vc} v(xdut.vcp)={ns_vcp} v(xdut.s4)={ns_s4} v(xdut.s)={ns_s}
+ v(iin)={ns_iin} v(vcm)={ns_vcm} v(xdut.q)={ns_q} v(xdut.id)={ns_id}
+ v(xdut.c12)={ns_c12} v(xdut.x)={ns_x} v(xdut.xsplit.x)={ns_xs} v(xdut.xsplit.p)={ns_p}
+ v(xdut.xint.vr)={ns_vr} v(xdut.xint.n1)={ns_n1} v(xdut.xint.n1r)={ns_n1r} v(xdut.xsc.r4)={ns_r4}
+ v(xdut.xsc.b23)={ns_b23} v(xdut.xsc.cm)={ns_cm} v(xdut.xsc.cp)={ns_cp}
