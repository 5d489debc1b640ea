* LNA S-parameters, stability, isolation and supply current

.include cells/coils.spice

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Iref vref ibias 100u
Rref vref ibias 1meg

* PORT 1, ANTENNA
V1 ant 0 dc 0 ac 1 portnum 1 z0 50
Xlg ant rfin coil_gate
Xls src 0 coil_degen

Xlna rfin src out dummy ibias mute vdd 0 lna

* MUTE OPEN
Vmute mute 0 0

* TANK STAND-IN
Xtank out dummy vdd coil_tank
XCp out 0 sky130_fd_pr__cap_mim_m3_1 w=30.8 l=30.8
XCn dummy 0 sky130_fd_pr__cap_mim_m3_1 w=30.8 l=30.8

* PORT 2, TANK P
* The blocking capacitor keeps the port from pulling the tank off VDD.
Cblock out p2 10n
V2 p2 0 dc 0 ac 0 portnum 2 z0 50

.control
* S-parameters are not formed under a narrower save list
save all
sp dec 100 100meg 10g
let s11 = s_1_1
let s12 = s_1_2
let s21 = s_2_1
let s22 = s_2_2
let delta = s11*s22 - s12*s21
let s11c = real(s11) - j(imag(s11))
let mu = (1 - mag(s11)^2) / (mag(s22 - delta*s11c) + mag(s12*s21))
let mu_min = vecmin(mu)
echo "mu_min = $&mu_min"

sp lin 81 2.40g 2.48g
let s11_db = vecmax(db(s_1_1))
let iso = -db(s_1_2)
let iso_db = iso[40]
let gain_db = db(s_2_1[40])
echo "s11_db = $&s11_db"
echo "iso_db = $&iso_db"
echo "s21_db = $&gain_db"

delete all
save vdd#branch
tran 0.1n 200n
let isupply = -1000*vdd#branch
meas tran idd_ma avg isupply from=100n to=200n
.endc
.end
