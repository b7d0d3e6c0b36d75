rc_corner: first-order RC low-pass with a known corner (input of tests/test_measure.py)
* R = 100 kohm, C = 1 nF: fc = 1 / (2 pi R C) = 1591.549 Hz
* 1 kHz, 1 V peak tone: at out 1 / sqrt(1 + (1000/1591.549)^2) = 0.84668 V peak
* noise at out is R's 4kTR shaped by the same pole; over all frequencies it is
* kT/C, sqrt(kT/C) = 2.0357 uV at 27 C (the .noise sweep covers 0.01 Hz to
* 100 MHz, so less than 0.002% of it is missed)
v1 in 0 dc 0 ac 1 sin(0 1 1k)
r1 in out 100k
c1 out 0 1n
.ac dec 20 10 1meg
* tstep 2 us: 500 points a period of the tone; 10 periods, the 0.1 ms RC
* start-up transient gone long before the last 5
.tran 2u 10m
.noise v(out) v1 dec 20 0.01 100meg
.end
