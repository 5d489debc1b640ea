* Front-end transfer and noise for the real-number model, LNA and oscillator with the tail held below start-up

.include cells/coils.spice

.param tail_current=20u vth_level=1.2 tank_code=7

* SUPPLY, REFERENCE AND THRESHOLD
Vdd vdd 0 {vdd}
Ilna vdd ibias 100u
Rlna vdd ibias 1Meg
Vvth vthsrc 0 {vth_level}
Rvth vthsrc vth 1k

* ANTENNA
* The source resistance is held at 290 K, the reference of a noise figure, whatever the corner.
* benches/model.py sets source_dtemp to 16.85 C less the corner's temperature. An instance temp= on
* a resistor reads 27 C high in this ngspice (temp=16.85 gave the noise of 317 K).
Vrf emf 0 dc 0 ac 1
Rsource emf ant 50 dtemp={source_dtemp}
Xlg ant rfin coil_gate
Xls src 0 coil_degen
Xlna rfin src tankp tankn ibias 0 vdd 0 lna

* TANK AT ITS TRIM CODE, OSCILLATOR, DETECTOR AND REPLICA
Xtank tankp tankn vdd coil_tank
Xsro tankp tankn tail tank0 tank1 tank2 tank3 0 sro
Vk0 tank0 0 {(floor(tank_code/1)-2*floor(tank_code/2))*vdd}
Vk1 tank1 0 {(floor(tank_code/2)-2*floor(tank_code/4))*vdd}
Vk2 tank2 0 {(floor(tank_code/4)-2*floor(tank_code/8))*vdd}
Vk3 tank3 0 {(floor(tank_code/8)-2*floor(tank_code/16))*vdd}
Xdet tankp tankn vth det_out vdd 0 det
Xrep vth rep_out vdd 0 rep

* TAIL BIAS
* The qbuf mirror diode of sens.sp (an eighth of the sro tail), held at a fixed current well below
* start-up at every corner, so the tank decays and its response is resolved by the sweep.
Itail vdd tail {tail_current}
XMdiode tail tail 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.3 ad=4.35 as=4.35 pd=30.58 ps=30.58

.control
op
noise v(tankp, tankn) vrf lin 2801 1.8g 3.2g
setplot noise1
wrdata model_noise.txt onoise_spectrum inoise_spectrum
echo "noise_points = 2801"
.endc
.end
