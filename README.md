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

The oscillator core and the ring with its DAC are drawn (`layout/`), pass Magic and KLayout DRC and netgen LVS in their own configurations, and are simulated from their extraction inside the receiver.

![Oscillator core](doc/sro_layout.png) ![Quench ring](doc/ring_layout.png)

## Results

Limits are the specification's, or the project's own where a row says so. Run C5 is `.ci/run` on a clean clone of commit a0a4ef3. It ended in SIGNOFF OPEN for the receiver (20 of 39 rows met, every failed row in `signoff/pending`) and SIGNOFF PASS for `signoff/sro.toml` and `signoff/ring.toml`, and exited 0 after 23.7 minutes on 8 cores. The figures below are C5's, labelled by reading its report (`values.csv`) and the benches' logs. They equal those of C4 (commit d317eb5) and C3 (commit c4d578a) in every digit shown here: between C3 and C5 the benches' bit count was shared, the ripple probe was stopped at the silent bit's count, the longest project rows were moved first, and documents changed. Later commits change documents and `signoff/pending` only. The receiver rows are simulated on the extracted oscillator core and ring, with the LNA, qbuf, detector, replica and comparator as schematics (signoff calls this "met on the schematic"). The ring_cal rows are fully extracted, and lna_s11 is the schematic LNA by its definition.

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
| sensitivity_estimate (stretch, estimate) | -75 dBm | **-67.0** | **-66.8** | **-66.2** | **-67.8** | **-66.8** |
| rx_ones_level (project) | 92 mV min | 246 | 202 | 116 | 135 | 211 |
| rx_zeros_level (project) | 23 mV | under 1 | under 1 | under 1 | under 1 | under 1 |
| ripple_zero_level (project) | 23 mV | 8.3 | 7.5 | 6.9 | 7.9 | 7.8 |
| ripple_false_ones (project) | 0 bits | 0 | 0 | 0 | 0 | 0 |
| bias_settle (project) | 200 ns | 136 | 115 | 187 | 0 | **305** |
| sro_gain_low, sro_gain_high (project) | 35 to 60 dB | **60.7** | **63.0** | 51.7 | 58.0 | **61.1** |
| sro_detune_loss (project) | 5 dB | | | **18.4** | **19.0** | |
| qbuf_off_ratio (project) | 0.1 | | | | 0.002 | |
| comp_offset_sigma (project, 20 samples) | 5 mV sigma | 3.72 | | | | |
| det_grow_level (project) | 92 mV min | 143 | 152 | 130 | 149 | 130 |
| noise_window_estimate (project, estimate) | 26 dB min | **-0.7** | **-13.7** | **-15.6** | **-10.7** | **-13.2** |
| rx_mismatch_errors (project, 5 samples) | 0 bits | 0 in every sample | | | | |
| rx_mismatch_margin (project, 5 samples) | 10 dB min | 25.6 to 47.6 | | | | |
| noise_false_ones_estimate (project, estimate) | 1e-3 | **0.30** | | | | |

Figures in bold miss their limit and are listed, with their causes and attempts, in `signoff/pending`. The model, logic and flow rows are not built yet and are listed there too. In C5 the drawn cells alone pass Magic and KLayout DRC and netgen LVS, and the layout's planted fault fails LVS. The noisy bench's own checks, `make noise-check`, read 1.10% (generator), 2.84% (kT/C) and 3.61% (front end against .noise) in C1 and in the recorded run, which were made before the noise window and the tail-edge filter.

Since C2 (commit c77b2b9) the tail gate is filtered and the tail ratio is 13.6, which removed the kicked 0s of mismatch sample 1 and lifted the smallest 1 at ff_cold from 82.9 to 135 mV, but doubled the noise-seeded 0s in the noisy run (0.039 to 0.30), raised the detuning loss and put the gain above 60 dB at ff_hot too. `make ripple-mismatch` on this design lost five silent bits to false 1s in sample 1 (`doc/records/ripple_mismatch.md`).

The long records outside CI are in `doc/records/` and `doc/noise_runs.md`. `make crossings` ran each block's shortest bench at five crossings of the ranges, last on commit a5e5b24 with the tail-edge filter. ring_cal, lna_s11, bias_startup, det_grow_level and qbuf_off_ratio held there, while the gain reached 67.1 and 67.7 dB at the two ss crossings and the reference took 414.4 ns to settle at ff, 1.98 V, -20 C with res and cap high, both listed in `signoff/pending`. Under the supply square wave the ring's on-phase moves from 9.3 to 13.8 ns at ss_hot, which is why ss_hot loses a 1 there and mismatch sample 1 decides silent bits as 1s (`doc/design_notes.md`).

### CPU time

| Bench | Runs in C5 | CPU minutes in C5 | CPU minutes in C4 | CPU minutes in C3 |
|---|---|---|---|---|
| rx_ripple | 5 | 49.1 | 49.9 | 50.9 |
| rx | 5 | 24.9 | 26.6 | 22.1 |
| rx_typ | 6 | 19.0 | 22.9 | 25.9 |
| ring_cal | 26 | 17.0 | 15.9 | 17.6 |
| sro_growth | 5 | 13.6 | 14.2 | 17.8 |
| comp_offset | 20 | 11.4 | 11.5 | 12.9 |
| rx_noise | 1 | 10.2 | 13.0 | 13.6 |
| bias | 5 | 9.9 | 11.5 | 10.5 |
| sro_detune | 2 | 6.7 | 6.6 | 7.8 |
| det, lna, sens | 15 | 1.8 | 2.0 | 2.3 |
| all | | 163.5 | 174.3 | 181.4 |

C5 ran 8 benches at a time on 8 cores. Its receiver spec check took 22.8 minutes and the whole `.ci/run` 23.7 minutes (C4: 25.8 and 26.9, C3: about 32 and 33.4). signoff starts runs in the order of the rows, and since C4 the noisy run and rx_typ's mismatch samples, the longest runs, come first among the project's rows, so they no longer start last. The ripple probe now stops once the bit count passes the silent bit's. The 163.5 CPU-minutes (and under a minute more in the planted LNA fault's reruns and the drawn cells' own decks) are within the 180-minute budget. The same bench's CPU time moves by up to a fifth from one loaded run to another with the same figures (rx_typ 22.9 in C4 and 19.0 in C5, rx_noise 13.0 and 10.2), so the margin is that of one run. The noisy row took 10.2 minutes in C5 and 13.0 in C4, at or above the ten minutes planned for it, as `signoff/pending` says. `signoff run -j 2` has not been run on this commit.

![Receiver at typical](doc/rx_typ_tt.png)

The plot (made by `scripts/plot_rx.py` from C3's rx_typ waveform) shows the OOK source, the detector level against the replica and the decisions.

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

`cells/receiver.spice` joins them with the lumped coils of `cells/coils.spice` (L with a series R for Q = 10 at 2.44 GHz). It is included by the benches and is not a listed cell.

## Use

The project needs `signoff`, the sign-off command of this design flow, with ngspice, Magic, netgen and KLayout, and the SKY130 PDK under `$PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on rows listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make check` | the tests, the layouts and their merged extraction, then `signoff run` on `signoff/receiver.toml`, `signoff/sro.toml` and `signoff/ring.toml`; CI runs this |
| `make test` | runs the tests of the benches' measurement code and of the extraction merge |
| `make layout` | draws the oscillator core and the ring into `build/gds/`, extracts them and merges parallel fingers into `build/merged/` |
| `make decisions` | runs the receiver at typical with the DAC code on pins and prints its 12 decisions |
| `make sim BENCH=lna CORNER=ss_hot` | one bench at one corner |
| `make ripple-mismatch` | rx_ripple with 3 mismatch samples at tt, recorded in `doc/records/` |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and passive ranges, recorded in `doc/records/` |
| `make noise` | the seeded noisy receiver with 40 silent bits and 20 ones at tt, ss_hot and ff_cold, recorded in `doc/noise_runs.md` |
| `make noise-check` | the noisy bench's checks of its generator and sources against kT/C and .noise, recorded in `doc/records/` |

Every bench is a command in `benches/` that runs ngspice as its child on the corner's header and cells and prints its CPU time (cpu_s). The block decks are plain ngspice decks run by `benches/deck.py`. `benches/at_code.py` first runs the calibration search on the ring alone and then the deck with the found code on the ring's pins, which is how sro_growth, sro_detune and bias see the ring's own on-phase. rx and rx_ripple do the same for the whole receiver. The search is the logic's (six steps MSB first, too fast at a count of 129), run with the count taken both as floor and floor plus one, keeping the worse error.

The receiver configuration simulates the drawn oscillator core and ring from Magic's extraction (capacitance only), with each group of parallel fingers merged into one instance by `scripts/merge_fingers.py`. The LNA, qbuf, detector, replica and comparator are schematics. Design failures met on the way are kept in `doc/design_notes.md`, and the reviews in `doc/design_review.rst`.
