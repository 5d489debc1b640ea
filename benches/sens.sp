* Sensitivity estimate from .noise, LNA and oscillator with the tail held below start-up

.include cells/coils.spice

.param tail_current=40u vth_level=1.2 tank_code=7

* SUPPLY, REFERENCE AND THRESHOLD
Vdd vdd 0 {vdd}
Ilna vdd ibias 100u
Rlna vdd ibias 1Meg
Vvth vthsrc 0 {vth_level}
Rvth vthsrc vth 1k

* ANTENNA
Vrf emf 0 dc 0 ac 1
Rsource emf ant 50
Xlg ant rfin coil_gate
Xls src 0 coil_degen
Vmute mute 0 0
Xlna rfin src tankp tankn ibias mute vdd 0 lna

* TANK AT ITS TRIM CODE, OSCILLATOR AND DETECTOR LOAD
Xtank tankp tankn vdd coil_tank
Xsro tankp tankn tail tank0 tank1 tank2 tank3 0 sro
Vk0 tank0 0 {(floor(tank_code/1)-2*floor(tank_code/2))*vdd}
Vk1 tank1 0 {(floor(tank_code/2)-2*floor(tank_code/4))*vdd}
Vk2 tank2 0 {(floor(tank_code/4)-2*floor(tank_code/8))*vdd}
Vk3 tank3 0 {(floor(tank_code/8)-2*floor(tank_code/16))*vdd}
Xdet tankp tankn vth det_out vdd 0 det

* CIRCUIT TEMPERATURE, READ BACK FOR THE SOURCE NOISE
Btemperature celsius 0 V=temper
Rtemperature celsius 0 1Meg

* TAIL BIAS
* The qbuf mirror diode, held at a fixed current, so the tail sits below its start-up current.
Itail vdd tail {tail_current}
XMdiode tail tail 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.3 ad=4.35 as=4.35 pd=30.58 ps=30.58

.control
op
let kelvin = v(celsius) + 273.15
* The 1 at the end keeps each device's own spectrum, which the dummy's share needs.
noise v(tankp, tankn) vrf lin 4001 1g 5g 1
setplot noise1

* SOURCE AT 290 K
* The source resistor makes its noise at the circuit temperature. Its excess over 290 K, the noise
* figure's standard, is taken out of the input and output spectra through the front end's gain.
* An instance temp= on the resistor reads 27 C high in this ngspice, so it is not used.
let boltzmann = 1.380649e-23
let excess = 4*boltzmann*50*(op1.kelvin - 290)
let gain_squared = (onoise_spectrum/inoise_spectrum)^2
let in_power = inoise_spectrum^2 - excess
let out_power = onoise_spectrum^2 - excess*gain_squared
* 2.44 GHz is point 1440 of the sweep
let in_density = sqrt(in_power[1440])
let carrier = frequency[1440]

* RMS NOISE AT THE TANK
* With the tail just below start-up the tank's noise peak is about 40 MHz wide, and ngspice's
* onoise_total then falls well short of the spectrum's integral (an RLC tank of Q = 60 read 18 uV
* against kT/C = 64 uV, and the tank here read NaN at ff_cold). The rms noise is the trapezoidal
* integral of the output spectrum, and a second sweep on twice as many points must agree within 1%.
let cumulative = integ(out_power)
let noise_uv = 1e6*sqrt(cumulative[4000])

* DUMMY HALF'S SHARE
let dummy_power = onoise.m.xlna.xm3.msky130_fd_pr__nfet_01v8^2 + onoise.m.xlna.xm4.msky130_fd_pr__nfet_01v8^2
let dummy_power = dummy_power + onoise_r.xlna.xrs.rbody^2 + onoise_r.xlna.xrs.rhead^2
let dummy_power = dummy_power + onoise_r.xlna.xrd.rbody^2 + onoise_r.xlna.xrd.rhead^2
let dummy_power = dummy_power + onoise_r.xlna.xrx.rbody^2 + onoise_r.xlna.xrx.rhead^2
let dummy_cumulative = integ(dummy_power)
let dummy_share_pct = 100*dummy_cumulative[4000]/cumulative[4000]

noise v(tankp, tankn) vrf lin 8001 1g 5g
setplot noise3
let fine_power = onoise_spectrum^2 - noise1.excess*(onoise_spectrum/inoise_spectrum)^2
let fine_cumulative = integ(fine_power)
let fine_uv = 1e6*sqrt(fine_cumulative[8000])
let grid_error_pct = 100*abs(fine_uv - noise1.noise_uv)/fine_uv
if grid_error_pct >= 1
  echo "error: the noise integral moves by $&grid_error_pct % on a grid twice as fine"
  quit 1
end
setplot noise1

* NOISE FIGURE AND SEED
let source_density = sqrt(4*boltzmann*290*50)
let nf_db = 20*log10(in_density/source_density)
* The tank's own decay (1.3 ns) sets the window, so the noise bandwidth is taken as 1/(2 x 1.3 ns).
* Noncoherent OOK needs a peak SNR of 14 dB for a bit error rate of 1e-3.
let sens_dbm = -174 + nf_db + 10*log10(1/(2*1.3e-9)) + 14
* a -60 dBm 1 at the matched port
let emf_peak = 2*sqrt(100*1e-3*1e-6)
let seed_uv = 1e6*emf_peak*sqrt(gain_squared[1440])
let seed_snr_db = 20*log10(seed_uv/noise_uv)
echo "carrier_hz = $&carrier"
echo "nf_db = $&nf_db"
echo "sens_dbm = $&sens_dbm"
echo "seed_uv = $&seed_uv"
echo "noise_uv = $&noise_uv"
echo "grid_error_pct = $&noise3.grid_error_pct"
echo "seed_snr_db = $&seed_snr_db"
echo "dummy_share_pct = $&dummy_share_pct"
.endc
.end
