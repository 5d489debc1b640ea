* Two-phase count of the rising edges of count_clock while enable is high
* The master loads the rounded count plus one while the clock is low and the count copies the master
* while it is high, so every period adds exactly one whatever the integration method or the step.
Bload_phase load_phase 0 V=0.5*(1 + tanh(({0.3*vdd} - v(count_clock))/0.03))
Bcopy_phase copy_phase 0 V=0.5*(1 + tanh((v(count_clock) - {0.7*vdd})/0.03))
Bmaster 0 master I=1e-3*(v(enable) > {vdd/2} ? v(load_phase)*(floor(v(count) + 0.5) + 1 - v(master)) : -v(master))
Cmaster master 0 1p
Bcount 0 count I=1e-3*(v(enable) > {vdd/2} ? v(copy_phase)*(v(master) - v(count)) : -v(count))
Ccount count 0 1p
