Tail trim search on the oscillator's growth, one code a quench, then growth figures at the found code
.include cells/coils.spice

.param tank_code=7 target_db=43 carriers=0 saturate=1 fixed_code=-1
.param load_p_ff=60 load_n_ff=60 load_p_us=40 load_n_us=40

* SUPPLY
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5

* QUENCH RING AT THE CALIBRATED CODE
.include benches/ring_at_code.spice

* TANK CODE ON PINS
Rk0_high vdd tank0 {(floor(tank_code/1)-2*floor(tank_code/2)) > 0.5 ? 1k : 1e12}
Rk0_low tank0 0 {(floor(tank_code/1)-2*floor(tank_code/2)) > 0.5 ? 1e12 : 1k}
Rk1_high vdd tank1 {(floor(tank_code/2)-2*floor(tank_code/4)) > 0.5 ? 1k : 1e12}
Rk1_low tank1 0 {(floor(tank_code/2)-2*floor(tank_code/4)) > 0.5 ? 1e12 : 1k}
Rk2_high vdd tank2 {(floor(tank_code/4)-2*floor(tank_code/8)) > 0.5 ? 1k : 1e12}
Rk2_low tank2 0 {(floor(tank_code/4)-2*floor(tank_code/8)) > 0.5 ? 1e12 : 1k}
Rk3_high vdd tank3 {(floor(tank_code/8)-2*floor(tank_code/16)) > 0.5 ? 1k : 1e12}
Rk3_low tank3 0 {(floor(tank_code/8)-2*floor(tank_code/16)) > 0.5 ? 1e12 : 1k}

* TAIL TRIM, SET BY THE SEARCH BETWEEN QUENCHES
Vtrim0 trim0_src 0 0
Rtrim0 trim0_src trim0 1k
Vtrim1 trim1_src 0 0
Rtrim1 trim1_src trim1 1k
Vtrim2 trim2_src 0 0
Rtrim2 trim2_src trim2 1k
Vtrim3 trim3_src 0 0
Rtrim3 trim3_src trim3 1k
Vtrim4 trim4_src 0 0
Rtrim4 trim4_src trim4 1k
Vtrim5 trim5_src 0 0
Rtrim5 trim5_src trim5 1k

* QUENCH BUFFER AND SRO
Xq tapa tapb tail trim0 trim1 trim2 trim3 trim4 trim5 vdd_q 0 qbuf
Vqbuf vdd vdd_q 0
Xs outp outn tail tank0 tank1 tank2 tank3 sro_vss sro
Vtail sro_vss 0 0

* TANK COIL AND LOADS
* Each node carries what tank_load measures of the LNA and the detector at 2.44 GHz.
Xtank outp outn vdd coil_tank
Cload_p outp 0 {load_p_ff*1f}
Cload_n outn 0 {load_n_ff*1f}
Rload_p outp vdd {1/(load_p_us*1u)}
Rload_n outn vdd {1/(load_n_us*1u)}

* SEED
* mode 0: a burst of about 1 ns as gate1 falls, one stage delay before the on-phase, so the tank has
* decayed by the start-up crossing and the envelope's minimum marks it. mode 1: a steady carrier that
* saturates the tank. mode 2: a small steady carrier of the frequency on node freq (GHz), linear at
* every code.
.param iseed=2u isat=20u icw=3n
Vmode mode 0 0
Vfreq freq 0 2.44
Egate gate_copy 0 xring.gate1 0 1
Rgate gate_copy gate_late 1k
Cgate gate_late 0 1p
Bwindow window 0 V=0.25*(1 + tanh(({vdd/2} - v(xring.gate1))/0.05))*(1 + tanh((v(gate_late) - {vdd/2})/0.05))
Bseed outn outp I=(v(mode) < 0.5 ? {iseed}*v(window) : (v(mode) < 1.5 ? {isat} : {icw}))*sin(6.283185307179586e9*v(freq)*time)
Rseed outp outn 1meg

* QUENCH COUNT
* One count a period, as tapa falls, half a period after each on-phase begins.
Venable enable 0 pwl(0 0 20n 0 21n {vdd})
Bclock count_clock 0 V={vdd} - v(tapa)
.include benches/count.inc

* The run stops each time the count passes this level, which the search raises by one a quench.
Vstop_level stop_level 0 4.5

* KLU for the transient, started from the sparse solver's operating point as the receiver benches are.
.option klu
.csparam vhalf={vdd/2}
.csparam vlevel={vdd}
.csparam target={target_db}
.csparam with_carriers={carriers}
.csparam with_saturation={saturate}
.csparam fixed={fixed_code}

.control
save outp outn tapa qclk count stop_level vtail#branch vqbuf#branch

* Vectors that outlive one quench's linearized plot are kept in the constants plot, which every plot
* sees.
setplot const
let now = 0
let tfrom = 0
let tto = 0
let sigma = 0
let decay = 0
let x_peak = 0
let f_ghz = 0
let istart_ma = 0
let quench_edge_ns = 0
let ton_ns = 0
let crossing_ns = 0
let peak_ns = 0
let clock_ns = 0
let ton_start_ns = 0
let itail_peak_ma = 0
let ioff_na = 0
let off_ratio = 0
let amp_v = 0
let tail_code = 0
let growth_gain_db = 0

* STEPS
* 0 to 2 search by secant steps on the gain in dB, from code 32 and a nominal slope of 0.8 dB a code,
* and 3 grows a burst at the code they end on, or the search ends earlier once a step keeps its code. Then one quench saturates it if asked, and five read
* small carriers at the found code if asked. A fixed code skips the search and starts at step 3.
let carrier_ghz = vector(5)
let carrier_ghz[0] = 2.37
let carrier_ghz[1] = 2.44
let carrier_ghz[2] = 2.51
let carrier_ghz[3] = 2.30
let carrier_ghz[4] = 2.58
let carrier_level = vector(5)
let grow_step = 6
let first_carrier = grow_step + 1 + with_saturation
let steps = first_carrier + with_carriers
let code = 32
let code_before = 32
let gain_before = 0
let slope = 0.8
let next = 32
let low_code = -1
let low_gain = 0
let high_code = 64
let high_gain = 0
let done = 0
let step = 0
let threshold = 4.5
let failed = 0

if fixed >= 0
  let code = fixed
  let step = grow_step
end

* The first code goes on the pins before the quench that reads it; later codes go on at each stop,
* half a period before the next on-phase.
let bit_level = vlevel*(floor(code/1) - 2*floor(code/2))
alter vtrim0 dc = $&bit_level
let bit_level = vlevel*(floor(code/2) - 2*floor(code/4))
alter vtrim1 dc = $&bit_level
let bit_level = vlevel*(floor(code/4) - 2*floor(code/8))
alter vtrim2 dc = $&bit_level
let bit_level = vlevel*(floor(code/8) - 2*floor(code/16))
alter vtrim3 dc = $&bit_level
let bit_level = vlevel*(floor(code/16) - 2*floor(code/32))
alter vtrim4 dc = $&bit_level
let bit_level = vlevel*(floor(code/32) - 2*floor(code/64))
alter vtrim5 dc = $&bit_level
stop when v(count) > v(stop_level)
tran 20p 3u 0 20p

while step < steps
  let now = time[length(time)-1]
  linearize outp outn tapa qclk vtail#branch

  * ON-PHASE OF THE QUENCH JUST ENDED
  let tfrom = now - 95e-9
  let tto = now - 15e-9
  set tfrom_value = "$&tfrom"
  set tto_value = "$&tto"
  let ton_start = 0
  meas tran ton_start when v(tapa)=$&vhalf rise=1 from=$tfrom_value to=$tto_value
  if ton_start = 0
    echo "error: no on-phase found before the stop at $&now s"
    quit 1
  end
  let tq = ton_start - 20e-9
  let vd = v(outp) - v(outn)
  let avd = abs(vd)
  let it = i(vtail)
  let t0 = time[0]
  let dt = time[1] - time[0]
  let half = floor(0.21e-9/dt)

  if step <= grow_step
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
    let gain_db = 20*log10(env[kmax]/env[kmin])
    echo "quench at $&ton_start s: code $&code, gain $&gain_db dB"
    if kmin = 0
      let failed = 1
    end
    if tenv[kmax] - tenv[kmin] < 5e-9
      let failed = 1
    end
  end

  * SEARCH STEP
  * The codes read so far bracket the target once one reads at or under it and one over it, and the
  * next code is then interpolated between the two. Until then the code moves by a secant step, on the
  * slope of the last two quenches once that is positive, by at most 24. The search ends on the nearer
  * of two neighbouring codes around the target, at an end of the range, or after six quenches.
  if step < grow_step
    if gain_db <= target
      if code > low_code
        let low_code = code
        let low_gain = gain_db
      end
    else
      if code < high_code
        let high_code = code
        let high_gain = gain_db
      end
    end
    if step > 0
      if abs(code - code_before) > 0.5
        let measured = (gain_db - gain_before)/(code - code_before)
        if measured > 0.2
          let slope = measured
        end
      end
    end
    let code_before = code
    let gain_before = gain_db
    let done = 0
    if low_code >= 0
      if high_code <= 63
        if high_code - low_code <= 1
          let done = 1
          let next = low_code
          if high_gain - target < target - low_gain
            let next = high_code
          end
        else
          let next = floor(low_code + (target - low_gain)*(high_code - low_code)/(high_gain - low_gain) + 0.5)
          if next <= low_code
            let next = low_code + 1
          end
          if next >= high_code
            let next = high_code - 1
          end
        end
      end
    end
    if low_code < 0 | high_code > 63
      let change = (target - gain_db)/slope
      if change > 24
        let change = 24
      end
      if change < -24
        let change = -24
      end
      let next = floor(code + change + 0.5)
      if next < 0
        let next = 0
      end
      if next > 63
        let next = 63
      end
      if next = code
        let done = 1
      end
    end
    if step = grow_step - 1
      if done = 0
        let done = 1
        let next = low_code
        if low_code < 0
          let next = high_code
        end
      end
    end
    if done = 1
      if next = code
        let step = grow_step
      else
        let step = grow_step - 1
      end
    end
    let code = next
  end

  * GROWTH AT THE FOUND CODE
  if step = grow_step
    let tmin = tenv[kmin]
    let tmax = tenv[kmax]
    let ic = floor((tmin - t0)/dt)
    let istart = mean(it[ic-half,ic+half])

    * Least-squares slopes of the log envelope, 2 to 7 ns after the crossing for growth and 1 to
    * 8 ns after the peak for decay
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

    * Carrier frequency from the rising zero crossings of vd during growth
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
    if ncross < 10
      let failed = 1
    end
    let f_ghz = (ncross - 1)/(tlast - tfirst)/1e9

    * Quench edge through the start-up current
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
    if thi = 0
      let failed = 1
    end
    let quench_edge_ns = (thi - tlo)*1e9

    * Tail currents over this period, and outside the on-phase against the start-up current
    let ia = floor((tq + 15e-9 - t0)/dt)
    let ib = floor((tq + 65e-9 - t0)/dt)
    let itail_peak_ma = vecmax(it[ia,ib])*1e3
    let ioa = floor((ton_start + 13e-9 - t0)/dt)
    let iob = floor((ton_start + 45e-9 - t0)/dt)
    let ioc = floor((ton_start - 15e-9 - t0)/dt)
    let iod = floor((ton_start - 1e-9 - t0)/dt)
    let ioff = vecmax(it[ioa,iob])
    if vecmax(it[ioc,iod]) > ioff
      let ioff = vecmax(it[ioc,iod])
    end
    let ioff_na = ioff*1e9
    let off_ratio = ioff/istart

    * On-phase as the width of the tail current above half its peak
    let ihalf = 0.5*vecmax(it[ia,ib])
    let i = ia
    let ton_a = 0
    let ton_b = 0
    while i < ib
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
    if ton_b = 0
      let failed = 1
    end
    let ton_ns = (ton_b - ton_a)*1e9

    * Comparator clock after the on-phase, and the tail current of the period for the model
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
    if clock_ns = 0
      let failed = 1
    end
    wrdata tail_growth.txt it
    let crossing_ns = (tmin - ton_start)*1e9
    let peak_ns = (tmax - ton_start)*1e9
    let istart_ma = istart*1e3
    let x_peak = 1 + sigma/decay
    let ton_start_ns = ton_start*1e9
    let tail_code = code
    let growth_gain_db = gain_db
  end

  * SATURATED AMPLITUDE AT THE FOUND CODE
  if step = grow_step + 1
  if with_saturation > 0.5
    let ia = floor((ton_start - t0)/dt)
    let ib = floor((ton_start + 15e-9 - t0)/dt)
    let amp_v = (vecmax(vd[ia,ib]) - vecmin(vd[ia,ib]))/2
  end
  end

  * SMALL CARRIERS AT THE FOUND CODE
  * The level of each on-phase is its peak 4 to 16 ns after tapa rises.
  if step >= first_carrier
    let ia = floor((ton_start + 4e-9 - t0)/dt)
    let ib = floor((ton_start + 16e-9 - t0)/dt)
    let carrier_level[step - first_carrier] = vecmax(avd[ia,ib])
  end

  * SET UP THE NEXT QUENCH
  setplot tran1
  if step < grow_step
    let bit_level = vlevel*(floor(code/1) - 2*floor(code/2))
    alter vtrim0 dc = $&bit_level
    let bit_level = vlevel*(floor(code/2) - 2*floor(code/4))
    alter vtrim1 dc = $&bit_level
    let bit_level = vlevel*(floor(code/4) - 2*floor(code/8))
    alter vtrim2 dc = $&bit_level
    let bit_level = vlevel*(floor(code/8) - 2*floor(code/16))
    alter vtrim3 dc = $&bit_level
    let bit_level = vlevel*(floor(code/16) - 2*floor(code/32))
    alter vtrim4 dc = $&bit_level
    let bit_level = vlevel*(floor(code/32) - 2*floor(code/64))
    alter vtrim5 dc = $&bit_level
  end
  if step = grow_step
    if with_saturation > 0.5
      alter vmode dc = 1
    end
  end
  if step >= first_carrier - 1
    if step < steps - 1
      let next_ghz = carrier_ghz[step - first_carrier + 1]
      alter vmode dc = 2
      alter vfreq dc = $&next_ghz
    end
  end
  let step = step + 1
  let threshold = threshold + 1
  alter vstop_level dc = $&threshold
  if step < steps
    resume
  end
end

if failed > 0.5
  echo "error: the growth at one of the quenches was not found"
  quit 1
end
echo "code_tail = $&tail_code"
echo "gain_db = $&growth_gain_db"
echo "sigma_per_ns = $&sigma"
echo "decay_per_ns = $&decay"
echo "x_peak = $&x_peak"
echo "f_ghz = $&f_ghz"
echo "istart_ma = $&istart_ma"
echo "quench_edge_ns = $&quench_edge_ns"
echo "ton_ns = $&ton_ns"
echo "crossing_ns = $&crossing_ns"
echo "peak_ns = $&peak_ns"
echo "clock_ns = $&clock_ns"
echo "ton_start_ns = $&ton_start_ns"
echo "itail_peak_ma = $&itail_peak_ma"
echo "ioff_na = $&ioff_na"
echo "off_ratio = $&off_ratio"
if with_saturation > 0.5
  echo "amp_v = $&amp_v"
end
if with_carriers > 0.5
  let k = 0
  while k < with_carriers
    let ghz = carrier_ghz[k]
    let level_mv = 1e3*carrier_level[k]
    echo "carrier_$&k ghz $&ghz level $&level_mv mV"
    let k = k + 1
  end
end
.endc
.end
