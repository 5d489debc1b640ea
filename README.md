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

The LNA is a cascode with inductive degeneration, with a dummy half biased on so that both tank nodes carry the same load. The oscillator is an NMOS cross-coupled pair on an LC tank whose tail current is pulsed by qbuf for one ring stage delay (about 10 ns) in each period. The peak tail current comes from a constant-gm reference, so the pair's gm follows a resistor rather than the threshold voltage. A source-follower max detector holds the envelope, and a StrongARM comparator, clocked as the on-phase ends, decides it against an exact replica of the detector. The decision level is (1 - r) vth with r = 0.95, a ratio of res_high_po.

## Results

Figures are from the schematic (no block is drawn yet) and name the run that made them. Limits are the specification's.

RESULTS_TABLE

Rows that are not met, and parts of the specification not built yet, are listed in `signoff/pending` with their reasons.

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

The project needs `signoff`, the sign-off command of this design flow, with ngspice and the SKY130 PDK under `$PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on rows listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make decisions` | runs the receiver at typical with the DAC code on pins and prints its 12 decisions |
| `make test` | runs the tests of the benches' measurement code |
| `make sim BENCH=lna CORNER=ss_hot` | one bench at one corner |
| `make check` | the tests, then `signoff run signoff/receiver.toml` whole; CI runs this |

Benches are plain ngspice decks in `benches/`, except `rx`, `rx_ripple` and `ring_cal`. Those run the calibration search on the ring alone first (six steps MSB first, with the logic's count taken both as floor and floor plus one, keeping the worse error) and then simulate the receiver at the code found. Design failures met on the way are kept in `doc/design_notes.md`, and the review of the plan in `doc/design_review.rst`.
