# 2.44 GHz synchronous super-regenerative OOK receiver

A receiver IP for a body-area-network sensor chip on SKY130. It takes 10 Mb/s OOK at -60 dBm from a 50 ohm antenna port within 10 mW, on the chip's 1.8 V digital rail (1.62 to 1.98 V, -20 to 85 C). One quench falls in each 100 ns bit. A current-starved ring sets the quench, and its 6-bit DAC is trimmed at start-up against the chip's 10 MHz reference, so the quench stays in step with the bits over process and temperature.

```
 ant ─ Lg ─┬─[lna]── tank P ─┬─[sro]─┬── tank N ─┐      centre-tapped coil to VDD
           Ls      (dummy half on tank N)       │ tail  │
                              └─[det]─ det_out ─┼───────┘── [comp] ── data
                                [rep]─ rep_out ─┘    vth ┘     ▲ clk
 iref, code[5:0] ─[ring]── tapa, tapb ─[qbuf]── tail (on-phase, constant-gm reference)
                     └── qclk (calibration logic, comparator clock, bit clock of the bench)
```

The LNA is a cascode with inductive degeneration, with a quiet dummy half (its input device degenerated, its conductance made up by a resistor) so that both tank nodes carry the same load, and a mute switch on its input for the gain search. The oscillator is an NMOS cross-coupled pair on an LC tank, with a centre-tapped coil modelled as two coupled halves and a 4-bit switched-MIM trim bank on both tank nodes, whose tail current is pulsed by qbuf during stage 2's rising ramp of the ring (9.2 to 12.3 ns over the corners), with a 6-bit trim of its peak. A resistor into the tail device's gate rounds the start of each pulse, so that a few mV of offset in the pair does not kick the tank as hard as a -60 dBm 1 seeds it. The peak tail current comes from a constant-gm reference whose resistor is a MIM switched at the calibrated quench rate. The pair's gm then follows f C of a MIM, as the tank's loss does, so the regenerative gain follows neither the res nor the cap corner. A source-follower max detector holds the envelope, and a StrongARM comparator, clocked as the on-phase ends, decides it against an exact replica of the detector. The decision level is (1 - r) vth with r = 0.95, a ratio of res_high_po.

The oscillator core and the ring with its DAC are drawn (`layout/`), pass Magic and KLayout DRC and netgen LVS in their own configurations, and are simulated from their extraction inside the receiver. The calibration logic (`rtl/quench_cal.sv`) counts ring cycles over windows of 128 reference cycles in a six-step search, and goes through the stock OpenROAD flow on sky130_fd_sc_hd. A real-number SystemVerilog model (`model/`) takes its parameters from block benches at each corner and runs the logic. The datasheet is `doc/datasheet.md`.

![Oscillator core](doc/sro_layout.png) ![Quench ring](doc/ring_layout.png)

## Results

Limits are the specification's, or the project's own where a row says so. The figures are from CI run C12 (`doc/design_notes.md`): `.ci/run` on a clean clone of commit 815a529 with `shared/` beside it, which exited 0 after about 36 minutes on 8 cores. Every figure in the table is the same as in C9 (commit 3f92601), the run that the datasheet cites. C12's `signoff run signoff/receiver.toml` ran every row at the corners the locked limits give, with the mismatch samples and the planted faults, at the codes that the benches find at each corner. The receiver ended in SIGNOFF OPEN, with 56 of 62 spec items and 4 of 4 faults passing, and every failed row is in `signoff/pending`. The oscillator core and the ring each ended in SIGNOFF PASS. The receiver rows are simulated on the extracted oscillator core and ring, with the LNA, qbuf, detector, replica and comparator as schematics; lna_s11 is the schematic LNA by its definition; the model rows run the model with parameters from benches on the extracted core. The benches feed iref from a 20 uA source in parallel with 1 Mohm from VDD. With 20 uA alone the ring is slower at every code, so a die's quench_cal finds higher ring codes than these. Code 33 on the pins at tt with 20 uA alone puts the quench more than 2% under 10 MHz.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| ring code, tank code, tail code (found) | | 33, 6, 31 | 41, 0, 19 | 43, 0, 23 | 24, 15, 44 | 28, 15, 50 |
| rx_typ_errors (codes on pins) | 0 bits | 0 | | | | |
| rx_power | 10 mW | 5.47 | | | | |
| rx_errors (found codes, noiseless) | 0 bits | 0 | 0 | 0 | 0 | 0 |
| rx_margin | 10 dB min | 42.2 | 41.1 | 43.6 | 41.2 | 43.3 |
| rx_leakage | -30 dBm | -70.2 | -70.5 | -69.2 | -70.2 | -68.6 |
| rx_ripple_errors | 0 bits | 0 | 0 | 0 | 0 | 0 |
| ring_cal_error | 2 % | 0.74 | 0.75 | 0.51 | 0.56 | 0.68 |
| ring_cal_low_supply_step (project, ff_cold at 1.94 V) | 2 % | | | | 0.64 | |
| bias_startup | 10 us | 1.08 | 1.33 | 1.49 | 1.22 | 1.14 |
| lna_s11 | -10 dB | -15.4 | -14.3 | -12.7 | -13.7 | -12.6 |
| sensitivity_estimate (stretch, estimate) | -75 dBm | **-68.4** | **-69.0** | **-67.3** | **-69.6** | **-67.5** |
| search_time (model with the logic) | 100 us | 94.25 | 94.25 | 94.25 | 94.25 | 94.25 |
| model_prbs_errors | 0 bits | 0 | 0 | 0 | 0 | 0 |
| model_decisions, model_level | 0 bits, 2 dB | 0, 0.53 | | | | |
| model_cal_error (project) | 2 % | 0.03 | 0.53 | 0.24 | 0.46 | 0.45 |
| model_false_ones, model_misses (project, estimates, 10,000 quenches) | 1e-3 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| model_carrier_errors (project) | 0 bits | 0 | 0 | 0 | 0 | 0 |
| rx_carrier_errors (project, -80 dBm carrier in the 0s) | 0 bits | 0 | | | | |
| model_weak_one (project, -75 dBm 1) | 2 dB | 1.78 | | | | |
| model_carrier_zero (project, error over its limit) | 1 | 0.67 | | | | |
| model_noise_rms (project, noisy 0-level rms against the seeded noisy run) | 1 dB | **4.15** | | | | |
| noise_false_ones_estimate (project, seeded noisy run, estimate) | 1e-3 | 7e-186 | | | | |
| gain_drift (project) | 0.03 dB/C | | **0.043** | **0.038** | **0.038** | **0.059** |
| model_sensitivity (project, stretch, estimate) | -75 dBm | **-68.6** | **-72.1** | **-68.2** | **-69.9** | **-67.1** |
| rx_ones_level (project) | 92 mV min | 129 | 113 | 152 | 115 | 146 |
| rx_zeros_level (project) | 23 mV | under 1 | under 1 | under 1 | under 1 | under 1 |
| ripple_zero_level (project) | 23 mV | 7.9 | 7.8 | 8.4 | 7.9 | 7.4 |
| ripple_false_ones (project) | 0 bits | 0 | 0 | 0 | 0 | 0 |
| ripple_onphase (project) | 3 % | 0.94 | 1.56 | 1.17 | 1.33 | 0.66 |
| bias_settle (project) | 200 ns | **347** | 0 | **534** | 0 | **364** |
| sro_gain_low, sro_gain_high (project, rx at the tail code) | 35 to 60 dB | 43.2 | 43.5 | 44.2 | 43.0 | 42.8 |
| tank_resonance (project) | 10 MHz | 7.75 | 9.01 | 8.71 | 7.24 | 9.32 |
| channel_loss (project) | 1 dB | 0.02 | 0.26 | 0.28 | 0.01 | 0.00 |
| sro_detune_loss (project) | 5 dB | | | **12.1** | **8.2** | |
| qbuf_off_ratio (project) | 0.1 | | | | 0.002 | |
| tank_trim_step, tank_trim_rp_loss (project) | 20 MHz, 10 % | 19.45, 4.71 | 19.73, 5.16 | 19.68, 6.78 | 19.32, 3.03 | 19.37, 5.01 |
| lna_dummy_noise_share (sens) | | 12.0 % | 10.5 % | 12.9 % | 10.7 % | 13.6 % |
| det_grow_level (project) | 92 mV min | 143 | 152 | 130 | 149 | 130 |
| noise_window_estimate (project, estimate) | 26 dB min | 30.8 | 32.5 | 28.7 | 34.8 | 29.1 |
| rx_mismatch_errors (project, 5 samples, codes on pins) | 0 bits | **0, 0, 2, 4, 0** | | | | |
| rx_mismatch_margin (project, same samples) | 10 dB min | **44.7, 47.4, -60, 32.9, 41.9** | | | | |

Figures in bold miss their limit and are listed, with their causes and attempts, in `signoff/pending`, which also holds the rows not measured here and the project's own open items. C12 also ran ring_cal_mismatch (0.011 to 0.866% over 20 samples), comp_offset_sigma (3.72 mV over 20 samples), the logic bench (54 cases and 234 searches in Icarus and Verilator, every logic row met), the flow (every flow row met), the four planted faults of the receiver configuration (each failed its rows), and `signoff run` of `signoff/sro.toml` and `signoff/ring.toml` (DRC, LVS, the planted cross-gate fault caught, the cells alone simulated).

The long records outside CI are in `doc/records/` and `doc/noise_runs.md`; `make crossings` was not rerun on the noise-mode circuits, and `make ripple-mismatch` on 203e487 ran no receiver: the tail search stopped in each of its 3 samples (signoff/pending).

### CPU time

C12's benches printed 12,468 CPU-seconds, 207.8 CPU-minutes, against the 180 of the budget. The budget is not met and is listed in `signoff/pending` as ci_cpu_time. C11 printed 233.9 CPU-minutes, C9 231.9 and C8 290.5 for the same benches, so the sum moves by two fifths between runs on this machine. Each bench's share of C12, in CPU-seconds over all its runs:

| Bench | Runs | CPU s | Share |
|---|---|---|---|
| rx | 5 | 2,838 | 22.8% |
| rx_ripple | 5 | 2,653 | 21.3% |
| model (tt 1,101 with its transistor runs) | 5 | 2,240 | 18.0% |
| rx_typ (nominal and 5 mismatch samples) | 6 | 1,695 | 13.6% |
| ring_cal (5 corners, 20 mismatch samples, 1.94 V) | 26 | 996 | 8.0% |
| bias | 5 | 580 | 4.7% |
| comp_offset (20 mismatch samples at tt) | 20 | 533 | 4.3% |
| flow | 1 | 323 | 2.6% |
| planted faults (ring base-ratio slip on model 216 and on ring_cal 204, logic window 9, LNA degeneration 3) | 16 | 432 | 3.5% |
| det | 5 | 93 | 0.7% |
| sens | 5 | 31 | 0.2% |
| tank_cal | 5 | 24 | 0.2% |
| logic_verilator, logic | 2 | 20 | 0.2% |
| tank_load, lna, lna_mute | 15 | 7 | 0.06% |

The drawn cells' own decks (`benches/sro_alone.sp`, `benches/ring_alone.sp`) are run by `signoff` itself and print no CPU time. Their spec checks took 18 and 24 s of wall time in C12.

![Receiver at typical](doc/rx_typ_tt.png)

The plot (made by `scripts/plot_rx.py` from C6's rx_typ waveform, on the circuits before the noise mode, not redrawn) shows the OOK source, the detector level against the replica and the decisions. The datasheet's other curves come from `scripts/plot_curves.py`.

## Cells

| Cell | Ports |
|---|---|
| lna | rfin src out dummy ibias mute vdd vss |
| sro | outp outn tail tank0 tank1 tank2 tank3 vss |
| ring | iref code0 code1 code2 code3 code4 code5 tapa tapb qclk vdd vss |
| qbuf | tapa tapb tail trim0 trim1 trim2 trim3 trim4 trim5 vdd vss |
| det | inp inn vth out vdd vss |
| rep | vth out vdd vss |
| comp | inp inn clk out vdd vss |

`cells/receiver.spice` joins them with the lumped coils of `cells/coils.spice` (L with a series R for Q = 10 at 2.44 GHz). It is included by the benches and is not a listed cell. The calibration logic `quench_cal` (`rtl/quench_cal.sv`) has the ports clk_ref, rst_n, start, qclk, code[5:0], done and fail. The model is `model/rx_model.sv`, with its bench `model/rx_model_bench.sv`.

## Use

The project needs `signoff`, the sign-off command of this design flow, with ngspice, Magic, netgen and KLayout, Icarus Verilog, Verilator 5, Yosys and OpenROAD with the stock OpenROAD flow in `$FLOW_HOME`, and the SKY130 PDK under `$PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on rows listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make check` | the tests, the layouts and their merged extraction, then `signoff run` on `signoff/receiver.toml`, `signoff/sro.toml` and `signoff/ring.toml`; CI runs this |
| `make test` | runs the tests of the benches' measurement code, the model's fits, the logic and flow scripts and the extraction merge |
| `make layout` | draws the oscillator core and the ring into `build/gds/`, extracts them and merges parallel fingers into `build/merged/` |
| `make decisions` | runs the receiver at typical with the DAC code on pins and prints its 12 decisions |
| `make sim BENCH=lna CORNER=ss_hot` | one bench at one corner |
| `make ripple-mismatch` | rx_ripple with 3 mismatch samples at tt, recorded in `doc/records/` |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and passive ranges, recorded in `doc/records/` |
| `make noise` | the seeded noisy receiver with 40 silent bits and 20 ones at tt, ss_hot and ff_cold, recorded in `doc/noise_runs.md` |
| `make noise-check` | the noisy bench's checks of its generator and sources against kT/C and .noise, recorded in `doc/records/` |
| `make ring-table` | ring_cal at the five corners, written into `tests/cases/ring_corners.csv` for the logic bench |

Every bench is a command in `benches/` that runs its simulator as a child and prints its CPU time (cpu_s). The block decks are plain ngspice decks run by `benches/deck.py`. `benches/at_code.py` first runs the calibration search on the ring alone and then the deck with the found code on the ring's pins, which is how bias sees the ring's own on-phase. rx, rx_ripple and the model run `benches/codes.py` once a corner: the ring search, the tank code from the tank's small-signal resonance (`benches/tank_cal.py`) and the tail code from one growth transient that tries a code a quench (`benches/tail_cal.py`), whose growth figures at the found code are the gain rows. The search is the logic's (six steps MSB first, too fast at a count of 129), run with the count taken both as floor and floor plus one, keeping the worse error. The model bench (`benches/model.py`) runs the ring table, the searches, the growth fit, the detector transfer, the comparator offset and the front end's .noise at the corner, then the model with the logic in Icarus, the drift case at the other temperature, and at tt one transistor receiver run (the -60 dBm pattern, the same with a -80 dBm carrier in its 0s, two -75 dBm 1s) and the seeded noisy run, each compared with the model. The logic bench (`benches/logic.py`) runs its testbench in Icarus or Verilator, and `benches/flow.py` takes the logic through the stock flow and times it in OpenSTA.

The receiver configuration simulates the drawn oscillator core and ring from Magic's extraction (capacitance only), with each group of parallel fingers merged into one instance by `scripts/merge_fingers.py`. The LNA, qbuf, detector, replica and comparator are schematics. Design failures met on the way are kept in `doc/design_notes.md`, and the reviews in `doc/design_review.rst`.
