# Noisy receiver runs

Long runs of the rx_noise bench (`make noise`), each appended as printed, failures included. Every figure is an estimate from one seeded noisy transient at the corner's calibrated code, with the -60 dBm 1s and the silent bits of the bench's own pattern.

## 2026-12-21 00:59 UTC, commit fc963de with uncommitted changes

Long run of rx_noise with 40 silent bits and 20 1s at ff_cold. signoff sim exited with 1.

### ff_cold

```
rx_noise: ngspice exited with -15 on rx_noise; see its log
```

The run was stopped after 35 minutes of CPU, because with every node saved the three long runs together would have exhausted the machine's memory.
