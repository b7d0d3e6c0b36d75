*ng_script
* op_guess (R7): the last point of the transient just run becomes the starting
* guess (.nodeset, through the ns_* parameters of the harness) of the PTAT's
* and the core's main nodes, and the circuit is reset. A reset restores the
* netlist's source values and the run's temperature, so ITUNE is applied again
* from the shell variable itune_now (A); a caller that ran at another
* temperature sets it again itself (fc_search.ctl with fc_at27).
.control
let nlv = length(time) - 1
set nl = "$&nlv"
let gv = v(xdut.vbp)[$nl]
alterparam ns_vbp = $&gv
let gv = v(xdut.xbias.nb)[$nl]
alterparam ns_nb = $&gv
let gv = v(xdut.xbias.ne)[$nl]
alterparam ns_ne = $&gv
let gv = v(xdut.vbn)[$nl]
alterparam ns_vbn = $&gv
let gv = v(xdut.xbias.xbn)[$nl]
alterparam ns_xbn = $&gv
let gv = v(xdut.xbias.xnn)[$nl]
alterparam ns_xnn = $&gv
let gv = v(xdut.vpn)[$nl]
alterparam ns_vpn = $&gv
let gv = v(xdut.vnn)[$nl]
alterparam ns_vnn = $&gv
let gv = v(xdut.vc)[$nl]
alterparam ns_vc = $&gv
let gv = v(xdut.vcp)[$nl]
alterparam ns_vcp = $&gv
let gv = v(xdut.s4)[$nl]
alterparam ns_s4 = $&gv
let gv = v(xdut.s)[$nl]
alterparam ns_s = $&gv
let gv = v(iin)[$nl]
alterparam ns_iin = $&gv
let gv = v(vcm)[$nl]
alterparam ns_vcm = $&gv
let gv = v(xdut.q)[$nl]
alterparam ns_q = $&gv
let gv = v(xdut.id)[$nl]
alterparam ns_id = $&gv
let gv = v(xdut.c12)[$nl]
alterparam ns_c12 = $&gv
let gv = v(xdut.x)[$nl]
alterparam ns_x = $&gv
let gv = v(xdut.xsplit.x)[$nl]
alterparam ns_xs = $&gv
let gv = v(xdut.xsplit.p)[$nl]
alterparam ns_p = $&gv
let gv = v(xdut.xint.vr)[$nl]
alterparam ns_vr = $&gv
let gv = v(xdut.xint.n1)[$nl]
alterparam ns_n1 = $&gv
let gv = v(xdut.xint.n1r)[$nl]
alterparam ns_n1r = $&gv
let gv = v(xdut.xsc.r4)[$nl]
alterparam ns_r4 = $&gv
let gv = v(xdut.xsc.b23)[$nl]
alterparam ns_b23 = $&gv
let gv = v(xdut.xsc.cm)[$nl]
alterparam ns_cm = $&gv
let gv = v(xdut.xsc.cp)[$nl]
alterparam ns_cp = $&gv
reset
alter vitset dc = $itune_now
.endc
