* Comparator offset with the detector and replica followers

* SUPPLIES AND THRESHOLDS
* The replica sits at 1.2 V and the detector threshold ramps slowly through
* the point where 0.95 of it equals 1.2 V, one decision every 50 ns.
Vdd vdd 0 {vdd}
Vthr vthrsrc 0 1.2
Rthr vthrsrc vthr 1k
Vthd vthdsrc 0 pwl(0 1.2511 200n 1.2511 5.2u 1.2937)
Rthd vthdsrc vthd 1k

* QUIET TANK
Rp vdd inp 25
Rn vdd inn 25

* DETECTOR, REPLICA AND COMPARATOR
Xdet inp inn vthd dout vdd 0 det
Xrep vthr rout vdd 0 rep
Vclk clksrc 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
Rclk clksrc clk 100
Xcomp dout rout clk data vdd 0 comp
XCload data 0 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1

* The measures read these two differences. Named here, they are saved for the run that the control
* section starts, which saves only the listed vectors.
Bdiff diff 0 V=v(dout)-v(rout)
Bgap gap 0 V=0.95*v(vthd)-v(vthr)
.save v(dout) v(rout) v(data) v(vthd) v(vthr) v(diff) v(gap)
.tran 50p 5.2u

* FOLLOWER GAIN, SAMPLED 5 NS BEFORE A CLOCK EDGE
.meas tran d1 find v(diff) at=0.52u
.meas tran d2 find v(diff) at=4.52u
.meas tran g1 find v(gap) at=0.52u
.meas tran g2 find v(gap) at=4.52u
.meas tran follower_gain param='(d2-d1)/(g2-g1)'

* FIRST DECISION OF A 1
.meas tran gflip find v(gap) when v(data)={vdd/2} rise=1 td=300n
.meas tran offset_mv param='1000*follower_gain*gflip'

* The last figure is read at 4.52 us, so the run ends there once a 1 has been decided. A run that has
* not decided one by then goes on to the end of the ramp as before.
.control
stop when time > 4.53e-6 when v(data) > 0.9
run
quit
.endc
.end
