Quench buffer off-phase tail current against the SRO start-up current
.include cells/coils.spice

* SUPPLY
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5

* QUENCH RING AT THE CALIBRATED CODE
.include benches/ring_at_code.spice

* QUENCH BUFFER AND SRO
Xq tapa tapb tail vdd 0 qbuf
Xs outp outn tail sro_vss sro
Vtail sro_vss 0 0

* TANK COILS AND STAND-IN LOADS
Xtank outp outn vdd coil_tank
Cload_p outp 0 60f
Cload_n outn 0 60f

* SEED
* A burst of carrier of about 1 ns as stage 5 falls, one stage delay before every on-phase, timed by
* the ring itself. The tank has decayed by the start-up crossing, so the envelope minimum marks it.
Egate gate_copy 0 xring.gate1 0 1
Rgate gate_copy gate_late 1k
Cgate gate_late 0 1p
Bwindow window 0 V=0.25*(1 + tanh(({vdd/2} - v(xring.gate1))/0.05))*(1 + tanh((v(gate_late) - {vdd/2})/0.05))
Bseed outn outp I=2u*v(window)*sin(6.283185307179586*2.44e9*time)
Rseed outp outn 1meg

* KLU: the ring's operating point needs it, as in the receiver benches.
.option klu
.csparam vhalf={vdd/2}

.control
* The on-phase read is the last that starts before 695 ns, found from tapa.
save outp outn tapa vtail#branch
tran 5p 790n 570n 5p
linearize
let ta = v(tapa)
let nall = length(ta)
let ton_start = 0
let i = 1
while i < nall
  if ta[i-1] < vhalf
    if ta[i] >= vhalf
      if time[i] < 695e-9
        let ton_start = time[i]
      end
    end
  end
  let i = i + 1
end
echo "on-phase start at $&ton_start s"
let tq = ton_start - 20e-9
let wa_from = ton_start + 13e-9
let wa_to = ton_start + 90e-9
let wc_from = ton_start - 15e-9
let wc_to = ton_start - 1e-9
set wa_from_value = $&wa_from
set wa_to_value = $&wa_to
set wc_from_value = $&wc_from
set wc_to_value = $&wc_to
let vd = v(outp) - v(outn)
let avd = abs(vd)
let it = i(vtail)
let t0 = time[0]
let dt = time[1] - time[0]
let half = floor(0.21e-9/dt)

* ENVELOPE
* Peak of |vd| over one carrier period around each grid point
let tstart = tq + 17e-9
let tgrid = 0.05e-9
let npts = 300
let env = vector(npts)
let tenv = vector(npts)
let k = 0
while k < npts
  let tenv[k] = tstart + k*tgrid
  let ic = floor((tenv[k] - t0)/dt)
  let env[k] = vecmax(avd[ic-half,ic+half])
  let k = k + 1
end

* START-UP CROSSING
let kmin = 0
let k = 0
while tenv[k] < tq + 28e-9
  if env[k] < env[kmin]
    let kmin = k
  end
  let k = k + 1
end
let tmin = tenv[kmin]
let ic = floor((tmin - t0)/dt)
let istart = mean(it[ic-half,ic+half])

* OFF-PHASE TAIL CURRENT
* The whole off-phase after the on-phase, and the time before it
meas tran ioff_a max it from=$wa_from_value to=$wa_to_value
meas tran ioff_c max it from=$wc_from_value to=$wc_to_value
let ioff = ioff_a
if ioff_c > ioff
  let ioff = ioff_c
end
let off_ratio = ioff/istart
let istart_ma = istart*1e3
let ioff_na = ioff*1e9
let ok = 0
if kmin > 0
  if ton_start > 0
    if env[kmin] < env[kmin+20]
      let ok = 1
    end
  end
end
if ok = 1
  echo "istart_ma = $&istart_ma"
  echo "ioff_na = $&ioff_na"
  echo "off_ratio = $&off_ratio"
end
.endc
.end
