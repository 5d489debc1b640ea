Quench ring alone at code 32

* SUPPLY AND REFERENCE
Vdd vdd 0 pwl(0 0 1n {vdd})
Iref vdd iref 20u
Rref vdd iref 1meg

* CODE PINS
Vhigh high 0 pwl(0 0 1n {vdd})
Rcode0 0 code0 1k
Rcode1 0 code1 1k
Rcode2 0 code2 1k
Rcode3 0 code3 1k
Rcode4 0 code4 1k
Rcode5 high code5 1k

Xring iref code0 code1 code2 code3 code4 code5 tapa tapb qclk vdd 0 ring

* LOADS
Xload_tapa tapa 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
Xload_tapb tapb 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
Xload_qclk qclk 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

.save v(qclk)
.tran 0.1n 1.1u 0 0.3n

* FIGURES
* Two periods of qclk after 600 ns of settling.
.csparam half={vdd/2}
.control
run
let t_start = -1
let t_stop = -1
meas tran t_start when v(qclk)=$&half rise=1 td=600n
meas tran t_stop when v(qclk)=$&half rise=3 td=600n
if t_start < 0 | t_stop < 0
  echo "ring_alone: qclk did not toggle, no figure"
else
  let f_mhz = 2/(t_stop-t_start)/1e6
  echo "f_mhz = $&f_mhz"
end
.endc

.end
