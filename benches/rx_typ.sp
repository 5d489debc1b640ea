* Receiver at typical, DAC code on pins, 12-bit pattern at 10 Mb/s

.include cells/coils.spice
.include cells/receiver.spice

.param code=27 prf_dbm=-60 vth_level=1.2 fcarrier=2.44e9
.param emf_peak={2*sqrt(100*1e-3*pwr(10, prf_dbm/10))}
.param bit_delay=39n enable_at=150n tstop=1.5u

* SUPPLY
Vsup sup 0 {vdd}
Rsup sup vdd 0.5

* REFERENCE CURRENTS AND THRESHOLD
Iring vdd iref 20u
Rring vdd iref 1Meg
Ilna vdd ibias 100u
Rlna vdd ibias 1Meg
Vvth vthsrc 0 {vth_level}
Rvth vthsrc vth 1k

* DAC CODE ON PINS
Vc0 c0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vc5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Rc0 c0 code0 1k
Rc1 c1 code1 1k
Rc2 c2 code2 1k
Rc3 c3 code3 1k
Rc4 c4 code4 1k
Rc5 c5 code5 1k

* RECEIVER AND ITS LOAD
Xrx ant vth iref ibias code0 code1 code2 code3 code4 code5 data qclk vdd 0 receiver
Xload data 0 0 vdd vdd data_b sky130_fd_sc_hd__inv_1

* BIT CLOCK FROM THE QUENCH
* Each bit is launched bit_delay after a qclk edge, so its centre falls on the next start-up crossing.
Aqclk [qclk] [qclk_d] to_digital
Venable enable 0 pwl(0 0 {enable_at} 0 {enable_at+1n} {vdd})
Aenable [enable] [enable_d] to_digital
Agate [qclk_d enable_d] shift_clk gate
.model to_digital adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd})
.model gate d_and(rise_delay=0.1n fall_delay=0.1n)

* PATTERN REGISTER
* A circular register, shifted once a quench after enable_at. Stage 0 is sent; stages 1 to 12 hold 101110001100.
Ap0 p1 shift_clk null null p0 p0_b bit0
Ap1 p2 shift_clk null null p1 p1_b bit1
Ap2 p3 shift_clk null null p2 p2_b bit0
Ap3 p4 shift_clk null null p3 p3_b bit1
Ap4 p5 shift_clk null null p4 p4_b bit1
Ap5 p6 shift_clk null null p5 p5_b bit1
Ap6 p7 shift_clk null null p6 p6_b bit0
Ap7 p8 shift_clk null null p7 p7_b bit0
Ap8 p9 shift_clk null null p8 p8_b bit0
Ap9 p10 shift_clk null null p9 p9_b bit1
Ap10 p11 shift_clk null null p10 p10_b bit1
Ap11 p12 shift_clk null null p11 p11_b bit0
Ap12 p13 shift_clk null null p12 p12_b bit0
Ap13 p0 shift_clk null null p13 p13_b bit0
.model bit0 d_dff(clk_delay={bit_delay} ic=0 rise_delay=0.1n fall_delay=0.1n)
.model bit1 d_dff(clk_delay={bit_delay} ic=1 rise_delay=0.1n fall_delay=0.1n)

* OOK SOURCE
* An EMF behind 50 ohm, gated with 1 ns edges.
Aenvelope [p0] [envelope] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
Bemf emf 0 V=v(envelope)*{emf_peak}*sin(6.283185307179586*{fcarrier}*time)
Rsource emf ant 50

* KLU: the sparse solver's operating point fails on the whole receiver and falls back to a slow transient one.
.option klu
.tran 20p {tstop} 0 20p
.control
run
set wr_singlescale
set wr_vecnames
wrdata rx.dat v(qclk) v(data) v(envelope) v(xrx.det_out) v(xrx.rep_out) v(xrx.tapa) v(xrx.tail) v(ant) v(emf) v(sup) i(vsup) v(vthsrc) i(vvth)
.endc
.end
