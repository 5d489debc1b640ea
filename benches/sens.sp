* Sensitivity estimate from .noise, LNA and oscillator with the tail held below start-up

.include cells/coils.spice

.param tail_current=40u vth_level=1.2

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
Xlna rfin src tankp tankn ibias vdd 0 lna

* TANK, OSCILLATOR AND DETECTOR LOAD
Xtank tankp tankn vdd coil_tank
Xsro tankp tankn tail 0 sro
Xdet tankp tankn vth det_out vdd 0 det

* TAIL BIAS
* The qbuf mirror diode, held at a fixed current, so the tail sits below its start-up current.
Itail vdd tail {tail_current}
XMdiode tail tail 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.3 ad=4.35 as=4.35 pd=30.58 ps=30.58

* CIRCUIT TEMPERATURE, READ BACK FOR THE SOURCE NOISE
Btemperature celsius 0 V=temper
Rtemperature celsius 0 1Meg

.control
op
let kelvin = v(celsius) + 273.15
noise v(tankp, tankn) vrf lin 401 1g 5g
setplot noise1
* 2.44 GHz is point 144 of the sweep
let in_density = inoise_spectrum[144]
let out_density = onoise_spectrum[144]
let carrier = frequency[144]
setplot noise2
let out_rms = sqrt(onoise_total)
let noise_uv = 1e6*out_rms
let boltzmann = 1.380649e-23
let source_density = sqrt(4*boltzmann*op1.kelvin*50)
let nf_db = 20*log10(noise1.in_density/source_density)
* The tank's own decay (1.3 ns) sets the window, so the noise bandwidth is taken as 1/(2 x 1.3 ns).
* Noncoherent OOK needs a peak SNR of 14 dB for a bit error rate of 1e-3.
let sens_dbm = -174 + nf_db + 10*log10(1/(2*1.3e-9)) + 14
* a -60 dBm 1 at the matched port
let emf_peak = 2*sqrt(100*1e-3*1e-6)
let seed_uv = 1e6*emf_peak*noise1.out_density/noise1.in_density
let seed_snr_db = 20*log10(seed_uv/noise_uv)
echo "carrier_hz = $&noise1.carrier"
echo "nf_db = $&nf_db"
echo "sens_dbm = $&sens_dbm"
echo "seed_uv = $&seed_uv"
echo "noise_uv = $&noise_uv"
echo "seed_snr_db = $&seed_snr_db"
.endc
.end
