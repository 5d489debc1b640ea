# Noisy receiver runs

Long runs of the rx_noise bench (`make noise`), each appended as printed, failures included. Every figure is an estimate from one seeded noisy transient at the corner's calibrated code, with the -60 dBm 1s and the silent bits of the bench's own pattern.

