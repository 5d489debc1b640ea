* Receiver at typical, DAC and trim codes on pins, 12-bit pattern at 10 Mb/s

.include cells/coils.spice
.include cells/receiver.spice

.param code=33 tank_code=6 tail_code=31 mute_level=0 prf_dbm=-60 vth_level=1.2 fcarrier=2.44e9
.param emf_peak={2*sqrt(100*1e-3*pwr(10, prf_dbm/10))}
.param bit_delay=39n enable_at=150n tstop=1.5u tmax=20p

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
* Each pin is pulled to the supply or to ground through 1 kohm, as the calibration logic on the
* same rail drives it. Grounded code sources made the transient stop with 'timestep too small'
* on their branch currents at a 2.48 GHz carrier.
Rc0_high vdd code0 {(floor(code/1)-2*floor(code/2)) > 0.5 ? 1k : 1e12}
Rc0_low code0 0 {(floor(code/1)-2*floor(code/2)) > 0.5 ? 1e12 : 1k}
Rc1_high vdd code1 {(floor(code/2)-2*floor(code/4)) > 0.5 ? 1k : 1e12}
Rc1_low code1 0 {(floor(code/2)-2*floor(code/4)) > 0.5 ? 1e12 : 1k}
Rc2_high vdd code2 {(floor(code/4)-2*floor(code/8)) > 0.5 ? 1k : 1e12}
Rc2_low code2 0 {(floor(code/4)-2*floor(code/8)) > 0.5 ? 1e12 : 1k}
Rc3_high vdd code3 {(floor(code/8)-2*floor(code/16)) > 0.5 ? 1k : 1e12}
Rc3_low code3 0 {(floor(code/8)-2*floor(code/16)) > 0.5 ? 1e12 : 1k}
Rc4_high vdd code4 {(floor(code/16)-2*floor(code/32)) > 0.5 ? 1k : 1e12}
Rc4_low code4 0 {(floor(code/16)-2*floor(code/32)) > 0.5 ? 1e12 : 1k}
Rc5_high vdd code5 {(floor(code/32)-2*floor(code/64)) > 0.5 ? 1k : 1e12}
Rc5_low code5 0 {(floor(code/32)-2*floor(code/64)) > 0.5 ? 1e12 : 1k}

* TANK AND TAIL TRIM CODES ON PINS, MUTE OPEN
Rk0_high vdd tank0 {(floor(tank_code/1)-2*floor(tank_code/2)) > 0.5 ? 1k : 1e12}
Rk0_low tank0 0 {(floor(tank_code/1)-2*floor(tank_code/2)) > 0.5 ? 1e12 : 1k}
Rk1_high vdd tank1 {(floor(tank_code/2)-2*floor(tank_code/4)) > 0.5 ? 1k : 1e12}
Rk1_low tank1 0 {(floor(tank_code/2)-2*floor(tank_code/4)) > 0.5 ? 1e12 : 1k}
Rk2_high vdd tank2 {(floor(tank_code/4)-2*floor(tank_code/8)) > 0.5 ? 1k : 1e12}
Rk2_low tank2 0 {(floor(tank_code/4)-2*floor(tank_code/8)) > 0.5 ? 1e12 : 1k}
Rk3_high vdd tank3 {(floor(tank_code/8)-2*floor(tank_code/16)) > 0.5 ? 1k : 1e12}
Rk3_low tank3 0 {(floor(tank_code/8)-2*floor(tank_code/16)) > 0.5 ? 1e12 : 1k}
Rt0_high vdd trim0 {(floor(tail_code/1)-2*floor(tail_code/2)) > 0.5 ? 1k : 1e12}
Rt0_low trim0 0 {(floor(tail_code/1)-2*floor(tail_code/2)) > 0.5 ? 1e12 : 1k}
Rt1_high vdd trim1 {(floor(tail_code/2)-2*floor(tail_code/4)) > 0.5 ? 1k : 1e12}
Rt1_low trim1 0 {(floor(tail_code/2)-2*floor(tail_code/4)) > 0.5 ? 1e12 : 1k}
Rt2_high vdd trim2 {(floor(tail_code/4)-2*floor(tail_code/8)) > 0.5 ? 1k : 1e12}
Rt2_low trim2 0 {(floor(tail_code/4)-2*floor(tail_code/8)) > 0.5 ? 1e12 : 1k}
Rt3_high vdd trim3 {(floor(tail_code/8)-2*floor(tail_code/16)) > 0.5 ? 1k : 1e12}
Rt3_low trim3 0 {(floor(tail_code/8)-2*floor(tail_code/16)) > 0.5 ? 1e12 : 1k}
Rt4_high vdd trim4 {(floor(tail_code/16)-2*floor(tail_code/32)) > 0.5 ? 1k : 1e12}
Rt4_low trim4 0 {(floor(tail_code/16)-2*floor(tail_code/32)) > 0.5 ? 1e12 : 1k}
Rt5_high vdd trim5 {(floor(tail_code/32)-2*floor(tail_code/64)) > 0.5 ? 1k : 1e12}
Rt5_low trim5 0 {(floor(tail_code/32)-2*floor(tail_code/64)) > 0.5 ? 1e12 : 1k}
Rmute_high vdd mute {mute_level > 0.5 ? 1k : 1e12}
Rmute_low mute 0 {mute_level > 0.5 ? 1e12 : 1k}

* RECEIVER AND ITS LOAD
Xrx ant vth iref ibias code0 code1 code2 code3 code4 code5 tank0 tank1 tank2 tank3
+ trim0 trim1 trim2 trim3 trim4 trim5 mute data qclk vdd 0 receiver
Xload data 0 0 vdd vdd data_b sky130_fd_sc_hd__inv_1

* BIT CLOCK FROM THE QUENCH
* Each qclk edge after enable_at, delayed by bit_delay so the bit's centre falls on the next start-up
* crossing, advances the count, and the count picks the bit. The bench uses no XSPICE, because its
* event loop reruns the receiver's hard operating point several times over.
Venable enable 0 pwl(0 0 {enable_at} 0 {enable_at+1n} {vdd})
Eclock clock_copy 0 qclk 0 1
Tdelay clock_copy 0 count_clock 0 Z0=1k TD={bit_delay}
Rdelay count_clock 0 1k
.include benches/count.inc

* PATTERN
* Count 0 is the idle bit before the pattern, counts 1 to 12 send 101110001100, and later counts are 0.
Bbit bit 0 V=pwl(v(count), -1,0, 0.5,0, 0.51,1, 1.5,1, 1.51,0, 2.5,0, 2.51,1, 5.5,1, 5.51,0, 8.5,0, 8.51,1, 10.5,1, 10.51,0, 100,0)
Renvelope bit envelope 1k
Cenvelope envelope 0 0.4p

* OOK SOURCE
* An EMF behind 50 ohm, gated by the envelope's 0.4 ns time constant (about 1 ns edges).
Bemf emf 0 V=v(envelope)*{emf_peak}*sin(6.283185307179586*{fcarrier}*time)
Rsource emf ant 50

* KLU runs the transient about a fifth faster than the default sparse solver, but it finds no operating
* point of the ring on its own, so the benches start it from the sparse solver's (benches/spice.py).
.option klu
* Only the vectors that the benches read are kept, which also shortens every step's bookkeeping.
.save v(qclk) v(data) v(envelope) v(xrx.det_out) v(xrx.rep_out) v(xrx.tapa) v(xrx.tail) v(ant) v(emf) v(sup) i(vsup) v(vthsrc) i(vvth)
.tran 20p {tstop} 0 {tmax}
.control
run
set wr_singlescale
set wr_vecnames
wrdata rx.dat v(qclk) v(data) v(envelope) v(xrx.det_out) v(xrx.rep_out) v(xrx.tapa) v(xrx.tail) v(ant) v(emf) v(sup) i(vsup) v(vthsrc) i(vvth)
.endc
.end
