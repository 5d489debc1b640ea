* Detector and replica levels against bursts that grow like the oscillator, for the real-number model

* SUPPLIES AND THRESHOLD
Vdd vdd 0 {vdd}
Vfe vdd_fe 0 {vdd}
Vthsrc vthsrc 0 1.2
Rth vthsrc vth 1k

* TANK BURSTS
* Differential around VDD. benches/model.py writes the envelope source Bgrow: one burst every 80 ns,
* smallest first, each growing at the corner's fitted rate to its peak per side and then decaying
* at the tank's own rate.
Bp tp 0 v = v(vdd) + v(grow)*sin(2*pi*2.44e9*time)
Bn tn 0 v = v(vdd) - v(grow)*sin(2*pi*2.44e9*time)
Rp tp inp 25
Rn tn inn 25

* DETECTOR AND REPLICA
Xdet inp inn vth dout vdd_fe 0 det
Xrep vth rout vdd_fe 0 rep

.save v(dout) v(rout)
.meas tran baseline_mv find par('1000*(v(dout)-v(rout))') at=45n
