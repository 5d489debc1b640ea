Quench ring at one DAC code

.param code=32
.param settle=800n
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)}

* SUPPLY AND REFERENCE
Vdd vdd 0 pwl(0 0 1n {vdd})
Iref vdd iref 20u
Rref vdd iref 1meg

* CODE PINS
Vcode0 code0_src 0 pwl(0 0 1n {bit0*vdd})
Vcode1 code1_src 0 pwl(0 0 1n {bit1*vdd})
Vcode2 code2_src 0 pwl(0 0 1n {bit2*vdd})
Vcode3 code3_src 0 pwl(0 0 1n {bit3*vdd})
Vcode4 code4_src 0 pwl(0 0 1n {bit4*vdd})
Vcode5 code5_src 0 pwl(0 0 1n {bit5*vdd})
Rcode0 code0_src code0 1k
Rcode1 code1_src code1 1k
Rcode2 code2_src code2 1k
Rcode3 code3_src code3 1k
Rcode4 code4_src code4 1k
Rcode5 code5_src code5 1k

Xring iref code0 code1 code2 code3 code4 code5 tapa tapb qclk vdd 0 ring

* LOADS
* qbuf gate input on each tap, comparator clock and logic on qclk
Xload_tapa tapa 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
Xload_tapb tapb 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
Xload_qclk qclk 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

.save v(qclk) v(tapa) v(tapb) i(Vdd)
.tran 0.2n 1.5u

* FIGURES
* Five periods of qclk after the ring has settled, the on-phase (tapa rising to
* tapb rising), the lag of qclk behind tapb, and the supply current over the
* same five periods.
.csparam half={vdd/2}
.csparam settle={settle}
.control
run
* A failed meas keeps the value it had, so each starts from a mark and is checked.
let t_start = -1
let t_stop = -1
let t_ona = -1
let t_onb = -1
let t_clk = -1
let iavg = 1
meas tran t_start when v(qclk)=$&half rise=1 td=$&settle
meas tran t_stop when v(qclk)=$&half rise=6 td=$&settle
meas tran t_ona when v(tapa)=$&half rise=1 td=$&settle
meas tran t_onb when v(tapb)=$&half rise=1 td=$&t_ona
let before_onb = t_onb - 1e-9
meas tran t_clk when v(qclk)=$&half rise=1 td=$&before_onb
meas tran iavg avg i(Vdd) from=$&t_start to=$&t_stop
if t_start < 0 | t_stop < 0 | t_ona < 0 | t_onb < 0 | t_clk < 0 | iavg > 0
  echo "ring: a measurement failed, no figures"
else
  let f_mhz = 5/(t_stop-t_start)/1e6
  let ton_ns = (t_onb-t_ona)*1e9
  let clk_lag_ns = (t_clk-t_onb)*1e9
  let idd_ua = -iavg*1e6
  echo "f_mhz = $&f_mhz"
  echo "ton_ns = $&ton_ns"
  echo "clk_lag_ns = $&clk_lag_ns"
  echo "idd_ua = $&idd_ua"
end
.endc

.end
