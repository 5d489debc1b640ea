Switched-capacitor tail reference start-up after a supply ramp and settling from the operating point

* SUPPLY
.param ramp=1
Vsup vsup 0 pwl(0 {vdd*(1-ramp)} 0.1u {vdd*(1-ramp)} 1.1u {vdd})
Rsup vsup vdd 0.5

* RING TAPS
Va tapa_src 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
Ra tapa_src tapa 100
Vb tapb_src 0 pulse(0 {vdd} 30n 1n 1n 49n 100n)
Rb tapb_src tapb 100

* QUENCH BUFFER WITH ITS SRO LOAD
Xq tapa tapb tail vdd 0 qbuf
Xs vdd vdd tail sro_vss sro
Vtail sro_vss 0 0

.control
save vtail#branch
let nper = 30

* START-UP AFTER THE RAMP
* Peak tail current of each quench period, against the mean of the last five
tran 0.2n 3u 0 0.2n
linearize
let it = i(vtail)
let tres = time[1] - time[0]
let span = floor(100e-9/tres)
let ipk = vector(nper)*0
let k = 0
while k < nper
  let ia = k*span
  let ib = ia + span - 1
  let ipk[k] = vecmax(it[ia,ib])
  let k = k + 1
end
let ifinal = mean(ipk[nper-5,nper-1])
let klast = -1
let k = 0
while k < nper
  if abs(ipk[k] - ifinal) > 0.1*ifinal
    let klast = k
  end
  let k = k + 1
end
let start_us = (klast + 1)*0.1 - 0.1
let ramp_final_ma = ifinal*1e3
let drift = abs(ipk[nper-1] - ipk[nper-6])/ifinal
let ok_ramp = 0
if ifinal > 1e-4
  if drift < 0.01
    let ok_ramp = 1
  end
end
set ok_ramp = $&ok_ramp
set start_us = $&start_us
set ramp_final_ma = $&ramp_final_ma
let k = 0
while k < 12
  let v1 = ipk[k]*1e3
  echo "ramp period $&k: $&v1 mA"
  let k = k + 1
end

* SETTLING FROM THE OPERATING POINT
* The taps run from t = 0 on a steady supply. Every peak from the reported time on is within 5% of the final one.
alterparam ramp=0
reset
tran 0.2n 3u 0 0.2n
linearize
let it = i(vtail)
let tres = time[1] - time[0]
let span = floor(100e-9/tres)
let ipk2 = vector(nper)*0
let k = 0
while k < nper
  let ia = k*span
  let ib = ia + span - 1
  let ipk2[k] = vecmax(it[ia,ib])
  let k = k + 1
end
let ifinal2 = mean(ipk2[nper-5,nper-1])
let klast2 = -1
let k = 0
while k < nper
  if abs(ipk2[k] - ifinal2) > 0.05*ifinal2
    let klast2 = k
  end
  let k = k + 1
end
let settle_ns = (klast2 + 1)*100
let first_ratio = ipk2[0]/ifinal2
let third_ratio = ipk2[2]/ifinal2
let itail_final_ma = ifinal2*1e3
let drift2 = abs(ipk2[nper-1] - ipk2[nper-6])/ifinal2

let k = 0
while k < 12
  let v2 = ipk2[k]*1e3
  echo "steady period $&k: $&v2 mA"
  let k = k + 1
end
if $ok_ramp = 1
  echo "start_us = $start_us"
  echo "ramp_final_ma = $ramp_final_ma"
end
if ifinal2 > 1e-4
  if drift2 < 0.01
    echo "itail_final_ma = $&itail_final_ma"
    echo "settle_ns = $&settle_ns"
    echo "first_ratio = $&first_ratio"
    echo "third_ratio = $&third_ratio"
  end
end
.endc
.end
