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
| data | out | decided bit, valid from 30 ns after each rising qclk edge until the next; drives one sky130_fd_sc_hd inverter |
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

- Apply the supply, the two reference currents and the threshold. The tail reference starts on its own within about 1.4 us of the supply ramp.
- Release rst_n and give start a rising edge on clk_ref. Each of the six steps waits four reference cycles for the DAC and counts ring cycles over 128 reference cycles. A count of 129 or more is too fast and clears the bit under test. done rises after about 80.4 us. When every trial was too fast, code 0 is measured in a seventh window and done rises after about 94.1 us.
- fail rises with done when code 0 is still too fast (a count of 129 or more) or code 63 is still too slow (a count of 127 or less). The code is then at the end of its range and the quench is not within 2% of 10 MHz.
- After the search, the quench is within one DAC step or one count of 10 MHz. The transmitter's bits must be aligned so that each bit's centre falls on the oscillator's start-up, about 11 ns before the rising qclk edge that decides it. The delay-locked loop that will align the quench to the data is not part of this IP.
- data is valid 30 ns after each rising qclk edge.
