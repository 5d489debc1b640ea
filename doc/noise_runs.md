# Noisy receiver runs

Long runs of the rx_noise bench (`make noise`), each appended as printed, failures included. Every figure is an estimate from one seeded noisy transient at the corner's calibrated code, with the -60 dBm 1s and the silent bits of the bench's own pattern.

## 2026-12-21 00:59 UTC, commit fc963de with uncommitted changes

Long run of rx_noise with 40 silent bits and 20 1s at ff_cold. signoff sim exited with 1.

### ff_cold

```
rx_noise: ngspice exited with -15 on rx_noise; see its log
```

The run was stopped after 35 minutes of CPU, because with every node saved the three long runs together would have exhausted the machine's memory.

## 2026-12-21 00:59 UTC, commit 9596a75

Long run of rx_noise with 40 silent bits and 20 1s at tt. signoff sim exited with 1. The run started at 23:55 UTC on commit 9596a75, and its record was written after later commits.

### tt

```
code = 28
sent: 100100100100100100100100100100100100100100100100100100100100
decisions: 100110110110100100100101111100110111110100101100110100100101
lna_input_gamma = 1.703
Figures below are estimates from one seeded noisy transient.
false_ones = 13
misses = 0
zeros_judged = 40
ones_judged = 20
zero_mean_mv_estimate = 38.2599
zero_rms_mv_estimate = 44.6977
zero_max_mv_estimate = 93.4166
zero_after_one_max_mv_estimate = 73.7621
zero_after_zero_max_mv_estimate = 93.4166
rayleigh_sigma_mv_estimate = 31.6061
rayleigh_ks_distance_estimate = 0.0979908
p_false_one_estimate = 0.346761
one_mean_mv_estimate = 150.192
one_std_mv_estimate = 3.17613
one_min_mv_estimate = 146.552
p_miss_estimate = 2.51966e-236
decision_level_mv = 46
cpu_s = 3809.2
```

## 2026-12-21 01:10 UTC, commit fc963de

Long run of rx_noise with 40 silent bits and 20 1s at ss_hot. signoff sim exited with 1.

### ss_hot

```
code = 41
sent: 100100100100100100100100100100100100100100100100100100100100
decisions: 110100100110100101100100100100100100100100100100100100100100
lna_input_gamma = 1.841
Figures below are estimates from one seeded noisy transient.
false_ones = 3
misses = 0
zeros_judged = 40
ones_judged = 20
zero_mean_mv_estimate = 16.9003
zero_rms_mv_estimate = 22.7192
zero_max_mv_estimate = 62.8924
zero_after_one_max_mv_estimate = 62.8924
zero_after_zero_max_mv_estimate = 52.8685
rayleigh_sigma_mv_estimate = 16.0649
rayleigh_ks_distance_estimate = 0.266961
p_false_one_estimate = 0.0165812
one_mean_mv_estimate = 145.647
one_std_mv_estimate = 14.1345
one_min_mv_estimate = 126.506
miss_sigmas_estimate = 7.04989
p_miss_estimate = 8.95318e-13
decision_level_mv = 46
cpu_s = 3820.2
```

## 2026-12-21 01:24 UTC, commit 8f0e061

Long run of rx_noise with 40 silent bits and 20 1s at ff_cold. signoff sim exited with 1.

### ff_cold

```
rx_noise: ngspice exited with -15 on rx_noise; see its log
```

The run was stopped after 16 minutes of CPU. The short run at ff_cold had taken 998 s for twelve bits, so the long one would have needed about 70 minutes and could not finish in the time left.
