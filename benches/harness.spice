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
* released). The PTAT generator also has a zero-current state, and the core
* has one in which the filter passes nothing (10 Hz gain -68 dB): without
* guesses some mismatch samples and corners found one of them, or no
* operating point. The nodes are set near their values at tt, 1.3 V, ITUNE
* 3 nA; every op that a figure uses is still checked against a settled
* transient.
* PTAT
.nodeset v(xdut.vbp)={vdd-0.36} v(xdut.xbias.nb)=0.53 v(xdut.xbias.ne)=0.055 v(xdut.vbn)=0.16
+ v(xdut.xbias.xbn)=0.72 v(xdut.xbias.xnn)=0.68 v(xdut.xbias.su)={vdd} v(xdut.xbias.sus)={vdd}
+ v(xdut.vnn)=0.12 v(xdut.vpn)={vdd-0.32}
* core
.nodeset v(iin)=0.79 v(vcm)=0.79 v(xdut.i2)=0.73 v(xdut.q)=0.73 v(xdut.s)=0.26 v(xdut.x)=0.30
+ v(xdut.id)=0.86 v(xdut.c12)=0.80 v(xdut.vc)=0.79 v(xdut.vcp)=0.18 v(xdut.s4)=0.18
+ v(xdut.xsplit.p)=0.80 v(xdut.xsplit.x)=0.23 v(xdut.xsplit.b5)=0.79 v(xdut.xsplit.c2)={vdd-0.34}
+ v(xdut.xsplit.n6)=0.17 v(xdut.xdiv.b16)=0.86 v(xdut.xdiv.c15a)={vdd-0.24}
+ v(xdut.xint.n1)=0.64 v(xdut.xint.n1r)=0.65 v(xdut.xint.b20)=0.64 v(xdut.xint.vbd)=0.79
+ v(xdut.xint.vr)=0.81 v(xdut.xint.ebc)=0.53 v(xdut.xint.nbc)={vdd-0.16} v(xdut.xint.nr)=0.20
+ v(xdut.xsc.vbd)=0.79 v(xdut.xsc.b23)=0.65 v(xdut.xsc.r4)=0.65 v(xdut.xsc.cm)={vdd-0.32}
+ v(xdut.xsc.cp)={vdd-0.32}
