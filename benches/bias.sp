Constant-gm tail reference start-up after a supply ramp

* SUPPLY RAMP
Vsup vsup 0 pwl(0 0 0.1u 0 1.1u {vdd})
Rsup vsup vdd 0.5

* TAPS HELD IN THE OFF-PHASE
Ra tapa 0 100
Rb tapb 0 100

* QUENCH BUFFER WITH ITS SRO LOAD
Xq tapa tapb tail vdd 0 qbuf
Xs vdd vdd tail 0 sro

* REFERENCE CURRENT SENSE
* A copy of the reference diode XMN1 on its gate node reads the reference current
Xsense sense xq.n1 0 0 sky130_fd_pr__nfet_01v8 w=1.67 l=0.35 ad=0.48 as=0.48 pd=3.92 ps=3.92
Vsense vdd sense 0

.control
save vsense#branch
tran 2n 20u
let iref = i(vsense)
meas tran iref_final avg iref from=18u to=20u
let i90 = 0.9*iref_final
meas tran t90 when iref=i90 cross=last
let start_us = (t90 - 0.1e-6)*1e6
let iref_ua = iref_final*1e6
if iref_ua > 1
  echo "iref_ua = $&iref_ua"
  echo "start_us = $&start_us"
end
.endc
.end
