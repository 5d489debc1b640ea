Quench buffer off-phase tail current against the SRO start-up current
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
Xs outp outn tail sro_vss sro
Vtail sro_vss 0 0

* TANK COILS AND STAND-IN LOADS
Xtank outp outn vdd coil_tank
Cload_p outp 0 60f
Cload_n outn 0 60f

* SEED
* A short burst that has died away before the tail starts, so the envelope minimum marks the start-up crossing.
* It falls in the eighth quench period, after the switched-capacitor reference has settled.
.param tq=700n
.param iseed=2u tseed={tq+16n}
Iseed outn outp sin(0 {iseed} 2.44g {tseed} 2e9)
Rseed outp outn 1meg

.control
save outp outn vtail#branch
tran 5p 820n 600n 5p
linearize
let tq = 700e-9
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
* Both stretches where the taps agree, and the time before the on-phase
meas tran ioff_a max it from=733n to=769n
meas tran ioff_b max it from=772n to=819n
meas tran ioff_c max it from=705n to=719n
let ioff = ioff_a
if ioff_b > ioff
  let ioff = ioff_b
end
if ioff_c > ioff
  let ioff = ioff_c
end
let off_ratio = ioff/istart
let istart_ma = istart*1e3
let ioff_na = ioff*1e9
if kmin > 0
  if env[kmin] < env[kmin+20]
    echo "istart_ma = $&istart_ma"
    echo "ioff_na = $&ioff_na"
    echo "off_ratio = $&off_ratio"
  end
end
.endc
.end
