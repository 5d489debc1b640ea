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

The LNA is a cascode with inductive degeneration, with a dummy half biased on so that both tank nodes carry the same load. The oscillator is an NMOS cross-coupled pair on an LC tank, with a centre-tapped coil modelled as two coupled halves, whose tail current is pulsed by qbuf for one ring stage delay in each period (6.4 to 7.7 ns at half the peak current). A resistor into the tail device's gate rounds the start of each pulse, so that a few mV of offset in the pair does not kick the tank as hard as a -60 dBm 1 seeds it. The peak tail current comes from a constant-gm reference whose resistor is a MIM switched at the calibrated quench rate. The pair's gm then follows f C of a MIM, as the tank's loss does, so the regenerative gain follows neither the res nor the cap corner. A source-follower max detector holds the envelope, and a StrongARM comparator, clocked as the on-phase ends, decides it against an exact replica of the detector. The decision level is (1 - r) vth with r = 0.95, a ratio of res_high_po.

The oscillator core and the ring with its DAC are drawn (`layout/`), pass Magic and KLayout DRC and netgen LVS in their own configurations, and are simulated from their extraction inside the receiver. The calibration logic (`rtl/quench_cal.sv`) counts ring cycles over windows of 128 reference cycles in a six-step search, and goes through the stock OpenROAD flow on sky130_fd_sc_hd. A real-number SystemVerilog model (`model/`) takes its parameters from block benches at each corner and runs the logic. The datasheet is `doc/datasheet.md`.

![Oscillator core](doc/sro_layout.png) ![Quench ring](doc/ring_layout.png)

## Results

Limits are the specification's, or the project's own where a row says so. Run C7 is `.ci/run` on a clean clone of commit ce4ae41. It ended in SIGNOFF OPEN for the receiver (34 of 40 rows met, every failed row in `signoff/pending`) and SIGNOFF PASS for `signoff/sro.toml` and `signoff/ring.toml`, and exited 0 after 16.2 minutes on 8 cores. Run C6, the same on commit bab7126, wrote a `values.csv` identical to C7's, line for line; the commits between them change documents and plot scripts only. The commits after C7 change documents, one test's comment line, where the logic and flow benches take their CPU-time helper from (commit a07b141), and one DAC-unit read-back shared by ring_cal and the model (commit 50450b1). signoff sim of logic, logic_verilator and flow on a07b141, and of ring_cal at tt and the model at ff_hot on 50450b1, printed C7's figures. The figures below are C7's, labelled by reading its report (`values.csv`) and the benches' logs. The receiver rows are simulated on the extracted oscillator core and ring, with the LNA, qbuf, detector, replica and comparator as schematics (signoff calls this "met on the schematic"). The ring_cal rows are fully extracted, lna_s11 is the schematic LNA by its definition, and the model rows run the model with parameters from benches on the extracted core.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| rx_typ_errors (code on pins) | 0 bits | 0 | | | | |
| rx_power | 10 mW | 5.51 | | | | |
| rx_errors (calibrated code) | 0 bits | 0 | 0 | 0 | 0 | 0 |
| rx_margin | 10 dB min | 47.8 | 46.1 | 41.3 | 42.6 | 46.5 |
| rx_leakage | -30 dBm | -70.5 | -71.2 | -70.9 | -70.4 | -70.1 |
| rx_ripple_errors | 0 bits | 0 | 0 | **1** | 0 | 0 |
| ring_cal_error | 2 % | 0.78 | 0.77 | 0.57 | 0.72 | 0.55 |
| ring_cal_mismatch (20 samples) | 2 % | 0.02 to 1.11 | | | | |
| ring_cal_low_supply_step (project, ff_cold at 1.94 V) | 2 % | | | | 0.66 | |
| bias_startup | 10 us | 1.12 | 1.26 | 1.36 | 1.16 | 1.17 |
| lna_s11 | -10 dB | -24.7 | -15.4 | -14.2 | -14.8 | -15.0 |
| sensitivity_estimate (stretch, estimate) | -75 dBm | **-66.9** | **-67.3** | **-65.4** | **-68.2** | **-66.1** |
| search_time (model with the logic) | 100 us | 80.85 | 80.85 | 80.85 | 80.85 | 80.85 |
| model_prbs_errors | 0 bits | 0 | 0 | 0 | 0 | 0 |
| model_decisions | 0 bits | 0 | | | | |
| model_level | 2 dB | 1.48 | | | | |
| model_cal_error (project) | 2 % | 0.51 | 0.24 | 0.24 | 0.20 | 0.13 |
| logic_icarus, logic_reset, logic_verilator | 0 | 0, 0, 0 | | | | |
| flow_violations | 0 | 0 | | | | |
| flow_setup_slow, flow_hold_slow (5% derate) | 0 ns min | 43.5, 1.03 | | | | |
| flow_setup_fast, flow_hold_fast (5% derate) | 0 ns min | 47.8, 0.16 | | | | |
| flow_derate | 5 % min | 5 | | | | |
| rx_ones_level (project) | 92 mV min | 246 | 202 | 116 | 135 | 211 |
| rx_zeros_level (project) | 23 mV | under 1 | under 1 | under 1 | under 1 | under 1 |
| ripple_zero_level (project) | 23 mV | 6.8 | 7.5 | 7.0 | 8.3 | 7.1 |
| ripple_false_ones (project) | 0 bits | 0 | 0 | 0 | 0 | 0 |
| bias_settle (project) | 200 ns | 136 | 115 | 187 | 0 | **305** |
| sro_gain_low, sro_gain_high (project) | 35 to 60 dB | **60.7** | **63.0** | 51.7 | 58.0 | **61.1** |
| sro_detune_loss (project) | 5 dB | | | **18.4** | **19.0** | |
| qbuf_off_ratio (project) | 0.1 | | | | 0.002 | |
| comp_offset_sigma (project, 20 samples) | 5 mV sigma | 3.72 | | | | |
| det_grow_level (project) | 92 mV min | 143 | 152 | 130 | 149 | 130 |
| noise_window_estimate (project, estimate) | 26 dB min | 30.2 | **18.5** | **18.1** | **6.6** | **14.2** |
| rx_mismatch_errors (project, 5 samples) | 0 bits | 0 in every sample | | | | |
| rx_mismatch_margin (project, 5 samples) | 10 dB min | 25.6 to 47.6 | | | | |
| noise_false_ones_estimate (project, estimate) | 1e-3 | **0.30** | | | | |

Figures in bold miss their limit and are listed, with their causes and attempts, in `signoff/pending`. In C7 the drawn cells alone pass Magic and KLayout DRC and netgen LVS, the layout's planted fault fails LVS, and the four planted faults of the receiver configuration (LNA degeneration coil, ring base ratio against ring_cal and against the model, a 127-cycle window in the logic) each fail their row. The model's own noise estimates, at each corner, are in the datasheet and in `signoff/pending` (model_noise_estimates): its false-1 probability over 10,000 quenches is 0.0024 to 0.64, and at every corner but ss_hot the gain lies above the window where false-1 and miss probabilities are both at most 1e-3.

Between C5 (commit a0a4ef3) and C6 the sens bench was repaired (its rms noise had been the square root of an rms figure), which moved noise_window_estimate from -0.7 to 30.2 dB at tt and sensitivity_estimate by up to 0.9 dB with the source at 290 K. rx_ripple now runs one transient a corner, whose supply edges the ring times onto silent bits 1 (falling) and 7 (rising), so ripple_zero_level moved by up to 1.5 mV. Every other figure that C5 had equals C6's and C7's in the digits shown. `make ripple-mismatch` on the one-run bench (commit 019ac5a, `doc/records/ripple_mismatch.md`) decided a false 1 in mismatch sample 1.

The long records outside CI are in `doc/records/` and `doc/noise_runs.md`. `make crossings` ran each block's shortest bench at five crossings of the ranges, last on commit a5e5b24. ring_cal, lna_s11, bias_startup, det_grow_level and qbuf_off_ratio held there, while the gain reached 67.1 and 67.7 dB at the two ss crossings and the reference took 414.4 ns to settle at ff, 1.98 V, -20 C with res and cap high, both listed in `signoff/pending`.

### CPU time

| Bench | Runs | CPU minutes in C7 | CPU minutes in C6 | CPU minutes in C5 |
|---|---|---|---|---|
| rx_ripple | 5 | 14.9 | 16.1 | 49.1 |
| rx | 5 | 12.9 | 14.3 | 24.9 |
| rx_typ | 6 | 12.7 | 13.3 | 19.0 |
| model | 5 | 11.9 | 11.7 | |
| ring_cal | 26 | 11.7 | 12.0 | 17.0 |
| sro_growth | 5 | 10.4 | 9.9 | 13.6 |
| comp_offset | 20 | 7.6 | 7.3 | 11.4 |
| bias | 5 | 7.6 | 6.8 | 9.9 |
| rx_noise | 1 | 6.2 | 6.2 | 10.2 |
| faults: ring base ratio, for ring_cal and for the model | 10 | 4.8 | 6.1 | |
| sro_detune | 2 | 4.5 | 4.2 | 6.7 |
| flow | 1 | 3.8 | 4.1 | |
| det, lna, sens, logic, logic_verilator, faults of the LNA and the logic | 23 | 1.8 | 2.0 | 1.8 |
| all | | 110.8 | 114.0 | 163.5 |

C7 and C6 ran 8 benches at a time on 8 cores, on a machine that ran nothing else, and took 16.2 and 17.2 minutes in all. With a fifth more CPU for a loaded machine, C7 would print 133 CPU-minutes. The benches that did not change since C5 (ring_cal, sro_growth, bias, sro_detune) took 0.67 to 0.77 of their C5 time in C7 (34.2 against 47.2 minutes together), so this machine is faster than C5's. Scaled by that ratio to C5's machine, C7 would print about 153 CPU-minutes, and a fifth more on top about 183, over the 180-minute budget (listed in `signoff/pending` as ci_cpu_margin). The ripple bench's one run a corner and the receiver benches' stop once the last bit is decided are what changed (`doc/design_notes.md`, Bench cost). `signoff run signoff/receiver.toml -j 2` on C7's clone, two runs at a time as on a 2-core machine, took 50.2 minutes and wrote the same `values.csv` (its benches printed 99.0 CPU-minutes). The rest of `.ci/run` (tests, layouts, the two drawn cells' configurations) was not run with two jobs and took about a minute in C7.

![Receiver at typical](doc/rx_typ_tt.png)

The plot (made by `scripts/plot_rx.py` from C6's rx_typ waveform, whose figures C7 repeated) shows the OOK source, the detector level against the replica and the decisions. The datasheet's other curves come from `scripts/plot_curves.py`.

## Cells

| Cell | Ports |
|---|---|
| lna | rfin src out dummy ibias vdd vss |
| sro | outp outn tail vss |
| ring | iref code0 code1 code2 code3 code4 code5 tapa tapb qclk vdd vss |
| qbuf | tapa tapb tail vdd vss |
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

Every bench is a command in `benches/` that runs its simulator as a child and prints its CPU time (cpu_s). The block decks are plain ngspice decks run by `benches/deck.py`. `benches/at_code.py` first runs the calibration search on the ring alone and then the deck with the found code on the ring's pins, which is how sro_growth, sro_detune and bias see the ring's own on-phase. rx and rx_ripple do the same for the whole receiver. The search is the logic's (six steps MSB first, too fast at a count of 129), run with the count taken both as floor and floor plus one, keeping the worse error. The model bench (`benches/model.py`) runs the ring table, the growth fit, the detector transfer and the front end's .noise at the corner, then the model with the logic in Icarus, and at tt the transistor receiver at the model's code. The logic bench (`benches/logic.py`) runs its testbench in Icarus or Verilator, and `benches/flow.py` takes the logic through the stock flow and times it in OpenSTA.

The receiver configuration simulates the drawn oscillator core and ring from Magic's extraction (capacitance only), with each group of parallel fingers merged into one instance by `scripts/merge_fingers.py`. The LNA, qbuf, detector, replica and comparator are schematics. Design failures met on the way are kept in `doc/design_notes.md`, and the reviews in `doc/design_review.rst`.
