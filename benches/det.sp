* Detector and replica levels against a gated 2.44 GHz burst

* SUPPLIES AND THRESHOLD
Vdd vdd 0 {vdd}
Vfe vdd_fe 0 {vdd}
Vthsrc vthsrc 0 1.2
Rth vthsrc vth 1k

* TANK BURSTS
* Differential around VDD, 10 ns with 1 ns edges, one every 100 ns at
* 5, 50, 100, 200 and 400 mV per side. A sixth burst grows like the
* oscillator, with a 1.9 ns time constant to 400 mV at the end of the
* on-phase, and then decays with the tank's 1.3 ns.
Venv env 0 pwl(0 0 100n 0 101n 5m 109n 5m 110n 0
+ 200n 0 201n 50m 209n 50m 210n 0
+ 300n 0 301n 100m 309n 100m 310n 0
+ 400n 0 401n 200m 409n 200m 410n 0
+ 500n 0 501n 400m 509n 400m 510n 0)
Bgrow grow 0 v = (time > 590n && time < 610n) ? 0.4*exp((time-610n)/1.9n) : ((time >= 610n && time < 640n) ? 0.4*exp(-(time-610n)/1.3n) : 0)
Bp tp 0 v = v(vdd) + (v(env) + v(grow))*sin(2*pi*2.44e9*time)
Bn tn 0 v = v(vdd) - (v(env) + v(grow))*sin(2*pi*2.44e9*time)
Rp tp inp 25
Rn tn inn 25

* DETECTOR, REPLICA AND COMPARATOR
Xdet inp inn vth dout vdd_fe 0 det
Xrep vth rout vdd_fe 0 rep
Vclk clksrc 0 pulse(0 {vdd} 110.5n 1n 1n 49n 100n)
Rclk clksrc clk 100
Xcomp dout rout clk data vdd 0 comp
XCload data 0 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1

.save v(dout) v(rout) v(data) i(Vfe)
.tran 10p 710n 0 10p

* REST
.meas tran baseline_mv find par('1000*(v(dout)-v(rout))') at=95n
.meas tran out_rest_v find v(dout) at=95n
.meas tran idd_ua avg par('-1e6*i(Vfe)') from=20n to=95n

* LEVELS, FROM 5 NS BEFORE THE BURST TO THE CLOCK EDGE 11 NS AFTER ITS START
.meas tran b1 find par('v(dout)-v(rout)') at=95n
.meas tran e1 find par('v(dout)-v(rout)') at=111n
.meas tran b2 find par('v(dout)-v(rout)') at=195n
.meas tran e2 find par('v(dout)-v(rout)') at=211n
.meas tran b3 find par('v(dout)-v(rout)') at=295n
.meas tran e3 find par('v(dout)-v(rout)') at=311n
.meas tran b4 find par('v(dout)-v(rout)') at=395n
.meas tran e4 find par('v(dout)-v(rout)') at=411n
.meas tran b5 find par('v(dout)-v(rout)') at=495n
.meas tran e5 find par('v(dout)-v(rout)') at=511n
.meas tran r5 find par('v(dout)-v(rout)') at=590n
.meas tran b6 find par('v(dout)-v(rout)') at=595n
.meas tran e6 find par('v(dout)-v(rout)') at=611n
.meas tran r6 find par('v(dout)-v(rout)') at=690n
.meas tran level_5_mv param='1000*(e1-b1)'
.meas tran level_50_mv param='1000*(e2-b2)'
.meas tran level_100_mv param='1000*(e3-b3)'
.meas tran level_200_mv param='1000*(e4-b4)'
.meas tran level_400_mv param='1000*(e5-b5)'
.meas tran level_grow_mv param='1000*(e6-b6)'

* RECOVERY, 80 NS AFTER THE LARGEST BURSTS
.meas tran residual_mv param='1000*(r5-b5)'
.meas tran residual_grow_mv param='1000*(r6-b6)'

* DECISIONS, 40 NS AFTER EACH CLOCK EDGE
.meas tran q1 find v(data) at=150n
.meas tran q2 find v(data) at=250n
.meas tran q3 find v(data) at=350n
.meas tran q4 find v(data) at=450n
.meas tran q5 find v(data) at=550n
.meas tran q6 find v(data) at=650n
.meas tran bit_5 param='q1 > vdd/2 ? 1 : 0'
.meas tran bit_50 param='q2 > vdd/2 ? 1 : 0'
.meas tran bit_100 param='q3 > vdd/2 ? 1 : 0'
.meas tran bit_200 param='q4 > vdd/2 ? 1 : 0'
.meas tran bit_400 param='q5 > vdd/2 ? 1 : 0'
.meas tran bit_grow param='q6 > vdd/2 ? 1 : 0'
.end
