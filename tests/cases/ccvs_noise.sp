ccvs_noise: the output of the benches' CCVS read by .noise (input of tests/test_measure.py, R6)
* Two 10 Mohm resistors, each shorted through one of the two ammeters that the
* harness uses for IOUTP and IOUTN; hout is the harness's noiseless CCVS,
* v(nout) = i(vmp) - i(vmn) at 1 V/A. The two currents are uncorrelated, so
* the density at nout is sqrt(2 * 4kT/R) = 57.6 fA/rtHz at 27 C; one ammeter
* missed would read 3 dB low.
vin in 0 dc 0 ac 1
rin in 0 1k
r1 n1 0 10meg
vmp 0 n1 0
r2 n2 0 10meg
vmn 0 n2 0
hout nout 0 poly(2) vmp vmn 0 1 -1
.noise v(nout) vin lin 80 100 8k
.end
