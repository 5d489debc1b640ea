# 2.44 GHz super-regenerative OOK receiver

The receiver takes 10 Mb/s on-off keyed data at 2.40 to 2.48 GHz from a 50 ohm antenna port and gives one decided bit per quench period on a CMOS output. It is a synchronous super-regenerative receiver on SKY130 for a body-area-network sensor chip, running from the chip's 1.8 V digital rail (1.62 to 1.98 V) from -20 to 85 C. In a noiseless transient of the extracted core a -60 dBm 1 is decided with no error at every corner, at about 5.5 mW. Transients carry no noise, so what thermal noise does to a silent bit is given beside it as estimates: the real-number model, over 10,000 silent and 10,000 -60 dBm quenches a corner at the found trim codes, counts no false 1 and no miss at any corner (section Noise).

Every timing and gain quantity of the super-regeneration is tied to a reference. A current-starved ring sets the quench, and its 6-bit DAC is trimmed at start-up against the chip's 10 MHz clock, so one quench falls in each 100 ns bit over process and temperature. The on-phase is one stage delay of that ring. The oscillator's peak tail current comes from a constant-gm reference whose resistor is a MIM switched at the quench rate, so the pair's gm follows f C of a MIM as the tank's loss does. The decision level is a ratio of the threshold input, taken against an exact replica of the detector. Three trims are pins: the tank's 4-bit capacitor bank puts the tank on 2.44 GHz, the tail's 6-bit trim sets the regenerative gain near 43 dB, and a mute pin grounds the antenna side of the LNA while the gain is found. In this release the tank and tail codes are found by bench searches at each corner; the start-up searches in the logic come later.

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
| LNA | `cells/lna.spice` | Cascode with inductive degeneration into tank P, a quiet dummy half (degenerated input device, make-up resistor) at the same current on tank N, and an input mute switch |
| Oscillator | `cells/sro.spice` | NMOS cross-coupled pair on the LC tank (4.3 nH centre-tapped coil, Q = 10) with MIM tank capacitors and a 4-bit switched-MIM trim bank on both nodes; drawn |
| Quench ring | `cells/ring.spice` | Five current-starved stages, a base mirror and a 6-bit binary-weighted DAC, control mirrors held to their rails, the on-phase on stage 2's ramp from ground; drawn |
| Quench buffer | `cells/qbuf.spice` | On-phase as tapa AND NOT tapb, steering buffer, constant-gm tail reference with a switched MIM and start-up, 6-bit tail trim of constant-ratio steps, tail diode behind a 4 kohm gate filter |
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
| tank0 to tank3 | in | tank trim code, tank0 the LSB; a higher code lowers the tank's frequency, by 16.9 MHz a step on average and 19.45 MHz at most at tt (tank_cal in sweep S8) |
| trim0 to trim5 | in | tail trim code, trim0 the LSB; by its unit counts each step raises the peak tail current by 1.9 to 2.1%, from 0.53 to 1.86 times code 32's |
| mute | in | at VDD the LNA's input is grounded on the antenna side of its blocking capacitor, for the gain search |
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
- Set the tank and tail codes. In this release they are found per corner by the benches `benches/tank_cal.py` (the tank's small-signal resonance nearest 2.44 GHz) and `benches/tail_cal.py` (a growth transient that tries a code a quench, for a gain near 43 dB), whose codes at the five corners are in the Performance section. Hold mute low while receiving.
- Release rst_n and give start a rising edge on clk_ref. Each of the six steps waits four reference cycles for the DAC and counts ring cycles over 128 reference cycles. A count of 129 or more is too fast and clears the bit under test. After the six steps a last window counts the final code, and done rises 94.25 us after reset release (in the model). A start edge at any time, during a search too, restarts the search from code 32.
- fail rises with done when the last window's count lies outside 126 to 130, that is when the quench at the final code is not within 2% of 10 MHz: the target lies outside the DAC's range, or the ring stopped or moved during the search.
- After the search, the quench is within one DAC step or one count of 10 MHz. This holds near the temperature and supply at which the search ran. With the code held, the quench can move by more than 2% over -20 to 85 C, so a start edge must run the search again once the temperature or supply has moved. The transmitter's bits must be aligned so that each bit's centre falls on the oscillator's start-up, one on-phase (9 to 12 ns over the corners) before the rising qclk edge that decides it. The delay-locked loop that will align the quench to the data is not part of this IP.
- The testbenches read data 30 ns after each rising qclk edge.

## Performance

Figures are from CI run C9 (doc/design_notes.md), unless a figure names another run. C9 was `.ci/run` on a clean clone of commit 3f92601. Its `signoff run signoff/receiver.toml` ran every row at the five corners of the locked limits, with the mismatch samples. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C) and ss_hot (1.62 V, 85 C) with res and cap high, ff_cold (1.98 V, -20 C) and ff_hot (1.98 V, 85 C) with res and cap low. Receiver rows simulate the drawn oscillator core and ring from their extraction (capacitance only), with the LNA, quench buffer, detector, replica and comparator as schematics, at the codes the benches find at each corner. The benches feed iref from a 20 uA source in parallel with 1 Mohm from VDD. With 20 uA alone the ring is slower at every code, so a die's quench_cal finds higher ring codes than these. Code 33 on the pins at tt with 20 uA alone puts the quench more than 2% under 10 MHz. Bold figures miss their limit.

| Corner | Ring code | Tank code | Tail code | Tank at the code | Gain over the on-phase | Power |
|---|---|---|---|---|---|---|
| tt | 33 | 6 | 31 | 2.4478 GHz | 43.2 dB | 5.47 mW |
| ss_cold | 41 | 0 | 19 | 2.4310 GHz | 43.5 dB | 4.88 mW |
| ss_hot | 43 | 0 | 23 | 2.4313 GHz | 44.2 dB | 5.29 mW |
| ff_cold | 24 | 15 | 44 | 2.4472 GHz | 43.0 dB | 5.65 mW |
| ff_hot | 28 | 15 | 50 | 2.4493 GHz | 42.8 dB | 6.18 mW |

| Figure | Limit | tt | Worst (corner) | Mismatch | Netlist |
|---|---|---|---|---|---|
| Bit errors, -60 dBm, codes on pins (noiseless) | 0 | 0 | | **2 and 4 in samples 3 and 4 of 5** (see the note below) | extracted core |
| Bit errors, -60 dBm, found codes (noiseless) | 0 | 0 | 0 (every corner) | | extracted core |
| Smallest 1 over largest 0 at the detector | 10 dB min | 42.2 dB | 41.1 dB (ss_cold) | | extracted core |
| Peak oscillator power at the antenna port | -30 dBm (stretch -40) | -70.2 dBm | -68.6 dBm (ff_hot) | | extracted core |
| Bit errors, -57 dBm with a 100 mV p-p 24 MHz square wave on VDD | 0 | 0 | 0 (every corner) | | extracted core |
| 1s decided in silent bits under the square wave | 0 | 0 | 0 (every corner) | | extracted core |
| Average power while receiving | 10 mW | 5.47 mW | | | extracted core |
| Quench frequency error after calibration | 2% | 0.74% | 0.75% (ss_cold) | 0.011 to 0.866% (20 samples at tt) | extracted ring |
| Same at ff_cold and 1.94 V | 2% | | 0.64% | | extracted ring |
| Tail reference start-up after a 1 us supply ramp | 10 us | 1.08 us | 1.49 us (ss_hot) | | extracted core |
| S11, 2.40 to 2.48 GHz | -10 dB | -15.4 dB | -12.6 dB (ff_hot) | | schematic LNA |
| Search time, model with the logic | 100 us | 94.25 us | 94.25 us | | model |
| Model bit errors, 32-bit PRBS at -60 dBm | 0 | 0 | 0 (every corner) | | model |
| Model against transistors, 12 decisions that differ | 0 | 0 | | | model and extracted core |
| Model against transistors, smallest 1 | 2 dB | 0.53 dB | | | model and extracted core |
| Model's calibrated frequency error | 2% | 0.03% | 0.53% (ss_cold) | | model |
| Sensitivity at a bit error rate of 1e-3 (stretch, estimate from .noise) | -75 dBm | **-68.4 dBm** | **-67.3 dBm (ss_hot)** | | schematic LNA, extracted core |

At tt, the five mismatch samples of the receiver with the codes on pins (rx_mismatch_errors, rx_mismatch_margin) decoded in samples 1, 2 and 5 and **lost 2 and 4 bits in samples 3 and 4**: the codes on the pins are the nominal ones, and at about 43 dB of gain the tail current's mismatch and the reference's settling cost those samples their 1s (signoff/pending). A die is meant to find its own codes.

The project's own rows, from the same run:

| Figure | Limit | tt | Worst (corner) | Netlist |
|---|---|---|---|---|
| Smallest 1 at the detector | 92 mV min | 129 mV | 113 mV (ss_cold) | extracted core |
| Largest 0 at the detector | 23 mV | under 1 mV | under 1 mV | extracted core |
| Largest 0 under the square wave | 23 mV | 7.9 mV | 8.4 mV (ss_hot) | extracted core |
| On-phase spread under the square wave | 3% | 0.94% | 1.56% (ss_cold) | extracted core |
| Regenerative gain over the on-phase, at the tail code | 35 to 60 dB | 43.2 dB | 42.8 (ff_hot) to 44.2 dB (ss_hot) | extracted core |
| Tank resonance at the found code, from 2.44 GHz | 10 MHz | 7.75 MHz | 9.32 MHz (ff_hot) | extracted core |
| Channel loss at the found code | 1 dB | 0.02 dB | 0.28 dB (ss_hot) | extracted core |
| Gain loss over carriers from 2.30 to 2.58 GHz | 5 dB | | **12.1 dB (ss_hot)**, **8.2 dB (ff_cold)** | extracted core |
| Gain drift, codes found at one end of -20 to 85 C | 0.03 dB/C | | **0.059 dB/C (ff_hot)** | model's benches, extracted core |
| Tail reference settled within 5% | 200 ns | **347 ns** | **534 ns (ss_hot)** | extracted core |
| Tail current outside the on-phase over the start-up current | 0.1 | | 0.002 (ff_cold) | extracted core |
| Seed of a -60 dBm 1 over the rms noise seed (.noise) | 26 dB min | 30.8 dB | 28.7 dB (ss_hot) | schematic LNA, extracted core |
| LNA dummy's share of the tank's noise | | 12.0% | 13.6% (ff_hot) | schematic LNA |
| Comparator offset, with the followers | 5 mV sigma | 3.72 mV (20 samples) | | schematic |
| Detector level of a burst grown to 0.4 V per side | 92 mV min | 143 mV | 130 mV (ff_hot) | schematic |

The calibration logic passes its self-checking bench in Icarus and in Verilator (54 cases, 234 searches, no failed check) and its reset test (no unknown output). Through the stock OpenROAD flow on sky130_fd_sc_hd it routes with no DRC or antenna violation, and with a 5% derate its worst setup and hold slacks are 43.5 and 1.02 ns at the slow corner (ss, 100 C, 1.60 V) and 47.9 and 0.17 ns at the fast corner (ff, -40 C, 1.95 V), with clk_ref at 100 ns and qclk at 50 ns (signoff run of the logic and flow rows on commit 8fb1a4d; C9's logic and flow rows read the same slacks).

## Curves

The S11, f(code), receiver, detuning and model curves are drawn from the run folders of C6, on the circuits before the noise mode (no tank or tail trim, the old ring and dummy), and were not redrawn for this release. The oscillator core and ring layouts are drawn from commit 203e487.

S11 of the schematic LNA at the five corners (C6's LNA decks rerun on a sweep from 2.2 to 2.7 GHz), and the quench frequency against the DAC code from ring_cal's eight-code tables, with the calibrated code of each corner:

![S11](lna_s11.png) ![f(code)](ring_fcode.png)

The receiver at tt with the code on pins (C6's rx_typ run): the OOK source, the detector against the replica, and the decisions.

![Receiver at typical](rx_typ_tt.png)

The oscillator's level against the carrier at the two corners where the tank sits furthest off 2.44 GHz (C6's sro_detune runs), and the model's noisy 0 and 1 levels over 10,000 quenches each against the decision level (C6's model runs).

![Gain against carrier](sro_detune.png)

![Model levels](model_levels.png)

The drawn oscillator core with its trim bank and the quench ring of commit 203e487, and the routed calibration logic of C6's flow run:

![Oscillator core](sro_layout.png) ![Quench ring](ring_layout.png) ![Calibration logic](logic_layout.png)

The curves are made by `scripts/plot_curves.py`, `scripts/plot_rx.py` and `scripts/plot_layout.py` from a signoff run's folders.

## Supply ripple

With a 100 mV p-p, 24 MHz square wave on VDD and -57 dBm, the receiver decodes at every corner in C9, with the largest 0 at 8.4 mV. The ring's on-phase is timed on stage 2's ramp from ground to an NMOS threshold, with its control mirrors held to their rails, and spreads by 0.66 to 1.56% under the square wave (it spread by 9.3 to 13.8 ns at ss_hot before). The mismatch record (`make ripple-mismatch`, three samples at tt) is in doc/records/ripple_mismatch.md.

## Noise

ngspice transients are noiseless, so what thermal noise does to a silent bit is given by estimates: the real-number model at the found codes over 10,000 silent and 10,000 -60 dBm quenches a corner, and at tt the seeded noisy transistor run, which checks the model. All are from C9.

| Estimate | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Model, false 1s counted in 10,000 silent quenches | 0 | 0 | 0 | 0 | 0 |
| Model, misses counted in 10,000 -60 dBm quenches | 0 | 0 | 0 | 0 | 0 |
| Model, false-1 probability, Rayleigh fit | 1.1e-16 | 3.9e-9 | 9.2e-14 | 2.7e-16 | 5.0e-18 |
| Model, false-1 probability with a -80 dBm carrier in the silent bits | 0 | **0.0084** | 0 | 0 | 0 |
| Model, gain at the found tail code | 42.7 dB | 43.8 dB | 43.1 dB | 42.8 dB | 43.0 dB |
| Model, gain window where both estimates are at most 1e-3 | 31.8 to 50.1 dB | 30.0 to 48.5 dB | 32.4 to 49.7 dB | 31.0 to 50.0 dB | 33.7 to 50.7 dB |
| Model, lowest carrier at which both are at most 1e-3 (stretch -75 dBm) | -68.6 dBm | -72.1 dBm | -68.2 dBm | -69.9 dBm | -67.1 dBm |
| Model, codes found at the other end of -20 to 85 C: false 1s counted | | 0 | 0 | 0 | 4 |
| .noise, seed of a 1 over the rms noise seed | 30.8 dB | 32.5 dB | 28.7 dB | 34.8 dB | 29.1 dB |

A probability of 0 counted means none in 10,000, which bounds it near 3e-4 at 95% confidence; the fitted figures are the model's extrapolation. At tt the transistors check the model: the smallest 1 within 0.53 dB, a -75 dBm 1 within 1.78 dB, the 0 level of a -80 dBm carrier within 2.02 mV, and every -80 dBm carrier bit decided 0. The seeded noisy transistor run at tt (nine silent bits, three 1s) decided no false 1 and no miss, with its 0 levels at 1.89 mV rms against the model's 3.04 mV: the model reads the noise 4.15 dB higher, outside the 1 dB of its row (listed in signoff/pending), so its false-1 estimates lean pessimistic. Before the noise mode the model estimated false-1 probabilities of 0.0024 to 0.64 over the corners (C6 and C7).

## Known limits

These are unmet and listed in signoff/pending with their causes: the receiver under mismatch with the nominal codes on its pins (2 of 5 samples lose bits), the tail search under mismatch (make ripple-mismatch ran no receiver), the reference settling (tt, ss_hot, ff_hot), the gain loss over 2.30 to 2.58 GHz (now the oscillator's selectivity about a trimmed tank), the gain drift over temperature (0.038 to 0.059 dB per degree against 0.03), the model's false-1 estimate with a -80 dBm carrier at ss_cold, the model's noise rms against the noisy transistor run at tt (4.15 dB against 1 dB), the tank bank's span at tt (-134 to +119 MHz against +/-140 MHz), the stretch sensitivity, and CI's CPU time. The start-up searches for the tank and tail codes, the tank divider and the delay-locked loop that aligns the quench to the data are not part of this release.
