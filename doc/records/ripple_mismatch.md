# ripple_mismatch

Written by scripts/record.sh, one entry a run, newest last.

## 2026-12-21T07:00Z, commit f51942f

Command: `signoff sim signoff/receiver.toml rx_ripple --corner tt --samples 3`, exit status 0.

```
rx_ripple tt: code=25, errors=0, false_ones=0, zeros_max_mv=8.2921, ones_min_mv=158.99, silent_crossing_ns=318.8, rise_edge_offset_ns=2.743, fall_edge_offset_ns=0.709, cpu_s=842.8
rx_ripple tt mismatch: code=23..29(sigma 3.06), errors=0..5(sigma 2.89), false_ones=0..5(sigma 2.89), zeros_max_mv=7.592..241.62(sigma 135), ones_min_mv=68.293..298.51(sigma 121), silent_crossing_ns=314.7..325.6(sigma 5.54), rise_edge_offset_ns=2.19..2.534(sigma 0.195), fall_edge_offset_ns=-0.375..0.663(sigma 0.563), cpu_s=628.1..822.1(sigma 104)
row rx_ripple_errors, met on the schematic: 0 bits (at most 0) at tt
row ripple_zero_level, met on the schematic: 8.29207 mV (at most 23) at tt
row ripple_false_ones, met on the schematic: 0 bits (at most 0) at tt
```

## 2026-12-21T12:55Z, commit 019ac5a

Command: `signoff sim signoff/receiver.toml rx_ripple --corner tt --samples 3`, exit status 0.

```
rx_ripple tt: code=25, errors=0, false_ones=0, zeros_max_mv=6.8231, ones_min_mv=153.19, fall_edge_bit=1, fall_edge_ns=371.1, fall_edge_gap_ns=12.218, fall_edge_offset_ns=-0.029, rise_edge_bit=7, rise_edge_ns=979.9, rise_edge_gap_ns=25.516, rise_edge_offset_ns=-0.017, cpu_s=199.2
rx_ripple tt mismatch: code=23..29(sigma 3.06), errors=0..1(sigma 0.577), false_ones=0..1(sigma 0.577), zeros_max_mv=6.1067..237.31(sigma 133), ones_min_mv=85.675..311.35(sigma 118), fall_edge_bit=1, fall_edge_ns=315.3..400.1(sigma 48.3), fall_edge_gap_ns=39.769..42.252(sigma 1.25), fall_edge_offset_ns=-0.049..-0.004(sigma 0.0242), rise_edge_bit=7, rise_edge_ns=904.4..1015(sigma 59.5), rise_edge_gap_ns=23.33..44.97(sigma 10.9), rise_edge_offset_ns=-0.031..0.011(sigma 0.0225), cpu_s=172.4..184.4(sigma 6.17)
row rx_ripple_errors, met on the schematic: 0 bits (at most 0) at tt
row ripple_zero_level, met on the schematic: 6.82309 mV (at most 23) at tt
row ripple_false_ones, met on the schematic: 0 bits (at most 0) at tt
```

## 2026-12-21T19:50Z, commit 203e487

Command: `signoff sim signoff/receiver.toml rx_ripple --corner tt --samples 3`, exit status 1.

```
rx_ripple tt: code=33, tank_code=6, tail_code=31, onphase_min_ns=10.503, onphase_max_ns=10.701, onphase_spread_pct=0.937, errors=0, false_ones=0, zeros_max_mv=7.8742, ones_min_mv=131.47, fall_edge_bit=1, fall_edge_ns=365.2, fall_edge_gap_ns=47.99, fall_edge_offset_ns=-0.075, rise_edge_bit=7, rise_edge_ns=960.5, rise_edge_gap_ns=11.977, rise_edge_offset_ns=-0.046, cpu_s=629.6
rx_ripple tt mismatch: 3 of 3 runs failed: the command of bench rx_ripple exited with 1: rx_ripple: ngspice exited with 1 on tail_cal; see tail_cal.log; see build/signoff/receiver.sim.rx_ripple/spec/rx_ripple/tt_sample_1/command.log
row rx_ripple_errors, met on the schematic: 0 bits (at most 0) at tt
row ripple_zero_level, met on the schematic: 7.87423 mV (at most 23) at tt
row ripple_false_ones, met on the schematic: 0 bits (at most 0) at tt
row ripple_onphase, met on the schematic: 0.937 % (at most 3) at tt
```
