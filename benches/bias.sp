Switched-capacitor tail reference start-up after a supply ramp and settling from the operating point

* SUPPLY
.param ramp=1
Vsup vsup 0 pwl(0 {vdd*(1-ramp)} 0.1u {vdd*(1-ramp)} 1.1u {vdd})
Rsup vsup vdd 0.5

* QUENCH RING AT THE CALIBRATED CODE
.include benches/ring_at_code.spice

* QUENCH BUFFER WITH ITS SRO LOAD
* The tail trim sits at code 32, near the middle of its range, and the tank trim at code 0.
Xq tapa tapb tail 0 0 0 0 0 trim5 vdd 0 qbuf
Rtrim5 vdd trim5 1k
Xs vdd vdd tail 0 0 0 0 sro_vss sro
Vtail sro_vss 0 0

* The default sparse solver finds the ring's operating point by gmin stepping, where KLU falls back to
* a transient one whose end state depends on the run. The settling is judged from the true one.
.csparam vhalf={vdd/2}

.control
save vtail#branch tapa
let nper = 22

* START-UP AFTER THE RAMP
* Peak tail current of each quench period, between rising tapa edges, against the mean of the last five.
* The peaks scatter by about 3% from period to period, so the drift test compares means of five.
tran 0.2n 3.2u 0 0.2n
linearize
let it = i(vtail)
let ta = v(tapa)
let npts = length(it)
let bounds = vector(nper + 2)*0
let nb = 0
let i = 1
while i < npts
  if ta[i-1] < vhalf
    if ta[i] >= vhalf
      if nb < nper + 2
        let bounds[nb] = i
        let nb = nb + 1
      end
    end
  end
  let i = i + 1
end
let ipk = vector(nper)*0
let tpk = vector(nper)*0
let k = 0
while k < nper
  let ia = bounds[k]
  let ib = bounds[k+1] - 1
  let ipk[k] = vecmax(it[ia,ib])
  let tpk[k] = time[ia]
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
let start_us = tpk[klast+1]*1e6 - 0.1
let ramp_final_ma = ifinal*1e3
let drift = abs(ifinal - mean(ipk[nper-10,nper-6]))/ifinal
let ok_ramp = 0
if nb = nper + 2
  if ifinal > 1e-4
    if drift < 0.03
      let ok_ramp = 1
    end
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
* The ring runs from t = 0 on a steady supply. The mean tail current of every period from the reported
* time on is within 5% of the final one. The mean is used because the sampled peaks scatter by 3 to 5%.
alterparam ramp=0
reset
tran 0.2n 2u 0 0.2n
linearize
let nper = 16
let it = i(vtail)
let ta = v(tapa)
let npts = length(it)
let bounds2 = vector(nper + 2)*0
let nb2 = 0
let i = 1
while i < npts
  if ta[i-1] < vhalf
    if ta[i] >= vhalf
      if nb2 < nper + 2
        let bounds2[nb2] = i
        let nb2 = nb2 + 1
      end
    end
  end
  let i = i + 1
end
let ipk2 = vector(nper)*0
let tpk2 = vector(nper)*0
let k = 0
while k < nper
  let ia = bounds2[k]
  let ib = bounds2[k+1] - 1
  let ipk2[k] = mean(it[ia,ib])
  let tpk2[k] = time[ib]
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
* Settled from the end of the last period outside 5%, or from t = 0 if none is
let settle_ns = 0
if klast2 >= 0
  let settle_ns = tpk2[klast2]*1e9
end
let first_ratio = ipk2[0]/ifinal2
let third_ratio = ipk2[2]/ifinal2
let itail_mean_ma = ifinal2*1e3
let drift2 = abs(ifinal2 - mean(ipk2[nper-10,nper-6]))/ifinal2

let k = 0
while k < 12
  let v2 = ipk2[k]*1e3
  echo "steady period $&k: mean $&v2 mA"
  let k = k + 1
end
if $ok_ramp = 1
  echo "start_us = $start_us"
  echo "ramp_final_ma = $ramp_final_ma"
end
if nb2 = nper + 2
  if ifinal2 > 1e-5
    if drift2 < 0.03
      echo "itail_mean_ma = $&itail_mean_ma"
      echo "settle_ns = $&settle_ns"
      echo "first_ratio = $&first_ratio"
      echo "third_ratio = $&third_ratio"
    end
  end
end
.endc
.end
