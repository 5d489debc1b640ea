# 2.44 GHz super-regenerative OOK receiver

The receiver takes 10 Mb/s on-off keyed data at 2.40 to 2.48 GHz from a 50 ohm antenna port and gives one decided bit per quench period on a CMOS output. It is a synchronous super-regenerative receiver on SKY130 for a body-area-network sensor chip, running from the chip's 1.8 V digital rail (1.62 to 1.98 V) from -20 to 85 C. A -60 dBm 1 is decided with no error at every corner, at about 5.5 mW.

Every timing and gain quantity of the super-regeneration is tied to a reference. A current-starved ring sets the quench, and its 6-bit DAC is trimmed at start-up against the chip's 10 MHz clock, so one quench falls in each 100 ns bit over process and temperature. The on-phase is one stage delay of that ring. The oscillator's peak tail current comes from a constant-gm reference whose resistor is a MIM switched at the quench rate, so the pair's gm follows f C of a MIM as the tank's loss does. The decision level is a ratio of the threshold input, taken against an exact replica of the detector.

## Block diagram

```
 ant ─ Lg ─┬─[lna]── tank P ─┬─[sro]─┬── tank N ─┐      centre-tapped coil to VDD
           Ls      (dummy half on tank N)       │ tail  │
                              └─[det]─ det_out ─┼───────┘── [comp] ── data
                                [rep]─ rep_out ─┘    vth ┘     ▲ clk
 iref, code[5:0] ─[ring]── tapa, tapb ─[qbuf]── tail (on-phase, constant-gm reference)
                     └── qclk ──► quench_cal (clk_ref, start) ──► code[5:0], done, fail
```

| Block | Cell | What it does |
|---|---|---|
| LNA | `cells/lna.spice` | Cascode with inductive degeneration into tank P, and a dummy half biased on at the same current on tank N |
| Oscillator | `cells/sro.spice` | NMOS cross-coupled pair on the LC tank (4.3 nH centre-tapped coil, Q = 10) with MIM tank capacitors; drawn |
| Quench ring | `cells/ring.spice` | Five current-starved stages, a base mirror and a 6-bit binary-weighted DAC, tap inverters; drawn |
| Quench buffer | `cells/qbuf.spice` | On-phase as tapa AND NOT tapb, steering buffer, constant-gm tail reference with a switched MIM and start-up, tail diode behind a 4 kohm gate filter |
| Detector and replica | `cells/det.spice`, `cells/rep.spice` | Source-follower max detector of both tank nodes, and its copy with the gates AC-coupled to VDD |
| Comparator | `cells/comp.spice` | StrongARM latch with SR latch, clocked by qclk as the on-phase ends |
| Calibration logic | `rtl/quench_cal.sv` | Successive approximation of the DAC code against the reference, in the chip's digital supply |
| Model | `model/` | Real-number SystemVerilog model of the receiver for chip-level simulation |

The coils are lumped models (L with a series R for Q = 10 at 2.44 GHz) in `cells/coils.spice`, kept outside the drawn core.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| ant | in | antenna, 50 ohm |
| vth | in | threshold, 1.2 V nominal through about 1 kohm; the decision level is (1 - r) vth with r = 0.95 |
| iref | in | ring reference current, 20 uA into the cell from VDD |
| ibias | in | LNA reference current, 100 uA into the cell from VDD |
| code0 to code5 | in | DAC code, driven by quench_cal on the same rail |
| data | out | decided bit, updated at each rising qclk edge; drives one sky130_fd_sc_hd inverter |
| qclk | out | quench clock, one period a bit, rising as the on-phase ends |
| vdd, vss | supply | 1.62 to 1.98 V |

The calibration logic's ports:

| Port | Direction | Meaning |
|---|---|---|
| clk_ref | in | 10 MHz reference |
| rst_n | in | asynchronous reset, released synchronously inside |
| start | in | a rising edge starts a search |
| qclk | in | the ring's clock |
| code[5:0] | out | DAC code |
| done | out | the search has finished |
| fail | out | the target lies outside the DAC's range; raised with done |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Carrier | 2.40 to 2.48 GHz |
| Data rate | 10 Mb/s OOK, one bit a quench |
| Input level | -60 dBm at the matched port for a 1 (316 uV peak) |
| Reference | 10 MHz |

## Use

- Apply the supply, the two reference currents and the threshold. The tail reference starts on its own (bias_startup below).
- Release rst_n and give start a rising edge on clk_ref. Each of the six steps waits four reference cycles for the DAC and counts ring cycles over 128 reference cycles. A count of 129 or more is too fast and clears the bit under test. done rises about 81 us after reset release (80.85 us in the model). When every trial was too fast, code 0 is measured in a seventh window and done rises after about 94.1 us.
- fail rises with done when code 0 is still too fast (a count of 129 or more) or code 63 is still too slow (a count of 127 or less). The code is then at the end of its range and the quench is not within 2% of 10 MHz.
- After the search, the quench is within one DAC step or one count of 10 MHz. The transmitter's bits must be aligned so that each bit's centre falls on the oscillator's start-up, one on-phase (9 to 12 ns over the corners) before the rising qclk edge that decides it. The delay-locked loop that will align the quench to the data is not part of this IP.
- The testbenches read data 30 ns after each rising qclk edge.

## Performance

Figures are from run C7, `.ci/run` on a clean clone of commit ce4ae41 (values.csv of its receiver configuration, which is identical to that of run C6 on commit bab7126), at the five corners of the locked limits: tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C) and ss_hot (1.62 V, 85 C) with res and cap high, ff_cold (1.98 V, -20 C) and ff_hot (1.98 V, 85 C) with res and cap low. Receiver rows simulate the drawn oscillator core and ring from their extraction (capacitance only), with the LNA, quench buffer, detector, replica and comparator as schematics. Mismatch runs use fixed seeds at tt. Bold figures miss their limit.

| Figure | Limit | tt | Worst (corner) | Mismatch | Netlist |
|---|---|---|---|---|---|
| Bit errors, -60 dBm, code on pins | 0 | 0 | | 0 in each of 5 samples | extracted core |
| Bit errors, -60 dBm, calibrated code | 0 | 0 | 0 (every corner) | | extracted core |
| Smallest 1 over largest 0 at the detector | 10 dB min | 47.8 dB | 41.3 dB (ss_hot) | 25.6 dB (5 samples, code on pins) | extracted core |
| Peak oscillator power at the antenna port | -30 dBm (stretch -40) | -70.5 dBm | -70.1 dBm (ff_hot) | | extracted core |
| Bit errors, -57 dBm with a 100 mV p-p 24 MHz square wave on VDD | 0 | 0 | **1 (ss_hot)** | | extracted core |
| 1s decided in silent bits under the square wave | 0 | 0 | 0 (every corner) | **1 in sample 1 of 3 (recorded, not in CI)** | extracted core |
| Average power while receiving | 10 mW | 5.51 mW | | | extracted core |
| Quench frequency error after calibration | 2% | 0.78% | 0.78% (tt) | 1.11% (20 samples) | extracted ring |
| Same at ff_cold and 1.94 V | 2% | | 0.66% | | extracted ring |
| Tail reference start-up after a 1 us supply ramp | 10 us | 1.12 us | 1.36 us (ss_hot) | | extracted core |
| S11, 2.40 to 2.48 GHz | -10 dB | -24.7 dB | -14.2 dB (ss_hot) | | schematic LNA |
| Search time, model with the logic | 100 us | 80.85 us | 80.85 us | | model |
| Model bit errors, 32-bit PRBS at -60 dBm | 0 | 0 | 0 (every corner) | | model |
| Model against transistors, 12 decisions that differ | 0 | 0 | | | model and extracted core |
| Model against transistors, smallest 1 | 2 dB | 1.48 dB | | | model and extracted core |
| Model's calibrated frequency error | 2% | 0.51% | 0.51% (tt) | | model |
| Sensitivity at a bit error rate of 1e-3 (stretch, estimate from .noise) | -75 dBm | **-66.9 dBm** | **-65.4 dBm (ss_hot)** | | schematic LNA, extracted core |

The project's own rows, from the same run:

| Figure | Limit | tt | Worst (corner) | Netlist |
|---|---|---|---|---|
| Smallest 1 at the detector | 92 mV min | 246 mV | 116 mV (ss_hot) | extracted core |
| Largest 0 at the detector | 23 mV | under 1 mV | under 1 mV | extracted core |
| Largest 0 under the square wave | 23 mV | 6.8 mV | 8.3 mV (ff_cold) | extracted core |
| Regenerative gain over the on-phase | 35 to 60 dB | **60.7 dB** | **63.0 dB (ss_cold)**, 51.7 dB (ss_hot) | extracted core |
| Gain loss over carriers from 2.30 to 2.58 GHz | 5 dB | | **19.0 dB (ff_cold)**, **18.4 dB (ss_hot)** | extracted core |
| Tail reference settled within 5% | 200 ns | 136 ns | **305 ns (ff_hot)** | extracted core |
| Tail current outside the on-phase over the start-up current | 0.1 | | 0.002 (ff_cold) | extracted core |
| Comparator offset, with the followers | 5 mV sigma | 3.72 mV (20 samples) | | schematic |
| Detector level of a burst grown to 0.4 V per side | 92 mV min | 143 mV | 130 mV (ff_hot) | schematic |

The calibration logic passes its self-checking bench in Icarus and in Verilator (38 cases, 180 searches, no failed check) and its reset test (no unknown output). Through the stock OpenROAD flow on sky130_fd_sc_hd it routes with no DRC or antenna violation on a die of 11,882 um2, and with a 5% derate its worst setup and hold slacks are 43.5 and 1.03 ns at the slow corner (ss, 100 C, 1.60 V) and 47.8 and 0.16 ns at the fast corner (ff, -40 C, 1.95 V), with clk_ref at 100 ns and qclk at 50 ns.

## Curves

The curves are drawn from the run folders of C6, whose figures C7 repeated.

S11 of the schematic LNA at the five corners (C6's LNA decks rerun on a sweep from 2.2 to 2.7 GHz), and the quench frequency against the DAC code from ring_cal's eight-code tables, with the calibrated code of each corner:

![S11](lna_s11.png) ![f(code)](ring_fcode.png)

The receiver at tt with the code on pins (C6's rx_typ run): the OOK source, the detector against the replica, and the decisions.

![Receiver at typical](rx_typ_tt.png)

The oscillator's level against the carrier at the two corners where the tank sits furthest off 2.44 GHz (C6's sro_detune runs), and the model's noisy 0 and 1 levels over 10,000 quenches each against the decision level (C6's model runs).

![Gain against carrier](sro_detune.png)

![Model levels](model_levels.png)

The drawn oscillator core and quench ring, and the routed calibration logic of C6's flow run:

![Oscillator core](sro_layout.png) ![Quench ring](ring_layout.png) ![Calibration logic](logic_layout.png)

The curves are made by `scripts/plot_curves.py`, `scripts/plot_rx.py` and `scripts/plot_layout.py` from a signoff run's folders.

## Supply ripple

With a 100 mV p-p, 24 MHz square wave on VDD and -57 dBm, the receiver decodes at every corner but ss_hot, where it loses the 1 after the silent bit whose start-up takes the falling edge (27.1 mV against the 46 mV decision level). The ring's on-phase follows the supply (9.3 to 13.8 ns under the square wave at ss_hot against 11.4 ns without it), so a 1 in a short on-phase does not saturate at the corner of least gain. In the mismatch record, sample 1 of 3 decides that silent bit as a 1. The fix, control mirrors held to their own rails and an on-phase timed on a ramp from ground, changes the drawn ring and is not built.

## Noise

ngspice transients are noiseless, so the silent bits in silicon are judged by estimates. The table gives them at -60 dBm and the bench's decision level.

| Estimate | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Seeded noisy transistor run, false-1 probability (9 silent bits, fitted) | 0.30 | | | | |
| Model, false-1 probability (10,000 quenches) | 0.38 | 0.64 | 0.0024 | 0.098 | 0.43 |
| Model, miss probability (10,000 quenches) | 0 counted | 0 counted | 0 counted | 0 counted | 0 counted |
| Model, gain at the nominal tail current | 58.7 dB | 62.7 dB | 51.0 dB | 55.5 dB | 58.8 dB |
| Model, gain window where both are at most 1e-3 | 33.1 to 50.1 dB | 46.9 to 50.9 dB | 48.3 to 50.5 dB | 47.7 to 50.9 dB | empty |
| .noise, seed of a 1 over the rms noise seed | 30.2 dB | 18.5 dB | 18.1 dB | 6.6 dB | 14.2 dB |

All figures are from C7 and equal C6's. The model's 0 levels at tt lie 5.3 mV (mean) and 7.6 mV (largest of nine) above those of the seeded noisy transistor run, whose figures C5 and C6 printed alike (a mean of 35.5 mV and a largest of 73.6 mV). At every corner but ss_hot the regenerative gain lies above the window, so noise alone decides a large share of the silent bits as 1s. A -60 dBm 1 seeds the tank at about 25 dB above the noise at tt, so the fix is the gain's operating point, a gain calibration at start-up against the rate at which noise alone triggers the comparator, with the tank trim for the detuned corners. It is not part of this release.

## Known limits

These rows are unmet and listed in the project's pending list with their causes and attempts: the ripple row at ss_hot, the gain window (above 60 dB at tt, ss_cold and ff_hot), the detuning loss at ss_hot and ff_cold, the reference settling at ff_hot, the noise estimates above, and the stretch sensitivity. The tank sits 120 to 140 MHz off 2.44 GHz at the ss and ff corners, and a switched-MIM tank trim is the planned fix.
