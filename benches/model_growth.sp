SRO growth rate, saturated amplitude and tail current of one on-phase for the real-number model
.include cells/coils.spice

* SUPPLY
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5

* QUENCH RING AT THE CALIBRATED CODE
.include benches/ring_at_code.spice

* QUENCH BUFFER AND SRO
Xq tapa tapb tail vdd_q 0 qbuf
Vqbuf vdd vdd_q 0
Xs outp outn tail sro_vss sro
Vtail sro_vss 0 0

* TANK COILS AND STAND-IN LOADS
Xtank outp outn vdd coil_tank
Cload_p outp 0 60f
Cload_n outn 0 60f

* SEED
* A burst of carrier of about 1 ns as stage 5 falls, one stage delay before every on-phase, timed by
* the ring itself. From 505 ns a steady carrier replaces the bursts, so the last on-phase starting
* before 475 ns gives the growth and the first after 515 ns the saturated amplitude. Both lie 100 ns
* earlier than in sro_growth, with a 20 ps step, which moved the fitted sigma by 1.3% at tt.
.param iseed=2u isat=20u tswitch=505n
Egate gate_copy 0 xring.gate1 0 1
Rgate gate_copy gate_late 1k
Cgate gate_late 0 1p
Bwindow window 0 V=0.25*(1 + tanh(({vdd/2} - v(xring.gate1))/0.05))*(1 + tanh((v(gate_late) - {vdd/2})/0.05))
Bseed outn outp I=(time < {tswitch} ? {iseed}*v(window) : {isat})*sin(6.283185307179586*2.44e9*time)
Rseed outp outn 1meg

* KLU: the ring's operating point needs it, as in the receiver benches.
.option klu
.csparam vhalf={vdd/2}

.control
save outp outn tapa qclk vtail#branch
tran 20p 635n 350n 20p
linearize

* ON-PHASES
let ta = v(tapa)
let nall = length(ta)
let ton_start = 0
let ton_next = 0
let i = 1
while i < nall
  if ta[i-1] < vhalf
    if ta[i] >= vhalf
      if time[i] < 475e-9
        let ton_start = time[i]
      end
      if ton_next = 0
        if time[i] > 515e-9
          let ton_next = time[i]
        end
      end
    end
  end
  let i = i + 1
end
echo "on-phase starts at $&ton_start and $&ton_next s"
let tq = ton_start - 20e-9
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
let npts = 560
let env = vector(npts)
let tenv = vector(npts)
let k = 0
while k < npts
  let tenv[k] = tstart + k*tgrid
  let ic = floor((tenv[k] - t0)/dt)
  let env[k] = vecmax(avd[ic-half,ic+half])
  let k = k + 1
end

* START-UP CROSSING AND END OF GROWTH
let kmin = 0
let k = 0
while tenv[k] < tq + 28e-9
  if env[k] < env[kmin]
    let kmin = k
  end
  let k = k + 1
end
let kmax = kmin
let k = kmin
while k < npts
  if env[k] > env[kmax]
    let kmax = k
  end
  let k = k + 1
end
let tmin = tenv[kmin]
let tmax = tenv[kmax]
let ic = floor((tmin - t0)/dt)
let istart = mean(it[ic-half,ic+half])

* LOG-ENVELOPE SLOPES
* Least-squares fits, 2 to 7 ns after the crossing for growth and 1 to 8 ns after the peak for decay
let ta = tmin + 2e-9
let tb = tmin + 7e-9
let tc = tmax + 1e-9
let td = tmax + 8e-9
let sg = vector(5)*0
let sd = vector(5)*0
let k = 0
while k < npts
  let y = ln(env[k])
  let x = tenv[k]*1e9
  let term = vector(5)*0
  let term[0] = 1
  let term[1] = x
  let term[2] = y
  let term[3] = x*y
  let term[4] = x*x
  if tenv[k] >= ta
    if tenv[k] <= tb
      let sg = sg + term
    end
  end
  if tenv[k] >= tc
    if tenv[k] <= td
      let sd = sd + term
    end
  end
  let k = k + 1
end
let sigma = (sg[0]*sg[3] - sg[1]*sg[2])/(sg[0]*sg[4] - sg[1]*sg[1])
let decay = -(sd[0]*sd[3] - sd[1]*sd[2])/(sd[0]*sd[4] - sd[1]*sd[1])

let ok = 1

* CARRIER FREQUENCY
* Rising zero crossings of vd during growth, interpolated
let i1 = floor((tmin + 2e-9 - t0)/dt)
let i2 = floor((tmax - t0)/dt)
let ncross = 0
let tfirst = 0
let tlast = 0
let i = i1
while i < i2
  if vd[i] < 0
    if vd[i+1] >= 0
      let tz = time[i] + dt*vd[i]/(vd[i] - vd[i+1])
      if ncross = 0
        let tfirst = tz
      end
      let tlast = tz
      let ncross = ncross + 1
    end
  end
  let i = i + 1
end
let f_ghz = (ncross - 1)/(tlast - tfirst)/1e9

* QUENCH EDGE THROUGH THE START-UP CURRENT
let i = floor((tq + 19e-9 - t0)/dt)
let ilast = floor((tq + 32e-9 - t0)/dt)
let tlo = 0
let thi = 0
while i < ilast
  if tlo = 0
    if it[i] >= 0.5*istart
      let tlo = time[i]
    end
  end
  if thi = 0
    if it[i] >= 1.5*istart
      let thi = time[i]
    end
  end
  let i = i + 1
end
let quench_edge_ns = (thi - tlo)*1e9
if thi = 0
  let ok = 0
end

* TAIL CURRENTS
let itail_peak_ma = vecmax(it)*1e3
let ia = floor((tq + 15e-9 - t0)/dt)
let ib = floor((tq + 115e-9 - t0)/dt)
let isro_avg_ma = mean(it[ia,ib])*1e3

* OFF-PHASE TAIL CURRENT
* The whole off-phase after the on-phase, and the time before it, against the start-up current
let ioa = floor((ton_start + 13e-9 - t0)/dt)
let iob = floor((ton_start + 85e-9 - t0)/dt)
let ioc = floor((ton_start - 15e-9 - t0)/dt)
let iod = floor((ton_start - 1e-9 - t0)/dt)
let ioff = vecmax(it[ioa,iob])
if vecmax(it[ioc,iod]) > ioff
  let ioff = vecmax(it[ioc,iod])
end
let ioff_na = ioff*1e9

* ON-PHASE
* Width of the tail current above half its peak, in this quench period
let ihalf = 0.5*vecmax(it)
let i = floor((tq + 15e-9 - t0)/dt)
let ilast = floor((tq + 45e-9 - t0)/dt)
let ton_a = 0
let ton_b = 0
while i < ilast
  if ton_a = 0
    if it[i] >= ihalf
      let ton_a = time[i]
    end
  else
    if ton_b = 0
      if it[i] < ihalf
        let ton_b = time[i]
      end
    end
  end
  let i = i + 1
end
let ton_ns = (ton_b - ton_a)*1e9
if ton_b = 0
  let ok = 0
end

let gain_db = 20*log10(env[kmax]/env[kmin])
let crossing_ns = (tmin - ton_start)*1e9
let peak_ns = (tmax - ton_start)*1e9
let istart_ma = istart*1e3
let x_peak = 1 + sigma/decay
if kmin = 0
  let ok = 0
end
if ton_start = 0
  let ok = 0
end
if tmax - tmin < 5e-9
  let ok = 0
end
if ncross < 10
  let ok = 0
end
if ok = 1
  echo "sigma_per_ns = $&sigma"
  echo "decay_per_ns = $&decay"
  echo "x_peak = $&x_peak"
  echo "gain_db = $&gain_db"
  echo "f_ghz = $&f_ghz"
  echo "istart_ma = $&istart_ma"
  echo "quench_edge_ns = $&quench_edge_ns"
  echo "ton_ns = $&ton_ns"
  echo "crossing_ns = $&crossing_ns"
  echo "peak_ns = $&peak_ns"
  echo "itail_peak_ma = $&itail_peak_ma"
  echo "isro_avg_ma = $&isro_avg_ma"
  let off_ratio = ioff/istart
  echo "ioff_na = $&ioff_na"
  echo "off_ratio = $&off_ratio"
else
  echo "growth not found: kmin $&kmin, crossing $&tmin, peak $&tmax, zero crossings $&ncross"
end

* TAIL CURRENT AND CLOCK OF THE GROWTH PERIOD
let clock_ns = 0
let qc = v(qclk)
let i = floor((ton_start - t0)/dt)
let ilast = floor((ton_start + 30e-9 - t0)/dt)
while i < ilast
  if clock_ns = 0
    if qc[i] < vhalf
      if qc[i+1] >= vhalf
        let clock_ns = (time[i] - ton_start)*1e9
      end
    end
  end
  let i = i + 1
end
let ton_start_ns = ton_start*1e9
wrdata model_tail.txt it
if clock_ns > 0
  echo "clock_ns = $&clock_ns"
end
echo "ton_start_ns = $&ton_start_ns"

* SATURATED AMPLITUDE
let tsat_end = ton_next + 15e-9
set tsat_from_value = $&ton_next
set tsat_end_value = $&tsat_end
meas tran amp_hi max vd from=$tsat_from_value to=$tsat_end_value
meas tran amp_lo min vd from=$tsat_from_value to=$tsat_end_value
let amp_v = (amp_hi - amp_lo)/2
if ton_next > 0
  if amp_v > 0.05
    echo "amp_v = $&amp_v"
  end
end
.endc
.end
