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
* Constant current amplitude at every frequency, small enough to stay linear at the highest gain.
* The quench period read is the third. Every run starts from the same operating point, so the
* reference is in the same state at every frequency even where it has not fully settled.
.param fc=2.44g
Icw outn outp sin(0 3n {fc} 0 0)
Rcw outp outn 1meg

* KLU: the ring's operating point needs it, as in the receiver benches.
.option klu
.csparam vhalf={vdd/2}

.control
* The level is read in the last on-phase starting before 295 ns, found in each run from tapa.
save outp outn tapa
compose freqs values 2.30e9 2.37e9 2.44e9 2.51e9 2.58e9
let npoints = length(freqs)
let level = vector(npoints)*0
let k = 0
while k < npoints
  let f = freqs[k]
  alterparam fc = $&f
  reset
  tran 10p 315n 180n 10p
  linearize
  let ta = v(tapa)
  let nall = length(ta)
  let ton_start = 0
  let i = 1
  while i < nall
    if ta[i-1] < vhalf
      if ta[i] >= vhalf
        if time[i] < 295e-9
          let ton_start = time[i]
        end
      end
    end
    let i = i + 1
  end
  let tread = ton_start + 4e-9
  let tend = ton_start + 16e-9
  set tread_value = $&tread
  set tend_value = $&tend
  let vd = v(outp) - v(outn)
  let avd = abs(vd)
  let peak = -1
  meas tran peak max avd from=$tread_value to=$tend_value
  if ton_start = 0
    let peak = -1
  end
  let level[k] = peak
  let k = k + 1
end

* LOSS AGAINST THE BEST FREQUENCY
let best = vecmax(level)
let worst = vecmin(level)
let kbest = 0
let channel_loss_db = -1
let k = 0
while k < npoints
  let ldb = 20*log10(level[k]/best)
  let fg = freqs[k]/1e9
  echo "carrier $&fg GHz: $&ldb dB"
  if level[k] = best
    let kbest = k
  end
  if freqs[k] = 2.44e9
    let channel_loss_db = -ldb
  end
  let k = k + 1
end
let best_ghz = freqs[kbest]/1e9
let detune_loss_db = -20*log10(worst/best)
if worst > 0
  echo "best_ghz = $&best_ghz"
  echo "detune_loss_db = $&detune_loss_db"
  echo "channel_loss_db = $&channel_loss_db"
end
.endc
.end
