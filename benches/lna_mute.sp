* LNA input mute, isolation from the antenna EMF to the tank and bias current

.include cells/coils.spice

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Iref vref ibias 100u
Rref vref ibias 1meg

* ANTENNA
Vrf emf 0 dc 0 ac 1
Rsource emf ant 50
Xlg ant rfin coil_gate
Xls src 0 coil_degen

* MUTE, FIRST RUN MUTED
Vmute mute 0 dc {vdd}
Xlna rfin src out dummy ibias mute vdd 0 lna

* TANK STAND-IN
Xtank out dummy vdd coil_tank
XCp out 0 sky130_fd_pr__cap_mim_m3_1 w=30.8 l=30.8
XCn dummy 0 sky130_fd_pr__cap_mim_m3_1 w=30.8 l=30.8

.control
save v(out) v(dummy) vdd#branch

* MUTED
ac lin 81 2.40g 2.48g
let muted = v(out) - v(dummy)
op
let idd_muted_ma = -1e3*vdd#branch

* OPEN
alter Vmute dc = 0
ac lin 81 2.40g 2.48g
let ratio_db = db(v(out) - v(dummy)) - db(ac1.muted)
let mute_isolation_db = vecmin(ratio_db)
echo "mute_isolation_db = $&mute_isolation_db"
op
let idd_ma = -1e3*vdd#branch
let idd_change_pct = 100*abs(idd_ma - op1.idd_muted_ma)/idd_ma
echo "idd_ma = $&idd_ma"
let idd_muted_ma = op1.idd_muted_ma
echo "idd_muted_ma = $&idd_muted_ma"
echo "idd_change_pct = $&idd_change_pct"
.endc
.end
