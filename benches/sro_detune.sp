SRO regenerative gain against carrier frequency
.include cells/coils.spice

* SUPPLY
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5

* RING TAPS
Va tapa_src 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
Ra tapa_src tapa 100
Vb tapb_src 0 pulse(0 {vdd} 30n 1n 1n 49n 100n)
Rb tapb_src tapb 100

* QUENCH BUFFER AND SRO
Xq tapa tapb tail vdd 0 qbuf
Xs outp outn tail 0 sro

* TANK COILS AND STAND-IN LOADS
Xtank outp outn vdd coil_tank
Cload_p outp 0 60f
Cload_n outn 0 60f

* CARRIER
* Constant current amplitude at every frequency, small enough to stay linear at the highest gain.
* The quench period read is the fourth. Every run starts from the same operating point, so the
* reference is in the same state at every frequency even where it has not fully settled.
.param fc=2.44g
Icw outn outp sin(0 3n {fc} 0 0)
Rcw outp outn 1meg

.control
save outp outn
compose freqs values 2.30e9 2.34e9 2.38e9 2.42e9 2.44e9 2.46e9 2.50e9 2.54e9 2.58e9
let npoints = length(freqs)
let level = vector(npoints)*0
let k = 0
while k < npoints
  let f = freqs[k]
  alterparam fc = $&f
  reset
  tran 5p 336n 290n 5p
  let vd = v(outp) - v(outn)
  let avd = abs(vd)
  let peak = -1
  meas tran peak max avd from=324n to=336n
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
