* Tank loading of the LNA outputs and the detector inputs at 2.44 GHz

.include cells/coils.spice

* SUPPLIES, REFERENCE AND THRESHOLD
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Iref vref ibias 100u
Rref vref ibias 1meg
Vthsrc vthsrc 0 1.2
Rth vthsrc vth 1k

* LNA WITH ITS INPUT NETWORK, OUTPUTS PROBED AT VDD
Rant ant 0 50
Xlg ant rfin coil_gate
Xls src 0 coil_degen
Vmute mute 0 0
Xlna rfin src out dummy ibias mute vdd 0 lna
Vout vdd out dc 0 ac 1
Vdummy vdd dummy dc 0 ac 1

* DETECTOR WITH BOTH INPUTS PROBED AT VDD
* The two probes are run one at a time by zeroing the other.
Vinp vdd inp dc 0 ac 1
Vinn vdd inn dc 0 ac 1
Xdet inp inn vth dout vdd 0 det
Xrep vth rout vdd 0 rep
Rclk clk 0 100
Xcomp dout rout clk data vdd 0 comp
XCload data 0 sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1

* Only the probe currents are kept.
.control
save vout#branch vdummy#branch vinp#branch vinn#branch
let w = 2*pi*2.44e9

* DC BALANCE OF THE TWO HALVES
op
let lna_out_ma = 1e3*i(Vout)
let lna_dummy_ma = 1e3*i(Vdummy)
let lna_dc_diff_pct = 100*abs(lna_dummy_ma - lna_out_ma)/abs(lna_out_ma)
echo "lna_out_ma = $&lna_out_ma"
echo "lna_dummy_ma = $&lna_dummy_ma"
echo "lna_dc_diff_pct = $&lna_dc_diff_pct"

alter Vdummy acmag = 0
alter Vinn acmag = 0
ac lin 1 2.44g 2.44g
let lna_out_ff = -1e15*imag(i(Vout))/w
let lna_out_us = -1e6*real(i(Vout))
let det_inp_ff = -1e15*imag(i(Vinp))/w
let det_inp_us = -1e6*real(i(Vinp))
echo "lna_out_ff = $&lna_out_ff"
echo "lna_out_us = $&lna_out_us"
echo "det_inp_ff = $&det_inp_ff"
echo "det_inp_us = $&det_inp_us"

alter Vout acmag = 0
alter Vinp acmag = 0
alter Vdummy acmag = 1
alter Vinn acmag = 1
ac lin 1 2.44g 2.44g
let lna_dummy_ff = -1e15*imag(i(Vdummy))/w
let lna_dummy_us = -1e6*real(i(Vdummy))
let det_inn_ff = -1e15*imag(i(Vinn))/w
let det_inn_us = -1e6*real(i(Vinn))
echo "lna_dummy_ff = $&lna_dummy_ff"
echo "lna_dummy_us = $&lna_dummy_us"
echo "det_inn_ff = $&det_inn_ff"
echo "det_inn_us = $&det_inn_us"

* DUMMY AGAINST LNA
let lna_g_diff_pct = 100*abs(lna_dummy_us - ac1.lna_out_us)/ac1.lna_out_us
let lna_c_diff_pct = 100*abs(lna_dummy_ff - ac1.lna_out_ff)/ac1.lna_out_ff
echo "lna_g_diff_pct = $&lna_g_diff_pct"
echo "lna_c_diff_pct = $&lna_c_diff_pct"
.endc
.end
