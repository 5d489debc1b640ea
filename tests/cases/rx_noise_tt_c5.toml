run = "C5, rx_noise at tt, commit a0a4ef3, tail-edge filter"
bench = "rx_noise"
corner = "tt"
silent_bits = 9
ones = 3
zero_mean_mv = 35.5
zero_max_mv = 73.6
