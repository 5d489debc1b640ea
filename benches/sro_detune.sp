SRO regenerative gain against carrier frequency
.include cells/coils.spice

* SUPPLY
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5

* QUENCH RING AT THE CALIBRATED CODE
.include benches/ring_at_code.spice

* QUENCH BUFFER AND SRO
Xq tapa tapb tail vdd 0 qbuf
Xs outp outn tail 0 sro

* TANK COILS AND STAND-IN LOADS
Xtank outp outn vdd coil_tank
Cload_p outp 0 60f
Cload_n outn 0 60f

* CARRIER
* One carrier a quench period, all in one run. The count adds one as tapa falls, half a period away
* from every on-phase, and picks the carrier of the next on-phase. Counts 0 to 4 run at 2.44 GHz
* while the reference settles and counts 4 to 9 are read. Count 9 is at 2.44 GHz again, so its level
* against count 4's shows how far the reference still moved. The current is small enough to stay
* linear at the highest gain.
Venable enable 0 pwl(0 0 20n 0 21n {vdd})
Bclock count_clock 0 V={vdd} - v(tapa)
.include benches/count.inc
Bcarrier carrier 0 V=pwl(v(count), -1,2.44, 4.5,2.44, 4.51,2.30, 5.5,2.30, 5.51,2.37, 6.5,2.37, 6.51,2.51, 7.5,2.51, 7.51,2.58, 8.5,2.58, 8.51,2.44, 100,2.44)
Bcw outn outp I=3n*sin(6.283185307179586e9*v(carrier)*time)
Rcw outp outn 1meg

* KLU: the ring's operating point needs it, as in the receiver benches.
.option klu
.csparam vhalf={vdd/2}

.control
* The level of each on-phase is its peak 4 to 16 ns after tapa rises.
save outp outn tapa carrier count
tran 10p 1060n 350n 10p
linearize
let ta = v(tapa)
let fc = v(carrier)
let cnt = v(count)
let vd = v(outp) - v(outn)
let avd = abs(vd)
let nall = length(ta)
let t0 = time[0]
let dt = time[1] - time[0]
let starts = vector(12)*0
let nstart = 0
let i = 1
while i < nall
  if ta[i-1] < vhalf
    if ta[i] >= vhalf
      if nstart < 12
        let starts[nstart] = time[i]
        let nstart = nstart + 1
      end
    end
  end
  let i = i + 1
end

* LEVEL AND CARRIER OF EACH ON-PHASE
let freqs = vector(6)*0
let level = vector(6)*0
let k = 0
while k < nstart
  let ia = floor((starts[k] + 4e-9 - t0)/dt)
  let ib = floor((starts[k] + 16e-9 - t0)/dt)
  if ib < nall
    let slot = floor(cnt[ia] + 0.5) - 4
    if slot >= 0
      if slot < 6
        let freqs[slot] = fc[ia]*1e9
        let level[slot] = vecmax(avd[ia,ib])
      end
    end
  end
  let k = k + 1
end
let npoints = 0
let k = 0
while k < 6
  if level[k] > 0
    let npoints = npoints + 1
  end
  let k = k + 1
end

* LOSS AGAINST THE BEST FREQUENCY
* The first and last points are both at 2.44 GHz. The loss uses the first five, and the two give the drift.
if npoints = 6
  let best = vecmax(level[0,4])
  let worst = vecmin(level[0,4])
  let kbest = 0
  let k = 0
  while k < 5
    let ldb = 20*log10(level[k]/best)
    let fg = freqs[k]/1e9
    echo "carrier $&fg GHz: $&ldb dB"
    if level[k] = best
      let kbest = k
    end
    let k = k + 1
  end
  let best_ghz = freqs[kbest]/1e9
  let detune_loss_db = -20*log10(worst/best)
  let channel_loss_db = -20*log10(level[0]/best)
  let drift_db = abs(20*log10(level[5]/level[0]))
  echo "best_ghz = $&best_ghz"
  echo "detune_loss_db = $&detune_loss_db"
  echo "channel_loss_db = $&channel_loss_db"
  echo "drift_db = $&drift_db"
else
  echo "only $&npoints on-phases with a carrier were read"
end
.endc
.end
