* PERLOG top
.subckt perlog vdd vss en itune iin vcm ioutp ioutn
xbias vdd vss en itune vbp vbn vpn vnn enb ptat
xsplit vdd vss vbp vbn iin vcm i2 q s splitter
xdiv vdd vss vpn vnn id i2 q vc c12 x s divider
xint vdd vss vbp vbn enb vc vcp s4 npg integrator
xsc vdd vss vbp vbn enb npg vcp s4 vc id iin ioutp ioutn c12 x sinhcosh
.ends perlog
