SRO core alone, free-running tank frequency and amplitude
.include cells/coils.spice

* SUPPLY AND TAIL MIRROR
* 200 uA into a one-eighth diode gives the 1.6 mA peak tail of the quench buffer at tt.
Vsup vdd 0 {vdd}
Ibias vdd tail 200u
XMD tail tail 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.3 ad=4.35 as=4.35 pd=30.58 ps=30.58

* TRIM CODE 8, THE MIDDLE OF THE RANGE
Vtank0 tank0 0 0
Vtank1 tank1 0 0
Vtank2 tank2 0 0
Vtank3 tank3 0 {vdd}

* CORE WITH TANK COILS AND STAND-IN LOADS
Xs outp outn tail tank0 tank1 tank2 tank3 0 sro
Xtank outp outn vdd coil_tank
Cload_p outp 0 60f
Cload_n outn 0 60f

* START KICK
Ikick outn outp pulse(0 100u 0.2n 0.1n 0.1n 0.5n 1)

.control
save outp outn
tran 2p 24n 14n
meas tran t_first when v(outp)=v(outn) rise=1 from=20n
meas tran t_last when v(outp)=v(outn) rise=9 from=20n
let period = (t_last - t_first)/8
let f_ghz = 1e-9/period
let swing = v(outp) - v(outn)
meas tran swing_hi max swing from=20n to=24n
meas tran swing_lo min swing from=20n to=24n
let amp_v = (swing_hi - swing_lo)/2
if period > 0
  echo "f_ghz = $&f_ghz"
  echo "amp_v = $&amp_v"
else
  echo "no oscillation found"
end
.endc
.end
