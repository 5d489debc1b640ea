* Seeded white noise for transients, one Gaussian sample per unit of x, joined linearly
* noise_white(x, seed) has unit variance at integer x. Its samples come from a hash of the index and
* the seed, so a run repeats exactly and puts no breakpoint at the samples. It is zero at x = 0 and
* ramps in over the first 50 samples, so the operating point sees no noise; with noise there, the
* receiver's gmin and source stepping both failed.
.func noise_frac(x) {x - floor(x)}
.func noise_hash(n, s) {noise_frac(sin(noise_frac(sin(n*12.9898 + s*78.233)*43758.5453)*6283.1853 + n*0.7071067 + s*3.1)*43758.5453)}
.func noise_gauss(n, s) {sqrt(-2*ln(1 - noise_hash(n, s)))*cos(6.283185307179586*noise_hash(n, s + 0.5))}
.func noise_white(x, s) {min(x/50, 1)*(noise_gauss(floor(x), s)*(1 - noise_frac(x)) + noise_gauss(floor(x) + 1, s)*noise_frac(x))}
