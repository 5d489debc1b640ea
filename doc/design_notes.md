# Design notes

Each failure met while designing, with its cause and the fix. Figures are from `signoff sim` on the schematic unless a note says otherwise.

## Receiver

- The whole receiver's operating point failed and fell back to ngspice's transient operating point three times over, so one run at tt had not finished after 16 minutes. The ring alone makes the sparse solver's direct Newton fail (the receiver without the ring converges at once). Without the bench's XSPICE pattern generator dynamic gmin stepping still rescues it, but with the XSPICE bridges present gmin and source stepping both fail, and which variant converged changed with unrelated edits. The receiver benches now use `.option klu`, which converges directly, and one run takes about 4 minutes on one core.
- ngspice repeats a time point at breakpoints in `wrdata` output, which the measurement code first took for a garbled file. It now drops a repeated time and still refuses time that runs backwards.
- XSPICE `d_and` takes its inputs as an array (`[a b]`).
- Under mismatch the receiver's operating point failed even with KLU, and with the bench's XSPICE pattern register each event iteration reran the transient operating point, so a sample took over 25 minutes. The bench now counts quench edges in an analog node (a B-source integrating the positive slope of the delayed qclk) and picks the bit from the count, with no XSPICE, so the fallback runs once (about a minute).
- The first analog count started from whatever the transient operating point left in it (about -48), and the bit table extrapolated past its last point, which sent a large carrier in the trailing 0s. The count is now held at zero until the pattern starts, and the table ends flat.
- With the supply square wave on, the count also took the 100 mV ripple steps on qclk's high level as rising slope, about 0.06 of an edge each, and after seven bits the bench sent a 1 in a silent bit. The count now integrates qclk after a steep tanh limiter, so only the edge through VDD/2 counts.
- At ss_hot with the square wave, the count still fell short at the sixth edge although qclk had one clean edge a period (open). The limiter's transition (0.03 V wide on a 100 ps edge) is far shorter than the 20 ps step, so the integral of its slope depends on where the steps fall. A wider limiter after a short RC, resolved by many steps, is the fix to try.
- The ripple bench first timed the square wave from a quiet probe run, but the ripple source sat at VDD - 50 mV from t = 0, which moved the ring's start and shifted the crossings by 10 ns. The supply now stays at VDD until 150 ns and only then starts the square wave, and the crossings of the ripple runs then lie within 0.5 ns of the probe run's.

### Open points

- `.option klu` in the receiver benches works round the ring's hard operating point at the bench level. The cause is in the ring cell, whose high-gain ramp detectors leave direct Newton without a usable start, and a ring that converges on its own is the fix at the right depth.
- `benches/ring_cal.py` and `benches/rxmeasure.py` each read ngspice `wrdata` files and find threshold crossings, and `rxrun.simulate` and the ring search each run ngspice in batch. One module should serve both, with the tests of both kept.

## LNA, detector, replica and comparator

### LNA

- Cascode gate at 1.74 V. The first bias stacked a one-twelfth copy of the cascode on the input diode. The nfet_01v8 at L = 0.15 um has a threshold near 0.72 V, and with body effect the stack put the cascode gate at 1.74 V at tt, above the 1.62 V supply at ss_cold. Fixed with a low-voltage cascode mirror: the 100 uA reference runs through a 4 kohm res_high_po above the diode, so the cascode gate sits 0.4 V above the input bias (1.22 V at tt) and the diode's drain matches the drain of M1.
- Gate bias shorted by the antenna. The antenna port reaches the gate through coil_gate only, so the 50 ohm source would pull the gate bias to ground. Fixed with a 4 pF MIM in series inside the cell. Its reactance is taken up by coil_gate, which rose from 7.6 nH to 8.1 nH.
- Input match. With the old coils (7.6 nH and 0.9 nH) the input read 33 - j12 ohm at 2.44 GHz. The degeneration coil went to 1.6 nH for the real part and the gate coil to 8.1 nH for the reactance.
- Dummy half unbalanced at ff_cold. With the cascode at L = 0.15 um, out loaded tank P with 72 uS and dummy loaded tank N with 102 uS at ff_cold (59 and 58 fF at tt), because M1 sees the input network and the degeneration coil while M3 sits on a MIM-grounded gate and a grounded source. The cascode went to L = 0.4 um (MB2 with it), which divides the difference through a larger cascode gain. At ff_cold it is now 33 against 42 uS and 0.6 fF, at tt 26.6 against 27.4 uS and 0.4 fF. Isolation rose from 52 to 61 dB at the fast corners.
- The series R of the lumped degeneration coil (2.45 ohm) also carries DC, so M1 runs at 1.17 mA and the dummy M3 at 1.22 mA at tt. A real coil has less DC resistance than its 2.44 GHz series R.
- mu_min sits at 1.001, at 10 GHz. It is not a stability margin problem: with S12 S21 small, mu tends to 1/|S22|, and the tank stand-in makes |S22| close to 1 at high frequency.

### Detector and replica

- Fast hold lost the level of a flat burst. With the hold time constant cut from 30 ns to 10 ns, the follower charged faster but the hold drooped by about 40 mV/ns, and the two nanoseconds between the end of a flat burst and the clock edge cost more than the faster rise gained (400 mV burst level 96 mV against 146 mV).
- Slow hold lost the level of a growing tank. Tuned on flat bursts (295 fF, 200 kohm, 4/1 followers), the detector gave 159 mV for a flat 400 mV burst but only 70 mV for a burst that grows like the oscillator (1.9 ns time constant to 400 mV at the end of the on-phase, then the tank's 1.3 ns decay), 1.5 times the decision level. The hold lags a growing envelope by several n Ut, because the followers' rest current is small against the hold capacitance times the envelope slope. Fixed with a 150 fF hold and a 100 kohm sink (15 ns), and with wide, short followers (16/0.25 in place of 4/1, the same area) that pull the hold up harder once they leave subthreshold. The growing burst now reads 143 mV at tt and at least 130 mV at every corner. The det bench carries that burst as level_grow_mv.
- The level is compressed for small bursts, because a subthreshold follower settles a few n Ut below the peak and the two followers share the sink at rest. A flat 200 mV burst gives 34 to 59 mV over the corners, against a decision level of about 46 mV at the hold nodes (60 mV at the gates times a follower gain of 0.78).
- At ss_cold the flat 200 mV burst read 58.5 mV at the middle of the clock edge against a decision level of 46.8 mV and was still decided 0. The likely cause is that the comparator integrates for a few hundred ps after that point while the hold droops by about 30 mV/ns, but this has not been separated from kickback. A 1 needs margin for it.
- The comparator's tail step kicks both hold nodes up at the clock edge. It is common mode, and the level is taken at the middle of the clock edge, before it arrives.

### Comparator

- NMOS input pair at ss_cold. With the inputs at 0.42 V (the follower level at ss_cold), an NMOS-input StrongARM of the same sizes left both latch nodes near VDD 20 ns after the clock edge with 10 mV in. The PMOS-input version resolved in about 1 ns, so the comparator uses a PMOS pair. That comparison was a scratch deck at ss_cold, not a bench.
- Offset. The comp_offset bench ramps the detector's threshold against the replica's and takes the first 1. Over 20 mismatch samples at tt the offset, referred to det.out - rep.out, has a sigma of 3.65 mV (mean -0.07 mV, from -8.7 to +5.2 mV), about 4.6 mV at the gates. Changing the followers from 4/1 to 16/0.25 moved no sample by more than 0.6 mV, so the comparator's own mismatch sets most of it. The bench's ramp covers about -20 to +18 mV, so a sample beyond that would fail its measure.

### Benches

- ngspice forms no S-parameter vectors when a narrow save list is set. The LNA bench saves everything for the sp analyses and narrows the list with `delete all` before the transient.
- A `.meas` `at=` cannot take another measure's result. The offset bench finds the flip point with `find ... when` in one line.

## Quench ring

### Failures met

- **Unit device at 0.42/20 stops the ss model.** At the ss corners ngspice ends with "Fatal: Pclm is not positive" for an nfet_01v8 of W = 0.42 um and L = 20 um. The bin that this geometry falls in has a negative pclm at ss. The DAC units are now 0.84/20, which also gives a lower mismatch (sigma of Vt about 1.0 mV against 1.8 mV).
- **Wide and narrow mirrors drift apart over corners.** A base device of 27/8 against 0.84/20 units gave a base-to-unit ratio from 96 to 120 over the five corners, and a 10/2 reference diode gave a unit current from 140 to 173 nA. The narrow-width shift of Vt moves with the process corner. The reference and the base are now groups of 0.84/8 fingers. They have the width of the units and sit in the same L bin (8 to 20 um), and the ratio then holds within 0.3%. They are written as one instance with m and an equal mult, so that the model's mismatch term is that of the whole group. Neither needs its own draw per finger.
- **A CMOS inverter has a dead zone at ss_cold.** With Vtn + |Vtp| above 1.62 V, an inverter that watches a slow ramp switches at about 0.59 VDD on the way up and 0.37 VDD on the way down. That hysteresis adds to every stage, and the ring ran 20% slow at ss_cold (k = 0.79, f(63) = 9.75 MHz). Four stages now detect their ramp with a common-source NMOS and a mirrored PMOS load, which has one threshold for both edges. Stage 2 keeps a CMOS inverter because it sets the on-phase, and its threshold follows VDD. Its hysteresis costs about 3% at ss_cold.
- **Switches between source and ramp share charge into the ramp.** With the switch at the output, the source drain charges to VDD while the stage is off and dumps about 0.7 V of a 10 fF node into the ramp at turn-on, so the ramp started with a step that did not track the MIM. The switches now sit on the rail side of the current sources.
- **A rail-side switch starves its source.** A 1/0.15 PMOS switch dropped 20 mV, which took 16% off the source current at an overdrive of 0.15 V. The switches are now 4/0.15 (PMOS) and 2/0.15 (NMOS).
- **PMOS headroom for the NMOS units.** The PMOS diode that takes the DAC current sits at VDD - 1.26 V at ss_cold, so ctl is near 0.36 V there and the units (Vdsat about 0.17 V) keep only a little margin. The diode must not be made narrower or longer.
- **Transient step sets the frequency.** ngspice limits the internal step to the print step when no tmax is given. A 1 ns step read the ring 1.3% fast and 0.5 ns read it 0.45% fast. Tighter tolerances (trtol, reltol, gear) did not help. A 0.3 ns step is within 0.1% of 0.1 ns, so the benches use 0.3 ns (ring_cal) or 0.2 ns (ring).
- **.meas cannot take an earlier measure as td or from.** The ring bench measures in a control block, with the half supply passed in by .csparam.
- **Summed frequency weights hide the MSB step.** The ring's frequency is concave in its current, because the detectors add a nearly fixed delay (about 13 ns a period at tt). Summing the bit weights f(2^k) - f(0) put the 31 to 32 step at 0.016 MHz at tt. ring_cal now fits T = t0 + a / (b + code) to the eight codes, reads each weight back as DAC units and sums those. A step estimate still carries about 0.1% of noise from the 0.3 ns time step.
- **signoff sim runs every sample on every core.** A ring_cal row with samples ran 20 samples on 8 cores at once. Run it with `-j 1` or `-j 2`, and with `--samples 0` for the corners.

### Open points

- The on-phase is the falling ramp of stage 2 (10.9 ns at tt). Its threshold is a CMOS inverter, so the width follows about 0.58 of a stage ramp at every corner except ss_cold, where the dead zone moves it.
- A search with the plus-one count can end one step plus one count below 10 MHz (1.77% at tt), which uses most of the 2% row.

## Oscillator and quench buffer, first cut

- A PMOS follower under the PMOS steering pair put the common source at 1.67 V at tt, so the steering source was in triode and the tail peaked at 0.18 mA. Two PMOS Vsg of about 0.85 V each do not fit under 1.62 V. The pair gates are now driven low to ground and high through NMOS followers to about 1 V, which still turns the off side fully off.
- A beta multiplier at L = 0.15 did not scale. Narrowing the reference and the pair by 1.5 x left the current unchanged and dropped the gain from 45 dB to a few dB, because in velocity saturation the current no longer depends on the resistor in the square-law way. The reference and the pair now use L = 0.35.
- With the pair in moderate inversion (gm/Id near 11) the saturated amplitude was only 0.18 to 0.29 V. Raising the current density to gm/Id near 7 at the same gm gives 0.69 V at tt.
- The first growth bench left ngspice looping for minutes because a `while` on a tail current that never reached its threshold had no count limit. Every loop in the benches is now bounded by a count. Note also that `vector(n)` in ngspice returns 0 to n-1, not zeros, and that a bracketed list is not a valid vector literal (use `compose`).

### Gain spread over corners

The gain window of 35 to 60 dB is not met at four corners. The constant-gm reference works as intended, but x = gm/2G follows 1/(R C), and the corners take res and cap high together and low together. The measured x against tt tracks the prediction from the resistor and MIM corners within a few percent.

| Corner | x / x(tt) measured | 1/(R C) predicted | gain_db |
|---|---|---|---|---|
| tt | 1.00 | 1.00 | 47.2 |
| ss_cold | 0.84 | 0.81 | 29.1 |
| ss_hot | 0.76 | 0.77 | 21.2 |
| ff_cold | 1.33 | 1.35 | 83.2 |
| ff_hot | 1.17 | 1.28 | 68.1 |

Because the gain is proportional to x - 1 and x is near 1.8, a 25% spread in x becomes a factor of four in gain. No choice of x at tt fits 35 to 60 dB with this spread (it needs a ratio of at most 1.7 between the largest and smallest x - 1). Moving the tt gain only trades the ss_hot shortfall against the ff_cold excess. A fix has to cancel the product R C, for example:

- a switched-capacitor resistor in the reference clocked from the calibrated quench taps, so gm follows f C_MIM and x no longer depends on either corner. At 10 MHz and 3 kohm it needs 33 pF, so the reference has to run at a much lower gm with a large mirror ratio and a hold capacitor well above the switched one.
- the gain calibration against the noise-triggered rate, or a tail trim, which the architecture already lists as later work.

One untuned trial of the switched-capacitor reference was made in a scratch copy of qbuf (reference devices at 1/300 of a pair device, a 1.5 pF MIM switched while both taps are high and dumped while both are low, 10 pF holding the resistor node). It did not settle within 8 us, and its current ranged from 0.15 to 3.5 mA of tail across the corners, so it was dropped from this cut. Its start-up circuit, sized for the 46 uA reference, is the first suspect. Each growth run of that trial also took 7.4 minutes, because the reference needs microseconds of 5 ps steps to settle.

The same spread drives the detuning loss. At ss_hot the growth rate is 0.28 /ns, so 1/sigma is 3.6 ns, and the SRO's window is narrower than the tank's own 1.3 ns decay would give.

### Start-up of the reference

The bias bench ramps the supply from 0 to vdd in 1 us and reads the reference current through a copy of the reference diode on its gate node. With the start-up devices the current reaches 90% in 0.88 to 0.90 us at every corner, while the supply is still ramping. The same deck was run at every corner on a scratch copy of the cell with the kick transistor XMS3 removed:

| Corner | start_us with XMS3 | start_us without XMS3 |
|---|---|---|
| tt | 0.89 | 2.24 |
| ss_cold | 0.90 | never (84 pA after 20 us) |
| ss_hot | 0.89 | 1.27 |
| ff_cold | 0.89 | 11.8 |
| ff_hot | 0.88 | 1.01 |

Without the kick the loop starts only from leakage and coupling, and at ss_cold it stays at zero. XMS3 is off in operation because XMS2 holds its gate within 10 mV of ground.

## Oscillator and quench buffer, switched-MIM reference

The first cut's gain spread is fixed by a constant-gm reference whose resistor is a switched MIM clocked from the quench taps, so the pair's gm follows f C of the MIM and with it the tank's loss. The gain then held 36.8 to 48.0 dB over the five corners, against 21 to 83 dB.

- The switched-MIM beta multiplier settled into a limit cycle. With the hold capacitor on nr and a fast PMOS mirror, the tail peak cycled between 0.01 and 1.16 mA with a period of six quench periods. While the capacitor holds nr, the loop through the mirror has the gain of the beta multiplier without its resistor, sqrt(K), which is above one. The mirror has to be slower than the hold (roughly C_n2 / gm_p above (sqrt(K) - 1) C_h / gm2). We added about 8 pF on the PMOS gate. In the trial version (L = 1.2, 4 pF hold) 2 pF still cycled and 5 pF rang. This is the likely cause of the first trial not settling within 8 us, because that trial had 10 pF on nr and the mirror of the first cut.
- A hold capacitor from nr to n1 (across the Vgs of XMN2) instead of to ground was tried to avoid that loop. The charge for the switched MIM then came through the hold from n1, so the MIM charged to only 17 mV and the tail fell to 0.03 to 0.33 mA. The hold now goes to ground.
- With a long reference device (L = 1.2 and 2 um) sized for a few uA, the required gm of 1/R_eq was above what the device reaches at that current, and the loop settled in weak inversion at 0.3 mA of tail. Made stronger, the long device gave the right current, but x then ran from 0.85 x (ss_hot) to 1.14 x (ff_cold) its tt value. The long device follows square law while the pair at gm/Id near 4 is in mobility degradation, so they part with temperature. The reference now uses L = 0.35 and K = 16, which keeps XCSW near 5 pF.
- A hold smaller than the switched MIM made the tail current depend on the mirror capacitor (2.10 to 2.42 mA for 3 to 8 pF), because the ripple on nr then sets part of the average. XCH is now equal to XCSW, and going from 5 to 8 pF on the mirror then moved the current by 1%.
- Benches. In ngspice a vector belongs to the plot that was current when it was made. After a second `tran` or a `reset`, vectors made before it are not found ("vector is not available"). The bias deck keeps its first-run figures in `set` variables and makes its step counts again after each run. Two `signoff sim` runs of the same bench from one configuration overwrite each other, because each run empties the bench's build folder, so a second scratch configuration is used for the second slot.

### Open items

- The saturated amplitude is 0.58 V at ff_cold, short of 0.8 V. The swing is limited by the tail current, about (2/pi) I Rp. The switched-MIM reference makes the peak current follow C^2 over the mobility, so it runs from 1.26 mA (ff_cold) to 3.31 mA (ss_hot). Raising the current everywhere needs a narrower pair to keep x, which pushes the pair further into mobility degradation, where its gm follows the current less. With 22/0.35 at 2.46 mA the ff_cold amplitude rose to 0.68 V but the ss_hot gain fell to 28.5 dB. We did not find sizes that meet both targets with this pair. A fixed share of tail current that does not come from the reference, or a capacitively degenerated pair, would be the next things to try.
- The ss_hot peak tail current (3.31 mA) is above the 3 mA guide, and ss_hot draws 0.30 mA in the SRO and 0.41 mA in qbuf. The averages at tt are 0.18 and 0.23 mA.
- The reference is within 5% after 320 ns at the ff corners and after 420 ns at ss_hot. A start resistor that sets the first period nearer the final value at tt (XRP at about 40 um) is untried.
- The detuning loss at ff_cold (17.4 dB over the band) is larger than in the first cut (14.7 dB). This was not investigated.

## Oscillator and quench buffer, ss_hot 1s

With the switched-MIM reference every corner but ss_hot decoded. At ss_hot the 1s reached only 25 to 33 mV at the detector against its 46 mV decision level.

We reran the ss_hot receiver at the code found by the earlier ring search (39) as a scratch deck, up to 800 ns, and saved the tank, the pair's source node and the tail drain current. The oscillator never reached its limit within the on-phase. Every 1 grew from about 2 mV at the start of the on-phase and was still growing when the tail turned off.

| On-phase start | Sent | Tail peak | Tank envelope at the end | Level |
|---|---|---|---|---|---|
| 266 ns | 1 | 4.06 mA | 448 mV | 61.5 mV |
| 468 ns | 1 | 3.55 mA | 264 mV | 24.7 mV |
| 569 ns | 1 | 3.63 mA | 289 mV | 28.4 mV |
| 670 ns | 1 | 3.68 mA | 307 mV | 32.5 mV |

The first 1 did not see a smaller tail current. It falls in the third quench period, where the reference overshoots its final value by about 10%, so it saw the largest current of the run and grew the most. The later 1s grew by only 42 to 44 dB, and the detector compresses a 300 mV tank to about 30 mV, below its decision level of 46 mV. The level therefore follows the regenerative gain at ss_hot, which was 40 dB in sro_growth against 52 dB at tt.

The gain was low because the pair's gm did not keep up with the current that the reference supplies at ss_hot. The reference holds the gm of its own small device, which runs at about a third of the pair's current density. At ss_hot the pair carried 1.8 mA per side in 26 um, with its source at 0.40 V, so it had a Vgs of 1.22 V and sat deep in mobility degradation. The growth deck (at a 20 ps step) showed this as a start-up current of 1.82 mA at ss_hot against 0.83 mA at tt, while the peak current rose only 1.59 times. That left x at 1.66 against 1.89 at tt. An operating point of one pair device (gate and drain at VDD, source fed by a current source) shows the same thing:

| Corner | Device | Current | Vgs | gm | gm/Id |
|---|---|---|---|---|---|---|
| tt | 26 / 0.35 | 1.17 mA | 1.11 V | 5.86 mS | 5.0 |
| ss_hot | 26 / 0.35 | 1.8 mA | 1.21 V | 5.73 mS | 3.2 |
| tt | 34 / 0.35 | 0.8 mA | 1.02 V | 6.01 mS | 7.5 |
| ss_hot | 34 / 0.35 | 1.3 mA | 1.08 V | 6.23 mS | 4.8 |

At ss_hot the old pair gave less gm at 1.8 mA than at 1.17 mA at tt.

Other causes were checked or estimated as follows:

- The tail device sat at a Vds of 0.40 V with a Vgs of 0.93 V, so it was at the edge of triode at the ss_hot peak. That lowers the mirror ratio but not the differential gm of the pair, and the tail current itself reached 3.6 mA.
- The tank at 2.31 GHz costs about 7 dB of seed at ss_hot. It is a MIM corner effect and is not changed here.
- The detector's hold was not examined on its own. The level rose with the tank amplitude from one 1 to the next, and the fix raised it without any change to the detector.

### Fix

Widening the pair at a lower current brings its current density nearer that of the reference device, so the pair's gm follows the reference over temperature. Screening with the growth deck at a 20 ps maximum step (about 0.8 dB below the bench) gave the following:

| Pair | Tail ratio | x at tt | x at ss_hot | Saturated amplitude at tt |
|---|---|---|---|---|---|
| 26 um | 12 | 1.89 | 1.66 | 1.02 V |
| 34 um | 8.3 | 2.00 | 1.84 | 0.75 V |
| 40 um | 6.7 | 2.00 | 1.92 | 0.62 V |
| 52 um | 6 | 2.21 | 2.21 | 0.60 V |

A wider pair flattens x further, but the saturated amplitude follows the tail current, and at ff_cold the 40 um version reached only 0.39 V with a gain of 46 dB. We took 34 um with a ratio of 8 as the balance between the ss_hot gain and the ff_cold amplitude.

### Open items

- The saturated amplitude at ff_cold falls from 0.67 to 0.46 V, because the tail peak there is now 0.97 mA. The ff_cold receiver still decodes, but its smallest 1 is 69 mV, under the 92 mV target (the earlier runs gave at least 141 mV there). A share of tail current that is not set by the reference, or a trim of the tail ratio, would be the next things to try.
- The gain at ss_cold is 57.4 dB, 2.6 dB under the 60 dB limit. Raising the current for more ff_cold amplitude would push ss_cold over it.
- The tank is still 130 MHz low at the slow corners and 150 MHz high at the fast ones.

### Failures met on the way

- ss_hot decided 100000000000. The oscillator was still growing at the end of every on-phase, and later 1s reached only 264 to 307 mV on the tank (25 to 33 mV at the detector). The pair ran at 1.8 mA per side in 26 um, where its gm fell below that at tt. Fixed with a 34 um pair and a tail ratio of 8, which raised the ss_hot gain from 40.1 to 49.5 dB and the smallest 1 to 106 mV.
- The first ss_hot 1 looked as if it came from a smaller tail current. It came from a larger one (4.06 mA against 3.6 mA), because the reference overshoots in its third quench period. Reading the tail drain current in the receiver run settled it.

## Drawn oscillator core

`layout/sro.py` draws the core with klayout.db (`make layout` writes `build/gds/sro.gds`). Each of XM1 and XM2 is eight fingers of 4.25/0.35 um in units of two that share a drain. The two pair rows read ABBA and BAAB, so both devices have their centroid at the middle of the cell, and every row ends in a dummy finger whose gate, source and drain sit on a substrate tap. The tail is two rows of twelve 5/0.3 um fingers on either side of a central vss tap, with its gates strapped in li under the source stripes. XC1 is placed above the pair and XC2 below it.

The cell is drawn as one half and that half turned by 180 degrees about the centre, so the wiring of outn is that of outp turned. A true mirror that swaps the two nets cannot be drawn, because both nets would cross its axis at one point. Each tank node reaches its own drains and gates through two met2 buses and a 1 um met3 strap at the side of the cell, and the strap ends in the bottom plate of the far MIM and in a met4 tab from the top plate of the near one. The extraction gives the same figures for both nodes.

![Drawn oscillator core](sro_layout.png)

| Port | Layer | Connects |
|---|---|---|
| outp | met3, left strap | XM1 drains, XM2 gates, XC1 top, XC2 bottom |
| outn | met3, right strap | XM2 drains, XM1 gates, XC2 top, XC1 bottom |
| tail | met2, both sides | XM3 gates |
| vss | met1, centre bus | XM3 sources, substrate taps, dummies |

The wire-load capacitors have left `cells/sro.spice`. `signoff/sro.toml` judges the core alone with `benches/sro_alone.sp`, in which the extracted core runs free with the lumped tank coils, 60 fF per side and a 1.6 mA tail from a one-eighth mirror. `signoff run signoff/sro.toml` gives:

| Check | Result |
|---|---|
| KLayout and Magic DRC | no violation |
| LVS | 5 devices and 4 ports match, the 4 dummies dropped |
| Wiring capacitance | 121 fF, of which 43.8 fF between outp and outn and 14.1 fF from each node to vss |
| Free-running frequency | 2.418 GHz at tt, 2.292 GHz at ss_cold, 2.558 GHz at ff_hot (row 2.2 to 2.7 GHz) |
| Saturated amplitude | 0.68 V at tt, 0.56 V at ss_cold, 0.80 V at ff_hot |
| Planted fault | `tests/faults/sro_cross_gate.patch` caught by lvs |

### Failures met on the way

- KLayout found nsdm.1 at both ends of each pair row. The dummies had implant boxes of their own, 0.05 um from the row's, against a 0.38 um spacing. One nsdm box now covers each row with its dummies.
- The kit's full KLayout deck (sky130A.lydrc with its front-end rules on, run outside CI in KLayout 0.30.8 on the GDS of commit 4407b7c) found licon.15 at the two end contacts of each tail gate bar, which signoff's KLayout DRC did not report. The npc box stopped at the poly's ends, 0.065 um from those contacts against 0.1 um. The npc box now reaches 0.185 um past the end contacts. On the GDS of commit 9c4189c the same deck marks no licon.15, the extracted netlist is the same as before, and `signoff run signoff/sro.toml` passes. That run of the deck still marks licon.12 twice on the trim switches' diffusions, m3.3ab 4 times and m4.5ab 54 times in the core, and m3.3ab 3 times and m4.5ab 8 times in the ring; these markers were not examined or changed.
- Magic found capm.11 at the top of each met3 strap. The strap ended 1.0 um below the MIM, and met3 of another net must stay 1.34 um from capm. The MIMs moved out by 0.5 um and the straps now end 1.5 um from capm.
- The extracted core runs at 2.418 GHz at tt in sro_alone, where the schematic gave 2.479 GHz with its old wire loads and 2.488 GHz without them. Most of the difference is the fringe between the MIM plates (38.9 fF of the 43.8 fF between outp and outn, in an extraction of the MIM layers alone), which the old 15 fF per side to ground did not model.

### Open items

- `signoff/receiver.toml` has no `layout` key for sro yet, so the receiver benches still simulate the schematic, which now has no wire loads. With the key, the tank will sit about 60 MHz lower than in the runs so far, and the MIMs will need retuning.

## Quench ring, drawn

`layout/ring.py` draws the quench ring with klayout.db and writes build/gds/ring.gds (`make layout-ring`). `signoff/ring.toml` judges the drawn cell on its own: Magic and KLayout DRC, netgen LVS against cells/ring.spice, and the qclk frequency at code 32 from benches/ring_alone.sp at tt, ss_cold and ff_hot on the extracted netlist. The wire-load capacitors have left the schematic, because the extracted netlist now carries the wiring. The schematic is otherwise unchanged, and the reference and base groups are still written with m and mult. The layout draws them as 27 and 26 separate 0.84/8 fingers, and netgen merges the parallel fingers.

![Drawn quench ring](ring_layout.png)

### Floorplan

- The DAC array fills the lower part of the cell: 11 x 13 slots at a pitch of 21.5 um, of which the outer ring holds dummies with gate, source and drain on vss. A slot holds either one 0.84/20 unit or two 0.84/8 fingers on a shared vss source, one reference finger and one base finger.
- The inner 9 x 11 slots are filled in point-symmetric pairs, nearest the centre first, and each pair goes to the group that is furthest behind its share. The bit-0 unit takes the centre slot. Every bit, the 26 paired reference fingers and the 26 base fingers therefore have their centroid on the centre slot, which the script checks. The 27th reference finger sits in the slot below the centre beside a dummy finger.
- Every array row has its gate contacts below and its sources and drains above, with a substrate tap strip over it. Its met2 tracks end on met3 trunks left of the array.
- Above the array sit the six bit switches in a row of their own, then the NMOS row and the PMOS row, each PMOS above its NMOS partner. The NMOS row is flipped, so both gate channels lie between the two rows. The stages follow in the order 1 5 2 4 3, with the tap and clock inverters between stages 2 and 4, so that each ring net spans at most two stages. Every stage has its own well and substrate taps.
- A drain that drives the next device's gate (ramp to the detector, sense to the buffer) is joined to that gate in li, and NMOS and PMOS gates of one column are linked by a straight met1 across both gate channels. The sense nodes then use no track and no trunk.
- The five MIMs sit in a row above the PMOS, each over its own ramp trunk. Their bottom plates share one met3 sheet, which runs left to the vss trunk.
- Stage nets have their met3 trunks among their own pins. Every port is labelled on its met3 trunk.

### Results

Run with `signoff run -j 2 signoff/ring.toml`, which passes.

| Check | Result |
|---|---|
| Magic DRC, full rules | no errors |
| KLayout DRC (sky130A_mr.drc) | no markers |
| netgen LVS | circuits match uniquely |
| Cell area | 30645 um² (245.6 x 124.8 um) |

The qclk frequency at code 32 (the ring_alone row holds 7 to 14 MHz):

| Corner | Drawn, extracted | Schematic, no wire loads |
|---|---|---|
| tt | 9.22 MHz | 10.44 MHz |
| ss_cold | 8.48 MHz | 9.42 MHz |
| ff_hot | 9.71 MHz | 11.34 MHz |

A copy of the bench with the code changed gave 6.54 MHz at code 0 and 11.62 MHz at code 63 at tt (7.42 and 13.16 MHz on the schematic), and 10.63 MHz (ss_cold) and 10.57 MHz (ss_hot) at code 63.

### Failures met

- **Implant gaps in the array.** KLayout reported 64 nsdm.1 markers. The implant of each slot reached 0.3 um past its diffusion, which left 0.32 um between two 0.84/20 units at the 21.5 um pitch, under the 0.38 um spacing. The implants of a row now meet at the middle of every gap. Magic's rules passed it.
- **Bench too short for the drawn ring.** The first bench measured three periods after 600 ns in a 900 ns run and found only one rising edge on the extracted netlist. It now runs 1.1 us and measures two periods.
- **All trunks at the left edge.** With every net on a trunk left of the array, the stage nets ran on tracks 40 to 80 um long beside each other. The extracted sense nodes carried 13 to 20 fF and the gate nets 18 to 35 fF, and the ring ran at 6.1 MHz (ss_cold) to 7.2 MHz (ff_hot), out of the row at ss_cold and tt. The stage nets now have trunks among their own pins, the tracks are packed left edge first, the stages are interleaved, the PMOS are drawn as 2.5 um fingers so the row is 4 um tall, and the MIMs sit over their ramp trunks. That gave 7.56 to 9.09 MHz.
- **The sense node is the weak spot.** Its PMOS load gives a few uA, so each femtofarad there costs about 2% of frequency. With 5 to 7 fF left on it, removing its extracted capacitance alone raised tt from 8.40 to 9.35 MHz. The bit switches moved to their own row, which took six dac tracks out of the channel that every stage net crossed. The sense and ramp drains are joined in li to the next gate, the NMOS row is flipped, and the gates of one column are linked in met1. Sense now carries 1.6 to 2.2 fF.
- **Wider tracks did not help.** A 1 um track pitch in the stage rows lengthened the trunks and raised sense from 5.3 to 6.6 fF to 5.8 to 7.9 fF. The pitch stays at 0.6 um.
- **Magic adds capacitance around each MIM.** A lone 7 x 7 capacitor extracts 4.8 fF from plate to plate and 2.0 fF from the top plate to substrate beyond the device, whose model has an area term only. A met4 top plate 0.4 um inside capm took off 0.45 fF of it, so it was not changed. Each ramp carries about 12 fF in all, against the 2 fF that the schematic allowed.
- **Extraction warnings.** Magic warns "device missing 1 terminal" 63 times, once for each dummy gate, because their source and drain are the same vss node. It ties them to vss, as drawn, and netgen drops them as shorted dummies.

### Open points

- The drawn ring runs 10 to 14% slower than the schematic at code 32. At ss_cold and code 63 (10.63 MHz) removing the extracted capacitance of one group at a time gave 11.40 MHz for the ramps, 11.09 MHz for sense, 10.95 MHz for the gate nets, and 12.13 MHz for all wiring. The calibration will settle on higher codes, and code 63 leaves 5% above 10 MHz at the slow corners.
- signoff/receiver.toml has no layout key for ring yet, so the receiver benches and ring_cal still simulate the schematic, which now lacks its wire loads. With the key they take the extracted netlist.

## Review repairs and the extracted core

Figures in this section are from `signoff sim` runs of this change (schematic of the LNA, qbuf, detector, replica and comparator, extracted oscillator core and ring where a note says so) and from scratch runs of plain ngspice on copies of the benches, named as such.

### Bench timing and robust transients

- The analog edge count that picked each bit integrated the slope of the limited, delayed qclk, so its value depended on where the time steps fell. Under `method=gear` it sent 1101111000110, and at ss_hot with the supply square wave it fell short at the sixth edge. It is now a two-phase count: a master loads the rounded count plus one while the delayed clock is low, and the count copies the master while it is high, so each period adds exactly one. A scratch run of rx_typ at tt under `method=gear` then sent and decided 101110001100 (smallest 1 of 110.6 mV against 148.5 mV under the trapezoidal rule, because gear damps the tank).
- A scratch run at tt with the carrier at 2.48 GHz stopped with 'timestep too small' at 441 ns, on the branch current of the code source of bit 3, and with `.option rshunt=1e12` at 568 ns on that of bit 4. Without KLU the operating point had not finished after 10 minutes and the run was ended. The code pins are now pulled to the supply or to ground through 1 kohm, as the calibration logic on the same rail drives them, so the bench has no grounded code sources. The 2.48 GHz run then decoded every bit (smallest 1 of 145 mV). Runs at 2.40 GHz and at -50 dBm with the old pins went through (142.9 and 162.3 mV). KLU stays, because without it the ring's operating point is not found.
- The first coupled tank coil wound its second half the wrong way. With both inductors dotted at their outer ends a differential current sees L - M, so the differential inductance fell to 1.43 nH and the oscillator stayed at 28 mV in sro_growth. The second half now runs from the centre tap to n, and sro_growth read 55.5 dB and 2.44 GHz at tt on the schematic.

### Block benches on the ring's own on-phase

- sro_growth, sro_detune, qbuf_off and bias now run the calibration search and drive qbuf from the ring cell at the found code. With the ring's on-phase the schematic's gain at tt read 63.1 dB (on-phase 10.2 ns at half the peak tail current) against 55.5 dB on ideal 10 ns taps.
- The first ring-driven growth bench found the on-phase in a coarse run and timed the seed of a second run onto it. At ss_cold the growth was then not found, and a separate run of the same deck put the seventh on-phase at 645 ns against 571 ns in the bench, so the ring's phase cannot be carried from one run to another. The seed is now a burst of about 1 ns gated by the falling edge of gate1, one stage delay before each on-phase, and every bench finds its on-phase in its own record of tapa.
- A burst window built from a transmission-line delay stopped the tt growth run with 'timestep too small' on the tail ammeter at 188 ns. An RC delay replaced it.
- A burst gated by tapa's own rise overlapped the start-up crossing, so the envelope minimum no longer marked it. It was replaced by the gate1 timing above before any figure was kept.
- The growth bench with the ring took 405 s of CPU at a 5 ps step with three runs. It now runs once at a 10 ps step, with small bursts until 705 ns for the growth and a steady carrier after it for the saturated amplitude.

### Reference settling

- With the ring at the calibrated code the tail reference started at 0.37 of its final current at ss_cold and settled within 5% only after 445 ns. The start resistor XRP reaches nr through XRS, whose gate is idle at 1.62 V, and a 1/0.15 device there was not small against XRP at -20 C. XRS is now 4/0.15, and the first period at ss_cold is at 1.06 of the final current, settled after 167 ns (tt 192 ns).
- The bias bench first judged settling on the peak tail current of each period, which scatters by 3 to 5% from period to period at a 0.2 ns step, so ff_hot read 673 ns from a single high period. It now uses the mean tail current of each period.
- ff_cold still overshoots by about 20% in its third period and settles after about 450 ns (open).
- The causes were traced on copies of qbuf with the old tail mirror (tail ratio 9.4). ngspice reaches the bench's operating point in two ways. At ff_cold and ff_hot it is a true DC solution, idle is high and XRP sets the start. At tt, ss_cold and ss_hot gmin and source stepping fail and the transient operating point leaves idle low, so XRP is out of circuit and those corners started near their final current by chance. At the fast corners the ring also sits with tapa low and tapb high, so its first tapa rise is a chg with no on-phase and period 0 carries no tail current. The first chg then shares nr with an empty csw and halves it (0.047 V at ff_cold against 0.076 V after a chg in steady state), which drives the 8 to 12% overshoot in periods 1 to 3. The DC start current at ff was also 30 to 40% under the final one, and the two errors cancelled differently at each corner.
- One change passed bias_settle at all five corners on the old tail mirror (ff_cold 58 ns, ff_hot 159, tt 173, ss_cold and ss_hot 0): XCH halved to damp the loop, the start resistor split so that a switch precharges csw to 0.37 of nr while idle is high, a series switch that blocks dump until the first chg, and a wider XID2 that empties idle within the 2 ns runt chg that the ring can start with. It left 4.4% and 6.2% (ended at 159 ns) at the two fast corners, it moved the settled current by -1.9 to +2.2%, and its passes depended on which operating point ngspice found and on the ring's starting phase. The hold had been made equal to the switched MIM so that the current does not follow the supply ripple, and halving it was not run through the ripple bench. It was not merged.
- The other trials of that work, at ff_cold and ff_hot unless noted: XRP at l = 80 (-27% in period 2) and l = 58 (passed, but by the starting phase); XCN2 at 12 pF (settled current up 5%, ff_cold at 355 ns), 6.3 pF (no gain, current down 5%) and 5 pF (rang by 31 to 47%); 5 to 20 kohm in series with XCN2 (a three-period limit cycle); an extra start current into n1 (no effect at ss, +14.5% at ff_cold); XCH at 40, 38 and 25 um with the old start (+6.1% at ff_cold, 257 ns at ff_hot, -8.5% at ff_hot). The resistors follow the poly corner while the final current follows the MIM, so no single start resistor is right at every corner (a DC current equal to the final one needs l of about 24 at ss, 30.5 at tt and 38 to 39 at ff).
- With the tail-edge filter and the tail ratio of 13.6 the unchanged reference read 0 ns at ff_cold, 135.6 at tt, 186.8 at ss_hot and 304.6 at ff_hot.

### Drawn core in the receiver

- The drawn ring ran 10 to 14% slow, because extraction adds about 12 fF to each ramp and more on the sense nodes. The stage MIMs went from 7 x 7 to 6.3 x 6.3 um. ring_cal on the extracted ring then read k from 0.94 to 1.13, f(63) of at least 12.06 MHz and errors of 0.43 to 0.77% over the corners.
- The extracted core adds about 44 fF between the tank nodes, most of it fringe between the MIM plates. The tank MIMs went from 14.5 to 14.2 um, and sro_growth put the extracted tank at 2.427 GHz at tt.
- Magic's extraction writes every finger as its own device (44 in the oscillator core, 271 in the ring), which would have added about 270 device evaluations to every receiver time step. scripts/merge_fingers.py merges parallel fingers into one instance with m and mult, which the receiver configuration then simulates as the extracted netlist (74 devices in the ring).
- With the tail ratio of 8 the extracted core's gain fell to 47.2 to 56.0 dB, and at ss_hot every 1 was lost (smallest 1 of 39.7 mV against the 46 mV decision level, 6 errors). The qbuf diode went from 15 to 12.8 um (tail ratio 9.4). ss_hot then decoded with a smallest 1 of 103.8 mV, ff_cold rose from 49.1 to 82.9 mV, and the gain read 53.4 (ss_hot) to 64.1 dB (ss_cold).

### CPU time

- The 63 DAC units were separate instances so that each drew its own mismatch. The kit divides the threshold mismatch by sqrt(l w mult), so one instance per bit with m and an equal mult draws the mismatch of the whole bit. A ring search at tt then took 29 s of CPU instead of 72 s, and a receiver run 3.4 minutes instead of 5.5.
- Plain decks printed no CPU time. Every bench is now a command that runs ngspice as its child and prints cpu_s.

## Noisy receiver bench

ngspice transients carry no device noise, so `benches/rx_noise.py` injects it. Each source is a B-source current `noise_white(time/20p, seed)` from `benches/noise.inc`, which hashes the sample index and a fixed seed into two uniforms, turns them into a Gaussian by Box-Muller and joins the samples linearly. A run repeats exactly and puts no breakpoint at the samples. The sample rms is set for the one-sided density at 2.44 GHz after the joining's sinc^4 roll-off (0.984 there, 0.981 to 0.987 over 2.2 to 2.7 GHz).

The bench calibrates the ring, sizes the sources at the corner and runs the receiver on a pattern in which each 1 is followed by an even share of the silent bits. Channel densities are the kit's own: each LNA device is held at the terminal voltages of the front end's operating point and its drain current noise at 2.44 GHz is read from the `.noise` summary. The pair's density is tabulated against Vgs with gate and drain at VDD, and each pair source follows v(tank) - v(src) of its own device through that table, so it follows gm over the quench.

| Source | Placed across | Density at tt |
|---|---|---|
| Antenna | Rsource, 50 ohm at 290 K | 3.20e-22 A^2/Hz |
| Coils | each series resistance (12.42, 2.45, 3.30, 3.30 ohm) | 4kT/R at the corner's temperature |
| LNA input and dummy input | drain to source, 1.17 and 1.22 mA | 3.70e-22 and 3.79e-22 A^2/Hz (gamma 1.70) |
| LNA cascode and dummy cascode | drain to source | 3.15e-22 and 3.20e-22 A^2/Hz (gamma 1.92) |
| Pair, each device | drain to src, from its Vgs | 2.2e-26 off, 1.69e-22 A^2/Hz at 0.68 mA (gamma 1.79 at 1 mA) |

With the tail held at 40 uA, these sources give 99% of the `.noise` power at the tank over 2.2 to 2.7 GHz (503 uV rms). The dummy input device alone gives 31%, because its source is grounded and its gate sits on a MIM, so its whole channel noise reaches tank N. The antenna gives 19%, the LNA input 12% and each pair device 8%.

`benches/noise_check.py` checks the injected noise at tt:

| Check | Transient | Reference | Error in power |
|---|---|---|---|
| Generator alone, four seeds, 10 us | 0.970 of the target density in band | 0.981 from the joining and the step phase | 1.1% |
| Tank with the tail off, coil noise only, 4 us | 67.4 uV rms | kT/C = 68.1 uV with C = 893 fF, `.noise` integrated 68.1 uV | 2.0% |
| Front end with the tail at 40 uA, 8 us | 486 uV in band | `.noise` of the same sources integrated over 2.2 to 2.7 GHz, 501 uV | 5.7% |

The short CI run at tt (nine silent bits and three 1s, seed 1, calibrated code 28) sent 100010001000 and decided 100110011010. The 0 levels had a mean of 34.6 mV and a largest of 72.0 mV, and a Rayleigh fit gave sigma = 29.8 mV (Kolmogorov-Smirnov distance 0.29 over nine levels) and an estimated false-1 probability of 0.30 at the 46 mV decision level. The 1s reached at least 150 mV (154 mV on average), 16 standard deviations above the decision level. The largest 0 after a 1 was 23 mV and after a 0 72 mV, so a 1 leaves nothing behind in the next bit, as its 38 nepers of decay predict. This agrees with the earlier scratch run at gamma = 1 (sigma near 26 mV), with a little more noise from the kit's higher channel noise.

The long runs (40 silent bits and 20 1s, `make noise`, recorded in `doc/noise_runs.md`) and the short ones give:

| Figure, estimate | Short run, tt | Long run, tt | Long run, ss_hot | Short run, ff_cold |
|---|---|---|---|---|
| Calibrated code | 28 | 28 | 41 | 18 |
| False 1s | 3 of 9 | 13 of 40 | 3 of 40 | 0 of 9 |
| Misses | 0 of 3 | 0 of 20 | 0 of 20 | 0 of 3 |
| 0 level mean, rms, largest | 34.6, 42.2, 72.0 mV | 38.3, 44.7, 93.4 mV | 16.9, 22.7, 62.9 mV | 17.2, 22.0, 37.0 mV |
| Largest 0 after a 1, after a 0 | 23.0, 72.0 mV | 73.8, 93.4 mV | 62.9, 52.9 mV | 34.5, 37.0 mV |
| Rayleigh sigma, KS distance | 29.8 mV, 0.29 | 31.6 mV, 0.098 | 16.1 mV, 0.27 | 15.5 mV, 0.32 |
| False-1 probability, Rayleigh fit | 0.30 | 0.35 | 0.017 | 0.012 |
| False-1 probability, tail fit | 0.30 | 0.35 | 0.062 | 0.066 |
| 1 level mean, spread, smallest | 154.1, 6.7, 150.0 mV | 150.2, 3.2, 146.6 mV | 145.6, 14.1, 126.5 mV | 65.3, 2.4, 63.5 mV |
| Miss probability, Gaussian fit | 1.8e-59 | 2.5e-236 | 9.0e-13 | 1.0e-16 |
| CPU | 750 s | 3809 s | 3820 s | 998 s |

These four runs printed the Rayleigh fit only. The tail fit (a shifted Rayleigh through the upper half of the 0 levels) was added after the ss_hot run, and its figures here come from the runs' own waveforms through the bench's functions. The long run at ff_cold could not finish in the time available, so the short run stands in for it.

At tt a Kolmogorov-Smirnov distance of 0.098 over 40 levels is well inside the 0.21 at which a fully specified distribution is rejected at 5%, so the Rayleigh form holds for the noise-only level there. The 0s after a 1 and after a 0 reach similar levels, so the 1s leave no memory. The tails of the 1s are far from the decision level, so the receiver at -60 dBm is limited by its false 1s, which need the Rayleigh sigma at the detector below 12.4 mV (a factor of 2.5 at tt) to reach 1e-3. At ss_hot the lower gain leaves the 0 levels smaller, and 3 silent bits of 40 were still decided 1s. At ff_cold the 1s reach only 63.5 to 68.0 mV, as in the noiseless rx run, so a Gaussian fit of three 1s is a weak guard there, and the miss probability at ff_cold needs the long run.

The short run took 750 s of CPU on a machine loaded with about eight runs on eight cores, above the ten-minute target. A second short run at tt with the final bench reproduced every level and decision exactly and took 898 s. Under the same load the first 400 ns of the deck took 229 s with the noise sources and 160 s without them.

### Failures met on the way

- The transient read 2 to 3% below the target density in every check. Once its first short steps are over, the simulator steps at a fixed phase of the sample instants (0.28 of a sample in the generator run), so the circuit sees each sample averaged with its neighbour, which costs up to 2.4% at 2.44 GHz. The generator check now predicts that loss from the phase it finds. Inside the receiver the steps are shorter than a sample, so the loss there is smaller.
- The first front-end check read 10% under `.noise` on a 3 us record. Runs of each group of sources alone gave 0.96 to 1.02 of their `.noise` share, so the shortfall was the spread of a short record, and the check now runs 8 us.
- The noisy receiver's operating point fell back to ngspice's transient operating point after gmin and source stepping failed. The same happened with B-sources of constant zero current on the same nodes, while a copy whose sources read pwl(...)*0 converged by dynamic gmin stepping, so it is the receiver's fragile operating point and not the noise. `noise_white` is now zero at time zero and ramps in over 1 ns, so the operating point never sees the noise.
- The noise raises the number of time points by about 1.4 (59365 against 42326 in the first 400 ns), so the CI pattern was cut to nine silent bits and three 1s, the length of rx_typ's.
- At ss_hot the Rayleigh fit of all 0 levels gave a false-1 probability of 0.017 while 3 of 40 silent bits (0.075) were decided 1s, with a KS distance of 0.27. Half the levels lay under 18 mV, because the detector compresses small bursts and the gain is lower there, which pulls the fitted sigma down while the upper tail stays wide. The bench now also fits a shifted Rayleigh to the upper half of the levels (0.062 at ss_hot) and the row takes the larger of the two probabilities.
- The long runs kept every node of the receiver, so at tt the run held 5.1 GB after an hour and grew by about 43 MB a minute. Three corners at once would have run out of the machine's 23 GB, so the ff_cold run was stopped after 35 minutes (its record shows ngspice ended by signal 15). The bench now saves only the vectors that it writes.
- numpy and ngspice give different samples for the same index and seed, because the hash multiplies rounding differences in sin of a large argument. The generator is therefore checked by its statistics in an ngspice run (band density, seed correlation, kurtosis) and not sample by sample.
- The `.noise` summary names a resistor's share onoise_r.xlg.r1 and a MOSFET's total onoise.m.xlna.xm1.msky130_fd_pr__nfet_01v8, with its parts (id, rd, rg, 1overf) one level further down. The check takes the totals by those forms and fails if any injected source is missing.
- `ac lin 2` returned a single point, so the tank's high-frequency capacitance is taken from the ends of an 11-point sweep from 20 to 30 GHz.

## Mismatch and ripple on the extracted core

- With the tail ratio of 9.4, mismatch sample 1 of rx_typ at tt decided every silent bit as a 1 (0 level 143.7 mV, margin 3.8 dB), while the other four samples decoded. The tail gate rises through the pair's start-up in about 0.5 ns. A pair with a threshold mismatch of a few mV then steps its differential current by gm times that mismatch, about 20 uA, and a current step kicks the tank by about the step times sqrt(L/C), near 1 mV, which is as large as the seed of a -60 dBm 1. Gain alone cannot separate the two.
- One attempt slowed the tail's rising edge with a 0.8 pF MIM on the tail node (and a 3/0.15 pull-down). Every silent bit of the five samples then stayed under 1 mV, which confirms the kick, but the on-phase at half the peak current fell to 6.8 to 7.9 ns and the gain to about 40 dB, so 1s were lost in four samples. It was not kept. A slower edge needs the gain restored by the tail ratio and the on-phase, and a better-matched pair would shrink the kick itself.
- Scratch decks of the growth bench with a 3 mV offset on one pair device showed where the kick comes from. While the tail is off, the pair's common source floats and is pulled up to about 1.37 V through the tail device's gate-drain capacitance. When the tail turns on it first empties that node, and the pair then switches on abruptly, so what matters is how steeply the tail current starts, not only its content at 2.44 GHz. The ratio of a continuous carrier's seed to the kick's seed, per ns of on-phase, read 9.8 dB with the bare edge, 22.3 dB with 2 kohm in series with the tail gate and 29.3 dB with 4 kohm. Two RC sections (1 kohm, 0.3 pF, 1 kohm) gave a kick seed of 68 uV against 106 uV for 2 kohm, but shortened the on-phase to 7.65 ns, so one resistor was kept.
- qbuf's diode now sits on an internal node, and the tail port reaches it through XRT, a 4 kohm res_high_po that forms a pole with the tail device's gate. The pair current rises in about 3.4 ns (10 to 90%) instead of 0.47 ns. The on-phase at half the peak current shortened to 6.35 to 7.7 ns, so the diode went from 12.8 to 8.8 um (tail ratio 13.6). In `signoff sim` runs of that design every one of the five mismatch samples decoded at tt (sample 1 with a 0 level of 17.9 mV and a margin of 25.6 dB, the others under 0.4 mV and 45.6 to 47.6 dB), rx decoded at ss_hot (smallest 1 of 115.8 mV) and ff_cold (135.6 mV, above the 92 mV that rx_ones_level needs), and the gain read 60.65 (tt), 63.0 (ss_cold), 51.7 (ss_hot) and 58.0 dB (ff_cold).
- Three other settings were run. 2 kohm with the old diode removed the kick (sample 1 at 14.2 mV) but cost 6 to 9 dB of gain (47.0 dB at ss_hot). 2 kohm with a tail ratio of 11.1 restored the gain but sample 1 then lost six bits (0 level 72.9 mV). 4 kohm with a tail ratio of 14.3 met 53 dB at ss_hot (54.0) but raised sample 1's 0 to 29.2 mV and the gain at ss_cold to 65.3 dB, so the ratio of 13.6 was kept, although ss_hot then reads 51.7 dB.
- The peak tail current is now 3.0 mA at tt and 4.4 mA at ss_hot. The tail device comes near the edge of triode above about 3.6 mA, and the drawn core's wiring carries that peak. Its current density has not been checked.
- The short noisy run at tt on this design decided 3 of its 9 silent bits as 1s. Its noise 0s had a mean of 35.5 mV and a largest of 73.6 mV, about twice those before the filter (18.2 and 46.3 mV with the same seed), while sro_growth's gain at tt moved by only 0.4 dB. One explanation not yet tested is that the slow start keeps the pair near x = 1 for longer, so the tank gathers broadband noise over a longer window before the growth that the gain figure measures from the start-up crossing. The mismatch kick is deterministic and the noise row was already far from 1e-3, so the filter was kept, and the noise row's figure in `signoff/pending` is this run's.
- A pedestal was tried in a scratch deck: the diode held at about 0.53 V at rest by a small mirrored current kept the on-phase at 9.2 ns with 4 kohm and raised the seed ratio to 33.6 dB, but 3 ns after turn-off about 50 uA still flowed, which would break the off-phase ratio. It needs a faster pull-down to the rest level and was not kept.
- With the supply square wave at ss_hot the 1s spread from 37.6 to 196.7 mV and the falling-edge run lost bit 2. The tail gate peaks at 0.89 to 0.90 V in every on-phase whatever the supply level, so the tail current is not starved. The supply edges seed the tank with a differential signal of the order of the -57 dBm seed, whose phase adds to or cancels the 1, and the 0 levels under ripple reach 7.6 to 11.6 mV against 0.06 to 0.9 mV without it.

### CI runs of this change

- The first `.ci/run` of this change (commit 5931033) ended the receiver's `signoff run` in SIGNOFF OPEN and then failed on `signoff/sro.toml`, because the oscillator-alone bench still placed two separate coil halves, which the coupled three-terminal coil no longer accepts. The bench now places one centre-tapped coil.
- That run printed 225.8 CPU-minutes. comp_offset took 26.9 of them, because its deck's print step of 20 ps also capped the time step over a 5.2 us ramp. At a 50 ps step its 20 samples took 12.2 minutes in a `signoff sim` run, and every sample's offset stayed within 0.32 mV of the 20 ps figure (sigma 3.62 against 3.56 mV over the same samples). The noisy bench's own checks (5.9 minutes) moved to `make noise-check`.
- The second `.ci/run` (commit c77b2b9) ended the receiver in SIGNOFF OPEN and both drawn cells in SIGNOFF PASS, and printed 200.4 CPU-minutes, with every figure but comp_offset's equal to the first run's.
- A read of the change after the second CI run found two deck builders: the receiver's kept the template's relative includes (cells/coils.spice), which resolved in every run though the deck runs in its own folder, by a search path that the deck does not set, while the block benches' builder made them absolute. Both now take one helper in benches/spice.py that makes them absolute from the project's root. The make targets that simulate (sim, decisions, noise, ripple-mismatch) now build the layouts first, because the receiver configuration reads the merged extraction.

## Bench cost and ripple timing

Figures in this section are from `signoff sim` runs of commit c3bde88 and its successors on this machine, with four to eight other runs sharing its eight cores, so CPU times compare only within one note.

- rx and rx_ripple printed the CPU time of their receiver runs but not of the calibration search before them, so C2's 200.4 CPU-minutes left out ten searches of about 0.7 minutes each. Every receiver bench now counts every child process.
- sro_detune ran five transients of 315 ns, each from the operating point, and read the third quench period, in which the reference had not settled at the fast corners. It now runs once. A two-phase count of tapa's falling edges switches the carrier in each off-phase, counts 4 to 8 carry the five carriers, and count 9 repeats 2.44 GHz, so the bench prints the drift between the two 2.44 GHz levels. At ss_hot and ff_cold the loss read 15.1 and 16.2 dB (14.8 and 15.6 dB from the third period of five runs), the drift 0.09 and 0.68 dB, and the CPU time 203 and 187 s against about 350 s a corner in C2. A first version read counts 3 to 8 and drifted by 2.9 dB at ff_cold.
- A 20 ps step in sro_growth halved its CPU time but lowered the gain by 1.1 to 1.9 dB (tt 59.2 against 60.3 dB), which would have met sro_gain_high at tt by the step alone. The bench keeps its 10 ps step.
- The ripple bench's quiet probe runs the receiver at -57 dBm with a 20 ps step to 480 ns, as in C2. A probe without RF and with a 100 ps step to 440 ns cost 41 to 103 s of CPU against 100 to 153 s, and on the old tail mirror it found the silent bit's crossing within 20 ps of the 20 ps probe at tt and ss_hot and 0.6 ns later at ff_cold. With the tail-edge filter in place, the ripple runs timed from it put their own crossings 1.5 to 2.8 ns after the edge at tt, ss_hot, ff_cold and ff_hot and 8.6 to 8.9 ns after it at ss_cold, on both polarities. A 20 ps probe of the same ss_cold deck put the crossing within 0.02 ns (rising run) and 0.38 ns (falling run) of the ripple runs' own, so the offset there came from the coarse probe, and the bench went back to the 20 ps probe. At ss_hot the 20 ps probe left the same offsets as the coarse one (1.50 ns on the rising run, 0.18 ns on the falling run), and in C3 the rising runs' own crossings came 1.5 to 2.7 ns after the edge at every corner and the falling runs' -0.1 to 1.2 ns, so the rising edge itself delays the start-up by about 2 ns. Each ripple run prints its own offset (rise_edge_offset_ns, fall_edge_offset_ns).
- A trial bench ran a second coarse probe with the square wave for each polarity and moved the edge by the offset it found. ss_hot then came within 0.27 ns, while at tt the crossing moved on by another 2.2 ns. Both trials used the 100 ps probe, whose own error is above, so they say nothing about the edge itself. Both placements gave the same decisions at tt and ss_hot.
- A scratch run of a deck outside signoff lacks its start-up file (`ngbehavior=hsa` among others) and gave a different start of the ring at ss_cold (first crossing at 27.7 ns against 61.5 ns). Scratch comparisons with the benches' runs must set SPICE_USERINIT_DIR to the folder that signoff writes.
- The receiver deck now saves only the vectors that it writes. rx_typ at tt took 247.5 s of CPU against 255.9 s in a run of the old deck beside it. The largest time step became a parameter in the same change, and the smallest 1 read 159.8 against 161.1 mV (margin 44.07 against 44.14 dB), so the figures depend on the step grid at about 1%.
- The noisy run's sources now pass through a window that is open while gate1 and gate4 of the ring are both low, from one stage delay before each on-phase to one stage delay after it. The bench checks that the window opens at least 5 ns before every start-up crossing and closes at least 5 ns after every on-phase (10.65 and 8.8 ns at tt). rx_noise at tt took 815 s of CPU against 1050 s without the window. Its fitted false-1 probability read 0.076 (largest 0 of 46.3 mV, no false 1 in nine silent bits) against 0.053 (42.2 mV) without the window in the same session. That spread is what nine levels give from one seed.
- Two other ways to cheapen the noisy run were tried and not kept. Samples every 40 ps took 728 s, but the levels rose (largest 0 of 67.3 mV, two false 1s), and the generator's checks were made at 20 ps. In scratch decks of the first 500 ns, run side by side outside signoff, cubic B-spline joining gave fewer time points (64778 against 69282) but took 260 s against 186 s, because each source then evaluates four Gaussians, and the same deck without noise took 80 s.

- `make ripple-mismatch` on the filtered tail (commit f51942f, recorded in doc/records/ripple_mismatch.md) decoded samples 2 and 3 on both edges, while sample 1 decided 101111001101 and 111110011110 (five false 1s, largest 0 of 241.6 mV). Sample 1 is the one whose pair offset kicked the tank before the filter. Without ripple its 0s now sit at 17.9 mV, so the supply edges only have to add a little seed to pass the decision level. The cause has not been separated further and the case is listed in `signoff/pending` (ripple_mismatch).

### CI run of the tail-edge filter

- `.ci/run` on a clean clone of commit c4d578a (C3) exited 0 after 33.4 minutes on 8 cores, with the receiver in SIGNOFF OPEN (20 of 39 rows met, every failed row listed) and both drawn cells in SIGNOFF PASS. Its benches printed 181.4 CPU-minutes, now with the searches of rx and rx_ripple counted. rx_mismatch_errors, rx_mismatch_margin and rx_ones_level are met, and bias_settle now misses only at ff_hot. The same bench's CPU time moved by up to a third between C2 and C3 (comp_offset, whose deck did not change, from 8.9 to 12.9 minutes), so a run-to-run margin of a few minutes against the budget cannot be read from one run.

## Supply ripple: the on-phase follows the supply

Figures in this section are from a `signoff sim` run of rx_ripple at ss_hot on commit a5e5b24, from the ripple-mismatch run of commit f51942f (mismatch sample 1), from a trial copy of commit 90513b6 with the supply filter added, and from scratch decks built from those runs' own decks (run with signoff's start-up file), on this machine with three to seven other runs sharing its eight cores. The cells did not change between these commits.

- rx_ripple at ss_hot on commit a5e5b24 repeated C3: the falling-edge run decided 100110001100 (bit 2, a 1, at 25.6 mV).
- Scratch copies of the receiver with one supply pin a block group (coil centre tap, LNA, qbuf, ring, and detector with replica and comparator) put the square wave on some groups and a quiet supply on the rest, with the edges where the bench put them. They did not separate one path, because the ring's timing moves with its own supply, so the edge lands elsewhere in each variant. At ss_hot, bit 2 read 142.6 mV with no group rippled, 188.3 with the LNA, qbuf and ring rippled, 162.8 with the centre tap and the detector group rippled, -28.6 with all but the centre tap, and 25.6 with all of them. In mismatch sample 1 at tt the falling run's bit 1 (a 0) read 16.8 mV quiet, 87.1 with the centre tap alone, 6.5 with the centre tap and detector group, 25.1 with the LNA, qbuf and ring, and 224.7 with all; its rising run's false 1s (bits 5 and 11) stayed with the LNA, qbuf and ring rippled and the centre tap and detector quiet (175.0 and 141.2 mV).
- A 1 ns supply filter for the tank (10 ohm res_generic_po and 100 pF of MIM, with the centre tap, the detector and the replica behind it) was run at ss_hot. The falling run still lost bit 2 (17.6 mV), so it was not kept.
- What the runs share is the on-phase. Measured from the tail gate's crossings, the on-phases of the ss_hot ripple runs last 9.3 to 13.8 ns, against 11.4 ns in the quiet probe, with the tail's peak unchanged (942 to 955 mV). The lost 1 sits in a 9.37 ns on-phase. In sample 1 the silent bits follow their on-phase: 4 to 9 mV after 8.9 to 9.3 ns, 17 to 21 mV after 10.1 to 11.1 ns, and 105 to 242 mV (false 1s) after 11.8 to 13.1 ns. Read from these runs: the 0s of sample 1 start from its pair offset's kick, and the on-phase's length sets how far they grow; at ss_hot, the corner of least gain, a -57 dBm 1 does not saturate in a 9.4 ns on-phase.
- The ring alone at ss_hot and code 37 under the same square wave gave on-phases of 9.15 to 12.68 ns. The control nodes do not follow the steps: ctl less VDD moved by 100 mV and nctl from 0.74 to 0.83 V, so the stage currents jump with each edge, and ramp 2 stood between 0.36 and 0.45 V at the end of each on-phase, higher where VDD was high, so its inverter's trip point follows VDD too. A scratch copy with 4 pF from VDD to ctl and 4 pF from nctl to ground cut the spread to 10.03 to 11.43 ns, and what remained came with the ramp's end level. 0.8 pF from VDD to ctl alone changed nothing (9.28 to 12.71 ns). The larger capacitors slowed the ring's start (a 26 ns first on-phase), which the calibration and the bias settling would have to absorb.
- The fix is therefore in the ring: control mirrors held to their own rails and a stage-2 threshold that does not follow VDD. It changes the drawn ring, so it needs the layout, LVS, ring_cal over corners and mismatch, and the receiver benches again, and it was not built in this change. rx_ripple_errors and ripple_mismatch stay listed with this cause.

## Bench cost, second pass

- The ripple probe now ends when the bit count passes 2.6, 39 ns after the clock edge of the first silent bit, through an ngspice `stop when` on the saved count. At tt the probe ended at 369.6 ns instead of 480 ns, took 118 s of CPU against 145 s, and found the same crossing (318.834 ns). The first scratch run of the stop printed 'v(count): no such node' and ran to 480 ns, because the deck saves only the vectors it writes; the deck builder now adds v(count) to the saved vectors whenever it sets a stop.
- signoff starts runs in the order of the rows, eight at a time. The noisy run (about 13 minutes) and the five mismatch samples of rx_typ were the last rows, so they started last, and a schedule of C3's run times in that order ends at 32.1 minutes, as C3 did (32.3). Those rows now come first among the project's rows, and the same schedule ends at 26.0 minutes. The CPU time does not change.
- The comparator-offset bench at a 0.5 ns and a 0.1 ns largest step took a fraction of the time but moved every sample: sigma 4.77 and 3.84 mV against 3.72 mV at 50 ps over the same 20 samples at tt, by up to 5 mV a sample at 0.5 ns and about 1 mV at 0.1 ns. The bench keeps its 50 ps step.
- rx_noise at tt on commit a5e5b24 took 675.6 s of CPU: 38 s for the calibration search, 2 s for the device noise and the rest for the transient. It repeated C3's decisions (100110011010) and fitted 0.302. The row stays near 11 to 14 minutes, above the ten minutes it was planned to take.

## Crossings on the filtered tail

`make crossings` on commit a5e5b24 (recorded in doc/records/crossings.md) gave a start-up time at every crossing now (1.07 to 1.43 us), where the first record had none at ff with res and cap high. ring_cal (0.20 to 0.68%), lna_s11, qbuf_off_ratio and det_grow_level held. bias_settle reached 414.4 ns at ff, 1.98 V, -20 C with res and cap high and 363.6 ns at tt, 1.62 V, 85 C, and sro_growth read 67.1 dB at ss, 1.98 V, -20 C (res and cap high) and 67.7 dB at ss, 1.62 V, 85 C (res and cap low). Both are listed in signoff/pending.

### CI runs C4 and C5

- `.ci/run` on a clean clone of commit d317eb5 (C4) exited 0 after 26.9 minutes on 8 cores, with the receiver in SIGNOFF OPEN (20 of 39 rows met, every failed row listed) and both drawn cells in SIGNOFF PASS. Every row's figure equals C3's in the digits the README shows. Its benches printed 174.3 CPU-minutes against C3's 181.4; rx, whose figures did not change, read 26.6 against 22.1, so most of the difference is the spread between loaded runs; the ripple probe's stop saved 27 s of CPU at tt in its scratch run, and rx_ripple read 49.9 against 50.9 minutes. The noisy row took 13.0 minutes.
- A read of the change afterwards found the probe's stop looking up the deck's run line with its own search, beside the deck builder's single_line. It now takes single_line, which also matches a keyword alone on its line; the probe deck it builds is identical, text for text, to the one before.
- `.ci/run` on a clean clone of that commit, a0a4ef3 (C5), exited 0 after 23.7 minutes with the same verdicts and every row's figure equal to C4's. Its benches printed 163.5 CPU-minutes, rx_typ 19.0 against 22.9 and rx_noise 10.2 against 13.0 in C4 with the same figures, so a bench's CPU time moves by up to a fifth between loaded runs.

## Noise estimate from .noise, repaired

- The sens bench took the square root of `onoise_total`, which ngspice already gives as an rms voltage, so `noise_uv` read about 14,600 uV at tt. Taking `onoise_total` as it is did not mend it: with the tail held at 40 uA, just below start-up, it read 215.9 uV while the trapezoidal integral of the output spectrum read 419.6 uV at tt, and at ff_cold it read NaN.
- A plain RLC tank (1 pF, 4.25 nH, parallel R, noise of the R only) shows the cause. With Q = 15 `onoise_total` gave 63.5 uV against kT/C = 64.4 uV and the integral 63.5 uV; with Q = 60, 150 and 600 it gave 18.0, 11.4 and 5.7 uV while the integral stayed at 64.2, 64.6 and 73.9 uV (the last on a grid too coarse for the peak). ngspice's integrated noise is wrong on a sharp resonance in a linear sweep, so the bench does not use it.
- The bench now sweeps 1 to 5 GHz on 4001 points, takes the trapezoidal integral of the output power spectrum, and fails unless a sweep on 8001 points agrees within 1% (it agrees within 1e-4% at every corner). The first grid, 401 points, moved by 29% at ff_cold, where the tank at 40 uA is closest to start-up and its noise peak is narrowest.
- The source is taken at 290 K, as the noise figure's definition takes it. A first attempt set `temp=16.85` on the source resistor, but an instance temp= reads 27 C high in this ngspice (a 1 kohm resistor so set made the noise of 317 K). The bench now removes the source's excess noise over 290 K from the input spectrum, and from the output spectrum through the front end's gain.
- signoff sim of sens on commit 7b9b1aa, at each corner: noise 416.1, 329.3, 304.3, 1624.3 and 531.8 uV and seed ratio 30.2, 18.5, 18.1, 6.6 and 14.2 dB (tt, ss_cold, ss_hot, ff_cold, ff_hot), sens_dbm -66.9, -67.3, -65.4, -68.2 and -66.1 dBm. The seed of a -60 dBm 1 at 2.44 GHz is 13.5 mV at tt and 2.4 to 3.5 mV elsewhere, because the tank sits off the carrier there while the noise follows the tank. The estimate holds the tail at a fixed current, so it is a guide; the seeded noisy bench and the model's estimates judge the silent bits.

## Calibration logic

- The logic bench (`benches/logic/quench_cal_tb.sv`) drives the search from a table model of the ring in Icarus and in Verilator: k from 0.80 to 1.28, rings exactly at 10 MHz at codes 0, 30 and 63, a stopped ring, flat 5 and 20 MHz rings, k = 0.75 and 1.40, and the five corner tables of ring_cal (`tests/cases/ring_corners.csv`), each at several reference phases. A result passes if the search could give it with every window reading the floor count or one more. Over the 180 searches, 77 matched only the floor result and 73 only the plus-one result, so both counts occur.
- The first RTL took its window's first sample four reference cycles after the code changed, but the sample passes two synchroniser flip-flops, so the window counted ring edges from only two cycles after the change. The settling now lasts SETTLE plus the synchroniser's two stages, so the DAC gets its full four cycles. A search of six windows takes 80.4 us and one that also measures code 0 takes 94.1 us (logic bench on commit e17d82b, largest over its cases).
- Verilator's -Wall failed the first bench twice: clocks were given values where they were declared and again in a process (PROCASSINIT), and a checker read `rst_n` on a clock edge while the logic uses it as an asynchronous reset (SYNCASYNCNET). The clocks are now set in the process only and the checker no longer reads `rst_n`.
- The reset test was shown to bite on a scratch copy with `code`'s reset value deleted, which reported 18 unknown outputs.

### Flow

- `benches/flow.py` runs the stock flow on sky130hd with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, then times the routed design in OpenSTA with one corner loaded at a time and a 5% derate. clk_ref is constrained at 100 ns and qclk at 50 ns, as asynchronous groups, so the Gray-count crossing is untimed by design. The platform's RC rules have one corner, so one SPEF serves both.
- A hold margin of 0.1 ns in the flow left 0.081 ns of hold slack at the fast corner under the derate; 0.2 ns gives about 0.18 ns.
- OpenSTA listed 17 drivers without parasitics. All were pins with no net (unused half-adder sums, spare tie-cell outputs, the clock tree's dummy loads), so the script now counts only drivers with a load, and fails on any of those.
- Pin access, run twice by the stock flow, takes most of its CPU time (about 60 s in global and 69 s in detailed routing). One thread cost more CPU than two, so NUM_CORES stays at 2.

## Bench cost

Figures in this section are from `signoff sim` runs on this machine, with other runs sharing its cores, so CPU times compare only within this note. The runs before the changes ran the benches as they are in commit ab8b3e1. The ripple runs are of f4dc038 (ss_cold, ss_hot) and 6adf5b2 (tt, ff_cold, ff_hot), whose ripple decks are the same, and the other runs after the changes are of b26e00e (rx) and caa84aa (comp_offset, rx_typ, rx_noise).

### Ripple timed by the ring

rx_ripple ran the calibration search, a quiet probe to find the first silent bit's start-up crossing, and two 1.5 us transients, one for each edge polarity. It now runs one transient, and the ring times the square wave inside it:

- The square wave starts at 150 ns with a 1 ns rising half step from VDD and runs at 24 MHz, 100 mV p-p with 1 ns edges centred on VDD.
- Its phase is re-aligned twice, onto bit 1 with a falling edge and onto bit 7 with a rising edge. Both are silent bits followed by a 1, as bit 1 was in the two old runs.
- Each target edge is centred at its bit's tapa rise plus the delay from tapa's rise to the tail gate's 0.45 V crossing in the on-phase before, which is the bit's start-up crossing. The bench prints each edge's offset from the run's own crossing.
- The count steps to the target bit about 50 ns before its start-up. From then on the wave keeps its last edge into the target edge's starting level that is centred at least 10 ns before the count step plus 50 ns, holds that level and drops the later edges until the target edge. The gap before each target edge therefore lies between about 10 and 52 ns instead of 20.83 ns, and the bench prints it. From the target edge on, the wave runs at 24 MHz again.
- Behavioural trackers in the deck hold these times as node voltages (1 V per ns). The bench checks from v(sup) that every edge is a 1 ns, 100 mV step centred on VDD and that every gap but the two re-aligned ones is 20.83 ns.
- The run ends once the count passes the last bit, about 39.5 ns after the clock edge that decides it.

| Corner | Code | Errors (C5) | False 1s (C5) | Largest 0, mV (C5) | Smallest 1, mV | Falling edge on bit 1: offset, gap (ns) | Rising edge on bit 7: offset, gap (ns) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 25 | 0 (0) | 0 (0) | 6.82 (8.3) | 153.2 | -0.029, 12.22 | -0.017, 25.52 | 239.4 |
| ss_cold | 36 | 0 (0) | 0 (0) | 7.51 (7.5) | 77.8 | 0.016, 38.84 | 0.068, 20.24 | 169.2 |
| ss_hot | 37 | 1 (1) | 0 (0) | 6.98 (6.9) | 27.1 | 0.111, 32.68 | 0.083, 20.23 | 142.8 |
| ff_cold | 18 | 0 (0) | 0 (0) | 8.25 (7.9) | 78.9 | -0.074, 22.12 | -0.078, 18.23 | 243.7 |
| ff_hot | 20 | 0 (0) | 0 (0) | 7.14 (7.8) | 91.6 | -0.081, 42.29 | -0.059, 25.69 | 207.3 |

- ss_hot lost bit 2, the 1 after the silent bit with the falling edge (27.1 mV), as C5's falling-edge run did. No corner decided a silent bit as a 1.
- The old bench at tt took 458.1 s beside these runs and repeated C5's figures (largest 0 of 8.29 mV, with the runs' own crossings 2.743 ns after the rising edge and 0.709 ns after the falling edge). The new bench took 239.4 s at tt, and 198.4 s in an earlier run of the same deck. Its five corners took 1002 s together.
- The largest 0 moved by up to 1.5 mV against C5. The edges now sit within 0.12 ns of the start-up, the wave's phase at the other bits differs, and one run gives 12 levels where two gave 24.

### Transients that end at their last figure

- rx, rx_typ, rx_noise and rx_ripple now end through the deck builder's `stop_count` once the count passes the last bit, 39.5 ns after the clock edge that decides it and 9.5 ns after its data is read. The leakage and power windows end at that clock edge. The rx runs ended at 1.378 us (tt) and 1.409 us (ss_hot) instead of 1.5 us.
- comp_offset reads its last figure at 4.52 us, so it now ends after 4.53 us once a 1 has been decided. A run that has not decided one by then goes on to 5.2 us as before. Its measures read two named B-source differences instead of par() expressions, because a run started from the control section saves only the listed vectors.

| Bench, corner | CPU before (s) | CPU after (s) | Figures after |
|---|---|---|---|
| rx, tt | 197.7 | 168.7 | equal in every printed digit (47.8272 dB, 246.24 mV, -70.5127 dBm, 5.47505 mW) |
| rx, ss_hot | 196.4 | 169.2 | equal (41.2733 dB, 115.789 mV, -70.9086 dBm, 5.53136 mW) |
| rx_typ, tt | 137.7 | 115.0 | equal (47.9487 dB, 249.708 mV, 5.50854 mW) |
| rx_typ, ss_hot | 126.6 | 116.5 | equal (decisions 10111000110x with the code on pins, 40.0362 dB) |
| rx_noise, tt | 439.3 | 404.1 | equal, window margins included (false-1 probability 0.302117, largest 0 of 73.5772 mV) |
| rx_noise, ff_cold | 332.8 | 264.8 | equal (0.305427, 76.4932 mV) |
| comp_offset, tt | 25.2 | 22.4 | equal (0.150621 mV, follower gain 0.788776) |
| comp_offset, ss_hot | 24.7 | 18.2 | equal (0.204063 mV, 0.781326) |

The stop cuts 6 to 9% of the receivers' simulated time, and CPU times between loaded runs move by as much again, so the larger cuts in the table are partly load.

### Measured and left as they were

- At tt (sro_detune at ss_hot) before the changes: ring_cal 44.2 s (search 24.9 s, table 19.3 s), sro_growth 135.8 s, bias 75.8 s, sro_detune 134.3 s. Every bench that calibrates the ring (ring_cal, sro_growth, bias, sro_detune, rx, rx_ripple, rx_noise) spends about 25 s of it on the search.
- The whole search in one ngspice session in pipe mode, with each code set by alter, gave qclk records identical byte for byte at tt but took 25.4 s against 24.9 s, because reading the models is a small share of a ring run. It was not kept.
- sro_growth reads its amplitude until 15 ns after the first on-phase after 615 ns, which can come as late as 730 of its 735 ns, and sro_detune reads the on-phase of count 9 in a run of 1060 ns. bias counts 24 and 18 quench periods in its 3.2 and 2 us runs. An earlier end for these needs a count or a delay added to the deck, which would change the time steps, so they were not changed, and what each would save was not measured.

### CI total

Scaled from C5 by the ratios of CPU after to before in this note (rx_ripple by 239.4 over 458.1 s at tt, rx by the mean of its two corners, and rx_typ, rx_noise and comp_offset by their tt pairs, as CI runs them at tt), the benches come to about 131 CPU-minutes against C5's 163.5:

| Bench | C5 (min) | Ratio | Projected (min) |
|---|---|---|---|
| rx_ripple | 49.1 | 0.52 | 25.6 |
| rx | 24.9 | 0.86 | 21.3 |
| rx_typ | 19.0 | 0.84 | 15.9 |
| rx_noise | 10.2 | 0.92 | 9.4 |
| comp_offset | 11.4 | 0.89 | 10.1 |
| ring_cal, sro_growth, bias, sro_detune, det, lna, sens | 49.0 | 1 | 49.0 |
| all | 163.5 | | 131.3 |

If the stops save only their share of simulated time, the total is about 135 minutes. On a loaded run that is up to 162 minutes, and with the model, the logic and its flow (about 54 minutes loaded) it comes to about 210 to 216 against the 180-minute budget, so the existing benches need another 26 to 30 minutes cut. The largest share left is the calibration search, about 25 s in each of 49 runs in CI. An exact end after each code's fifth rising edge past 420 ns would cut 17% of its simulated time (recomputed from the tt search records), but it needs an edge count in the ring deck or control-language measures whose failures ngspice prints as errors, so it was not made here.

## Real-number model

The model (`model/rx_model.sv`, bench `model/rx_model_bench.sv`) runs the calibration logic `rtl/quench_cal.sv` in Icarus on a model ring and then decides bits from the envelope of the tank. `benches/model.py` fits its parameters from block benches at the same corner and writes them into `model_params.svh` in the run folder. The oscillator is a complex envelope A (differential, I and Q):

dA/dt = sigma(t) A + eta (e(t) + n(t)),  sigma = decay (x / (1 + |A|^2 / A1^2) - 1),  x = (i_tail(t) / i_start)^alpha

Here e is the EMF's complex envelope, turning at the carrier's offset from the tank, and n is white in I and Q with the input-referred density S. The LNA enters only through eta, its transconductance into the tank over twice the tank capacitance.

The table below is the first model's; the model at the trim codes replaced the growth deck and the alpha and detector fits (section Noise mode circuits in the receiver, Model at the codes).

| Parameter | Bench | Fit |
|---|---|---|
| f(code) | ring table, eight codes in one session (`ring_cal.ring_table`) | each bit read back as DAC units through T = t0 + a/(b + u), as the ring bench's step figure does |
| i_tail(t), i_start, decay, A_sat, clock | `model_growth.sp`, the sro_growth deck with its growth on-phase 100 ns earlier and a 20 ps step, at the model's code | tail current every 50 ps from 10 ns before the on-phase to 1 ns after the comparator clock |
| alpha | same | the small-signal log envelope has the bench's least-squares slope 2 to 7 ns after the crossing |
| A1 | same | A_sat / sqrt(x_peak - 1), so the tank saturates at the measured amplitude |
| eta, S, tank frequency | `model_noise.sp`, .noise with the tail held at 20 uA and the source at 290 K | H = onoise/inoise; eta = H_peak pi FWHM; S = integral of onoise^2 over integral of H^2 |
| detector transfer | `model_det.sp`, 14 bursts growing at the fitted sigma to 10 to 800 mV per side, then decaying at the tank's rate | level at the clock against the peak per side, square law below the first point, clipped above the last |
| decision level | same | the hold nodes' rest difference, (1 - r) vth times the followers' gain |

A noiseless quench integrates the equation over the whole window, each 50 ps step exactly for a constant sigma. The noisy quenches use the fact that the equation is linear until the envelope nears saturation: the drive and the noise over the window are carried exactly to one complex Gaussian seed at the start-up crossing, and the seed's amplitude is grown through a table of detector level against seed. The same moments give Rayleigh and Rice estimates of the false-1 and miss probabilities at any factor on the tail current, which is how the gain window is found. The gain of the window figures is the small-signal gain from the crossing to the envelope's peak, the quantity that sro_growth's gain_db measures.

The model leaves out:
- the comparator's mismatch offset (3.72 mV sigma at tt) and its metastability; the offset is zero at a corner,
- the pair's channel noise rising with the tail current in the on-phase, because S is taken with about 0.16 mA in the tail (x near 0.55 to 0.6),
- the supply and its ripple, and the on-phase's change with the code, because the tail waveform is that of the calibrated code,
- memory between quenches in the tank and the detector, because the tank decays by more than 60 dB in each off-phase,
- the plateau of a saturated 1 in the detector, because the transfer is taken on growing bursts.

### First runs

`signoff sim signoff/receiver.toml model --samples 0` at each corner, on commit 9881002 (the logic then opened its windows two cycles early), gave the figures below. C6 (commit bab7126, the logic with its full settling) read codes one lower at ss_cold and ss_hot, where the figures moved with the code (at ss_hot the false-1 estimate from 5e-4 to 0.0024 and the gain from 50.2 to 51.0 dB), and the same figures at tt, ff_cold and ff_hot. C6's figures are in the datasheet. The transistor 1 levels are the rx bench's smallest 1 at the calibrated code in C5, and at tt the model bench's own receiver run. The gain window is the range of small-signal gain over which both the false-1 and the miss estimates are at most 1e-3.

| Corner | Code | cal_error_pct | Smallest 1, model (mV) | Smallest 1, transistors (mV) | False-1 estimate | Gain at nominal (dB) | Gain window (dB) |
|---|---|---|---|---|---|---|---|
| tt | 25 | 0.51 | 207.7 | 246.2 | 0.38 | 58.7 | 33.1 to 50.1 |
| ss_cold | 36 | 0.57 | 178.0 | 202 | 0.65 | 62.7 | 46.6 to 50.7 |
| ss_hot | 37 | 0.52 | 103.5 | 116 | 5e-4 | 50.2 | 48.3 to 50.5 |
| ff_cold | 17 | 0.20 | 101.4 | 135 | 0.098 | 55.5 | 47.7 to 50.9 |
| ff_hot | 21 | 0.13 | 154.5 | 211 | 0.43 | 58.8 | empty |

- The model reads every 1 low, by 1.1 to 2.7 dB. At tt its tank peaks at 1.03 V against the growth bench's saturated 1.12 V, so most of the 1.5 dB lies in the detector, whose transfer has no plateau; this was not checked on its own.
- Its noise 0s at tt (mean 40.8 mV, largest of nine 81.2 mV on average) lie 5.3 and 7.6 mV above the seeded noisy transistor run of C5 (35.5 and 73.6 mV), with a -60 dBm 1 seeding the tank 28.1 dB above the rms noise seed (the budget's estimate is 25 dB).
- The window's upper edge lies near 50 dB at every corner, while the nominal gain runs from 50 to 63 dB. On that commit ss_hot sat inside its window; in C6, at code 36, its gain (51.0 dB) lies just above it. ff_hot has none: its tank sits 140 MHz off the carrier, as at ff_cold, but its front end injects 1.6 dB less and its noise density is 2.2 dB higher, so the 1's seed does not clear the noise by enough at any gain. The gain calibration and the tank trim of the next mode address both.

## CI run C6

- `.ci/run` on a clean clone of commit bab7126 (C6) exited 0 after 17.2 minutes on 8 cores, with the receiver in SIGNOFF OPEN (34 of 40 rows met, every failed row listed) and both drawn cells in SIGNOFF PASS. Every row of the model, the logic and the flow was met, and the four planted faults of the receiver configuration failed their rows.
- Its benches printed 114.0 CPU-minutes. The benches that did not change since C5 (ring_cal, sro_growth, bias, sro_detune) took 0.63 to 0.73 of their C5 time, so this machine ran faster than C5's, and C5's machine would have printed about 160 for the same work. The model bench took 11.7 CPU-minutes over its five corners (4.8 of them at tt, with the transistor receiver), the ring base-ratio faults 6.1 and the flow 4.1.
- Every figure that C5 also had equals C5's in the digits the README shows, except the two moved on purpose: the sens figures (the repaired rms noise, the source at 290 K) and the ripple figures (one run a corner, edges timed by the ring, ss_hot still losing bit 2).

### CI run C7

- `.ci/run` on a clean clone of commit ce4ae41 (C7) exited 0 after 16.2 minutes on 8 cores with the same verdicts as C6, and its `values.csv` is identical to C6's, line for line. Its benches printed 110.8 CPU-minutes. The benches unchanged since C5 took 34.2 CPU-minutes against C5's 47.2, so on C5's machine C7 would print about 153, and about 183 with a fifth more for load, which stays listed as ci_cpu_margin.
- `signoff run signoff/receiver.toml -j 2` on C7's clone took 50.2 minutes, wrote a `values.csv` identical to C7's, and its benches printed 99.0 CPU-minutes, so a 2-core machine fits the 100-minute aim for the receiver configuration with about half to spare.

## LNA, quiet dummy half and input mute

The dummy half on tank N is now a cascode M4 on a copy of M1 (M3) whose source sits on Rs, 184 ohm made of 14 units of the bias chain's resistor. M3's gate comes through Rd and Cd from a tap in the bias chain, one resistor above nbias, so Vgs of M3 plus the drop on Rs equals Vgs of MB1 plus the tap's drop, and the dummy mirrors the reference as the LNA half does. The degeneration divides the channel noise of M3 by about (1 + gm Rs)^2, and Rs itself leaves about 4kT/Rs. It also takes about a third of the conductance off tank N, which Rx (89 kohm behind a 20 fF MIM) puts back with almost no noise. M4 is 68.7 um wide, 1.5 fF of drain less than M2, because Rx and its MIM add that much to tank N.

Rs needs headroom under M3, so the chain now lifts the cascode gates by two resistors (about 5.3 kohm) in place of one 4 kohm. The cascode gate sits at 1.34 V at tt (1.22 V before) and 1.44 V at ss_cold, which leaves the reference current source 0.18 V below a 1.62 V supply. M1 gains the same 0.12 V of drain voltage.

The mute switch (240 um, gate on the mute pin) grounds rfin, the antenna side of Cblock. The gate then sits on Cblock to ground, and because rfin carries no DC the bias current does not change. The switch's off capacitance (0.15 pF at tt) is part of the match: Cex went from 0.39 to 0.25 pF and Cblock from 4.0 to 4.5 pF. The coils are unchanged.

Figures from `signoff sim signoff/receiver.toml lna lna_mute tank_load sens --samples 0` on commit de54f02. The earlier figures are the same benches on commit 6164c18, except the dummy's share there, which comes from the sens deck's share lines run outside signoff on that commit's cell (M3, M4 and Rd as the dummy's devices).

| Corner | S11 worst (dB) | mute_isolation_db | nf_db (before) | Dummy share % (before) | G tank P / N (uS) | C tank P / N (fF) | LNA supply (mA) | seed_snr_db | sens_dbm |
|---|---|---|---|---|---|---|---|---|---|
| tt | -15.4 | 36.0 | 5.75 (7.25) | 11.9 (34.0) | 27.8 / 27.4 | 55.0 / 54.9 | 2.35 | 31.7 | -68.4 |
| ss_cold | -14.3 | 34.9 | 5.10 (6.87) | 9.9 (34.2) | 26.3 / 24.6 | 57.5 / 57.7 | 2.38 | 20.2 | -69.0 |
| ss_hot | -12.7 | 32.5 | 6.89 (8.75) | 12.1 (36.4) | 28.2 / 28.1 | 58.0 / 58.1 | 2.38 | 19.9 | -67.3 |
| ff_cold | -13.7 | 40.7 | 4.55 (5.92) | 11.3 (30.8) | 33.9 / 32.3 | 52.2 / 52.0 | 2.30 | 7.9 | -69.6 |
| ff_hot | -12.6 | 36.0 | 6.66 (8.07) | 14.4 (33.4) | 32.1 / 33.8 | 52.4 / 52.2 | 2.31 | 15.7 | -67.5 |

- The dummy's short-circuit noise current into tank N at 2.44 GHz fell from 3.2e-22 to 9.4e-23 A^2/Hz at tt (scratch .noise of the front end with tank N held at VDD). What is left is Rs (4.3e-23), M4 (2.9e-23), which leaks through the capacitance at its source as M2 does on tank P, and M3 (2.2e-23).
- The dummy's DC current is within 0.7% of the LNA half's at four corners and 2.6% low at ff_hot. The static difference across the tank, with the tail at 40 uA, fell from 147 uV to 25 uV at tt.
- A 100 mV, 1 ns supply step with the tail at 40 uA rang the tank differentially at 1.7, 2.1, 1.7, 8.8 and 2.2 uV peak (tt, ss_cold, ss_hot, ff_cold, ff_hot), against 3.5, 2.1, 1.7, 14.2 and 5.0 uV with the old dummy. These are scratch transients of the sens front end, read after removing the slow part with a one-period average.
- Doubling the input device's current buys noise figure. A scratch copy with MB1 and MB2 narrowed to 3.4 um and Rs to 26 units ran each half at 2.29 mA: nf_db 4.65 against 5.75 at tt, seed_snr_db 32.8 against 31.7, S11 -21 dB without retuning. Both halves then draw 4.50 mA, about 3.9 mW more, which puts the receiver near 9.3 mW at tt. It is not spent.

### Failures met

- A separate reference branch for the dummy, fed through a PMOS mirror into a degenerated replica of M3, ran the dummy 7% short at ss_cold (1.11 against 1.19 mA). The pfet_01v8 diode needed about 1.2 V of Vsg at 100 uA there, which left no room for the cascode of the NMOS copy. The tap in the existing chain replaced it. Its error from M3's body effect is nearly constant over the corners (one trial sizing ran the dummy 5.2 to 7.2% low at all five), so the tap resistor is made 6% longer than an Rs unit to take it out.
- With the cascode gate left at 1.22 V, M3 fell into triode at the fast and hot corners (0.11 V across it against a vdsat of 0.14 V at ff_hot). The noise was as low, but without Rx the dummy's conductance ran from 23% under the LNA's (ss_cold) to 2% over (ff_hot), which no fixed make-up brings within 10%, and its current fell 6% short at ff_hot. The lift described above fixed both.
- A wider M3 (144 um) for a lower vdsat doubled the capacitance under M4, which raised M4's noise and put the dummy's conductance at 1.34 times the LNA's at ff_hot.
- A mute from the gate to ground through a switch and a MIM reached only 33 dB at tt with 40 pF and a 400 um switch, because the MIM's reactance adds to the switch's on resistance. At rfin no MIM is needed.
- A 300 um switch at rfin first took S11 to -6.5 dB at tt and -5.7 dB at ss_hot with its off capacitance. Cex and Cblock were retuned for the worst corner (-12.6 dB at ff_hot). A 300 um switch gained 2 dB of isolation but left S11 at -11.6 dB.
- The make-up's own 1.5 fF on tank N tripled the supply-step ring at tt (1.7 to 10.2 uV), so a capacitance difference of 3% matters far more than the 10% that the rows allow. M4 was narrowed to take it back.

### Crossings

The four benches ran once at the crossings of `scripts/crossings.sh`, through a copy of its configuration on commit de54f02. S11 was -12.6 dB or better, mute_isolation_db 33.7 dB or more, the dummy's share 9.2 to 14.6% and the DC difference at most 2.5%. The conductance balance missed at the two passive crossings, where Rs, the chain and Rx follow the resistor corner while the LNA half follows the transistors: tank N read 37.7 against 30.2 uS (+25%) at ss_passives_low and 23.9 against 30.3 uS (-21%) at ff_passives_high. The supply step rang 3.5 and 4.8 uV there, against 3.7 and 4.0 uV with the old dummy, so the case is listed and not mended.

### Open points

- While muted the LNA's conductance on tank P falls from 27.8 to 20.2 uS at tt (33.9 to 27.7 uS at ff_cold), because M1 then sees Cblock to ground at its gate. The tank's loss during the gain search is about 0.5% lower than while receiving, and tank P and N differ by a quarter while muted.
- The receiver benches, the noisy bench's generator and the model's decks still instantiate the LNA without its mute pin and were not run here.

## Tank trim

Each tank node carries a 4-bit binary-weighted bank of switched MIMs. Every bit is built from one unit capacitor (4.15 um square), so bit 3 has eight units, bit 2 four, bit 1 two and bit 0 one on each side. A unit's bottom plate is the tank node's met3 sheet, which it shares with the fixed tank capacitor, and its top plate is the bit's own node. An NMOS switch takes that node to vss when the bit's pin is at VDD, so a higher code lowers the frequency. The tank nodes sit at VDD through the coil's centre tap, and a weak PMOS from the tank node, gated by the same pin, holds an off node at VDD. The core therefore needs no supply pin, an off switch sees 1.8 V of reverse bias on its drain, and the tank swing cannot turn it on. In a transient of the drawn core at tt with 0.8 V of differential swing, the off nodes stayed between 1.54 and 2.10 V and the on nodes within 5 mV of ground.

| Port | Meaning |
|---|---|
| outp, outn | tank nodes |
| tail | tail mirror gate |
| tank0 to tank3 | trim code, tank0 the LSB; at VDD a bit's units are switched in |
| vss | ground |

| Bit | Units a side | Switch a side | Pull-up |
|---|---|---|---|
| 0 | 1 | 2 x 12.6/0.15 um | 0.42/0.5 um PMOS |
| 1 | 2 | 4 x 11.5/0.15 um | same |
| 2 | 4 | 8 x 12.2/0.15 um | same |
| 3 | 8 | 16 x 11.5/0.15 um | same |

The fixed capacitors went from 14.2 to 12.49 um, which centres the range.

### Range and step

We measured where the untrimmed tank sits first: with the real loads and the pair at 0.9 of its start-up current, the small-signal resonance of the extracted core moved from 2.437 GHz at tt to 2.310 GHz at ss and 2.575 GHz at ff. With the bank in place, code 0 at ss sits at 0.950 of its tt value and code 15 at ff_hot at 1.062 of its tt value, so for every corner to reach 2.44 GHz within 10 MHz the bank must span at least 2.307 to 2.558 GHz at tt. The ff end needs more than the fixed capacitors alone suggest, because the bank's own steps move by +20% and -18% over the cap corners: the small unit gains 4.6% from the MIM's edge term on top of the 11.5% of its area term, and the off capacitance of the switch (about a third of the branch) amplifies that by 1.35.

A step in frequency goes as f^3 times the step in capacitance, so equal capacitance steps are 1.41 times larger at 2.58 GHz than at 2.30 GHz. A bank that covered 2.30 to 2.58 GHz at tt would have a top step of 22 MHz, so the span rows hold what the corners need (code 0 at least 2.55 GHz, code 15 at most 2.31 GHz at tt) and the error row checks the coverage at every corner. The largest step is then the top step at ss_cold, 19.74 MHz, and the largest error 9.32 MHz at ff_hot. Both hold with little margin, and a fifth bit is the way to gain some.

### Search

`benches/tank_cal.py` runs the tank as `benches/sens.sp` loads it: the LNA with its input network and a 50 ohm source on tank P and its dummy half on tank N, the detector on both nodes, the coil of `cells/coils.spice`, and the tail held by the qbuf diode (one eighth of the tail device) at a fixed current. A differential AC current drives the tank, and the resonance is where the tank's susceptance rises through zero. A 5 MHz grid reads it within 1.2 kHz of a 1 MHz grid.

- Start-up current: the tail current at which the pair's negative conductance cancels the loaded tank's at its resonance, at code 8. One session sweeps the diode from 5 to 200 uA, reads the tail current at each operating point and interpolates the zero of the conductance.
- Hold: 0.9 of the start-up current. Between half and nine tenths of it the resonance falls by 1.4 MHz (ss_cold) to 2.3 MHz (ff_hot). A fixed current would sit at 0.4 of start-up at ss_hot and near it at ff_cold, a skew of about 2 MHz between the corners, so the hold follows each corner's own start-up current.
- Codes: one session runs all 16 codes by altering the code sources, each with the tail off and then held.
- Loss: with the tail off, the core's own conductance, read through 0 V probes at its tank pins, over the tank's at the tank's resonance. This is the share by which the core lowers the tank's differential parallel resistance. The old core without the bank read 0.06%, so the figure is the bank's: its on-resistance, and at the off bits the pull-up and the switch junctions.

`calibrate()` returns the code, its resonance and every code's resonance, and raises `MeasurementError` when a simulation or a measurement fails.

| Corner | Code 0 (GHz) | Code 15 (GHz) | Code | Resonance (GHz) | Error (MHz) | Largest step (MHz) | Worst loss (%) | Start-up tail (mA) | Pull, 0.5 to 0.9 (MHz) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.5589 | 2.3060 | 6 | 2.4478 | 7.81 | 19.45 | 4.72 (code 14) | 0.515 | 1.84 | 1.7 |
| ss_cold | 2.4311 | 2.1760 | 0 | 2.4311 | 8.87 | 19.74 | 5.16 (code 15) | 0.541 | 1.40 | 1.9 |
| ss_hot | 2.4315 | 2.1771 | 0 | 2.4315 | 8.54 | 19.68 | 6.79 (code 15) | 0.802 | 1.64 | 1.7 |
| ff_cold | 2.6977 | 2.4473 | 15 | 2.4473 | 7.25 | 19.32 | 3.03 (code 14) | 0.355 | 2.03 | 9.1 |
| ff_hot | 2.6995 | 2.4493 | 15 | 2.4493 | 9.32 | 19.37 | 5.01 (code 14) | 0.491 | 2.31 | 1.8 |

The figures are from `signoff sim signoff/receiver.toml tank_cal --samples 0` on commit c2ffe88, extracted core with the LNA and detector as schematics. The codes land at 0 and 15 at the slow and fast corners, so those corners use the ends of the bank. At ff_cold every operating point with a switch on needs gmin stepping (a lone on switch whose node reaches ground only through it does too), which makes that search 9 s of CPU against under 2 s elsewhere.

The same bench at the crossings of `make crossings` (a scratch copy of its configuration, same commit) found the code within 7.6 MHz everywhere, but the top step reached 20.03 MHz at ss, 1.98 V, -20 C and 20.76 MHz at ff, -20 C with res and cap high. Those crossings are not rows.

### Layout

`layout/sro.py` draws the bank above the fixed capacitor of each half, so the rotation that makes outn from outp carries it too.

- The unit array is 4 x 4 with one empty slot: bit 3 in the two lower rows, bit 2 above, bits 1 and 0 in the top row. The units sit 1.5 um apart, because KLayout's capm.2b keeps bottom-plate regions 1.2 um apart even on one sheet.
- Each bit's top plates are joined by narrow met4 bridges and led up as one met4 strip: bit 3 along the left edge, bit 2 along the right, bits 1 and 0 from the top row. The strips of bits 1 and 0 move over their own switches on their own node bus, so that no strip runs along another bit's drains.
- The switches form one row, one diffusion a bit (bits 3, 1, 0, 2 from the left). Drains go down to a met2 node bus a bit and sources to a vss bus, and the gates go up to met2 code buses. The code buses reach the lower half through met2 verticals at the cell's edges, and a further vertical joins the vss bus to the centre.
- The four pull-ups share one n-well on the tank node, fed by a met3 riser from the sheet through the empty slot.

`signoff run signoff/sro.toml` on commit c2ffe88 ended in SIGNOFF PASS: Magic and KLayout DRC clean, LVS matched, the planted cross-gate fault caught by LVS, and sro_alone at code 8 ran at 2.440 GHz (tt), 2.308 GHz (ss_cold) and 2.584 GHz (ff_hot). The cell is 4630 um2, against 1032 um2 before, with 526 fF of extracted wiring. `scripts/merge_fingers.py` merges the 144 extracted devices into 48 lines (the 32 MIMs stay separate, so every unit keeps its own mismatch).

### Failures met on the way

- A switch written as one 184 um finger lost seven times more in the off state than the same width as 5.75 um fingers in the kit's model. The switches are written with m on the finger width that the layout draws, as the merged extraction has them.
- One pull-up a unit (15 a side, 0.42/1 um) took 1.7% of the tank's conductance at code 0. One a bit (0.42/0.5 um) takes 0.6% (0.84% with the off switches, against 0.23% with no pull-up), and the 1.8 V that it puts across the off drains adds 26 MHz at the top of the range. Its fixed capacitance makes the small bits a little light, which the step trims below use.
- The first merge stopped on `ps=1.1396k`: Magic writes large perimeters with a suffix, here the pair row's dummy whose source is the whole vss net. `merge_fingers.py` now reads SPICE suffixes.
- KLayout found li.3 at both ends of the switch row, where the li from the end source stopped 0.04 um short of the tap's li. It now runs into the tap.
- With equal switches, bit 2 weighed 1.5% a unit more than bit 1, from its wiring and the empty slot next to it, and the 3 to 4 and 11 to 12 steps were 8 to 9% above their neighbours (20.0 MHz at four corners). Bit 2's fingers are 0.7 um wider, which takes that out. The LSB's fingers are 1.1 um wider, which makes it 2% light and evens out the three top steps (ss_cold from 20.0 to 19.7 MHz).
- Strips that crossed another bit's drains coupled the nodes (bits 1 and 3 by 1.07 fF), and the LSB's step moved by 2% with the state of bits 1 and 2. Moving the strips of bits 1 and 0 over their own switches took bits 1 and 3 to 0.57 fF.
- Moving the side strips 0.5 um outwards shorted the node buses of bits 3 and 2 to the tank0 vertical (LVS). They stay 0.9 um outside the array.
- With 4.1 um units the range was short: ff_hot ended 14.8 MHz above 2.44 GHz while ss ended 7.7 MHz below it. The units went to 4.15 um and the fixed capacitors were recentred.

These were scratch runs of layout and schematic variants, extracted and run through `benches/tank_cal.py` outside signoff.

### Open items

- `cells/receiver.spice` and the decks that place the core with four ports (sens, sro_growth, sro_detune, bias and the receiver benches) must take the new ports before they run again. They were not run on this change.
- The margins are thin: 0.26 MHz on the step at ss_cold and 0.68 MHz on the error at ff_hot. A change of the loads on the tank moves both.
- The code comes from the small-signal resonance. The large-signal frequency and the divider's load, which the logic's count will see, are not measured here, and neither is the channel loss at the found code.
- `doc/sro_layout.png` still shows the core without the bank.

## Quench ring, on-phase free of the supply

The on-phase is now the rising ramp of stage 2. qbuf still forms it as tapa AND NOT tapb, with tapa the inverse of gate2 and tapb the inverse of sense2, so it runs from gate2 falling, when stage 2's source starts to charge its ramp from ground, to the moment the ramp crosses its NMOS detector's threshold. The source's gate is held to VDD and the threshold is referred to ground, so the supply enters neither end. Stages 1 and 3 invert twice more. gate1 therefore still falls one stage delay before each on-phase, and gate1 and gate4 are still low together from one stage delay before it to one stage delay after it, which the growth, model and noise benches use. The ports are unchanged.

- ctl carries 8 pF to VDD and nctl 1 pF to ground. Each held node is a MIM's top plate, so the plates' substrate capacitance lands on the rails.
- The extracted ctl still carries about 400 fF of wiring to iref, the DAC nets and vss, and more through the DAC nets of the bits that are on. A supply step therefore still moves its Vsg by a few mV for tens of ns. Stage 2's source and detector load take their gate from ctl2 instead, a 2 pF hold on VDD fed from ctl through a 0.42/0.5 NMOS with its gate on VDD (about 12 kohm).
- Charged by the DAC current alone, the holds would take about 400 ns. A sensor (a copy of a detector load on ctl) against one reference finger raises start while ctl is short of its final Vsg, and start pulls ctl and ctl2 down. At code 0 the sensor carries about four times the finger's current, so start stays low in operation (2 mV at most, under the square wave too).
- Stage 2's MIM is 7 x 7 um against 6.3 x 6.3 um in the other stages, for an on-phase near 11 ns at tt. qclk is four minimum inversions after gate3.
- The drawn ring is 245.6 x 143.1 um (35144 um²). The hold MIMs sit right of the stage rows, above the array, and risers right of the rows carry ctl, ctl2, nctl, vdd and vss to their plates. The start-up sensor sits beside the mirrors, near the iref trunk, and the ctl2 filter at the right end of the rows.

### Results

ring_cal is `make ring-table` on commit 75fbbe5, ring_ripple is `signoff sim signoff/receiver.toml ring_ripple --samples 0 -j 2` on 85c541c, and both simulate the extracted ring of f7bdc0f. The start-up time is the time from the supply ramp after which every quench period lies within 1% of the settled one, from a scratch deck of the ring alone at the calibrated code, 0.1 ns steps.

| Corner | f(0) MHz | f(63) MHz | k | Largest step | Code | Error | Quiet on-phase | Under the wave | Spread | Start-up |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7.095 | 12.591 | 0.976 | 1.02% | 33 | 0.74% | 10.61 ns | 10.53 to 10.71 ns | 0.94% | 263 ns |
| ss_cold | 6.746 | 11.719 | 0.920 | 0.99% | 41 | 0.75% | 12.27 ns | 12.12 to 12.46 ns | 1.58% | 204 ns |
| ss_hot | 6.559 | 11.513 | 0.899 | 0.90% | 43 | 0.51% | 11.64 ns | 11.52 to 11.77 ns | 1.13% | 345 ns |
| ff_cold | 7.642 | 13.680 | 1.055 | 1.20% | 24 | 0.56% | 9.77 ns | 9.63 to 9.90 ns | 1.42% | 229 ns |
| ff_hot | 7.344 | 13.238 | 1.016 | 1.11% | 28 | 0.68% | 9.17 ns | 9.12 to 9.25 ns | 0.92% | 330 ns |

- ring_ripple found the same codes with the floor count alone, put 18 on-phases under the wave at every corner, and had an edge within 0.75 ns of the start, of the middle and of the end of some on-phase at every corner. The same bench on C7's extracted ring gave 8.46 to 13.33 ns at tt (24.5%) and 8.59 to 13.13 ns at ss_hot (22.7%).
- ring_cal_low_supply_step (ff_cold at 1.94 V) calibrated to code 22 at 0.64%. The ring table's run also put the 1.94 V row at the other corners, where ss_hot is slowest (k = 0.838, f(63) = 10.85 MHz).
- ring_cal_mismatch, `signoff sim ... ring_cal --corner tt --samples 20 -j 2` on f7bdc0f, gave errors from 0.011 to 0.866%.
- `signoff run signoff/ring.toml` on 85c541c ends in SIGNOFF PASS: Magic and KLayout DRC clean, netgen LVS matched, ring_alone_f 9.99, 9.41 and 10.43 MHz at tt, ss_cold and ff_hot.
- From scratch decks of the extracted ring at the calibrated codes: qclk rises 0.60 to 1.16 ns after tapb (0.79 ns at tt), chg lasts 36.5 to 42.3 ns and dump 34.8 to 40.6 ns, with gaps of 9.6 to 13.4 ns between them, gate1 falls 7.9 to 11.0 ns before tapa rises and gate4 rises 8.6 to 11.4 ns after tapb. C7's ring started up in 118 to 297 ns by the same measure.
- benches/ring_cal.py at tt, run side by side for both rings on this machine, took 28.3 s of CPU for its search and 27.3 s for its table on this ring, against 24.3 and 20.0 s on C7's. In signoff runs shared with other simulations the search took 40 to 64 s at tt. ring_ripple took 63 to 76 s a corner.
- Two receiver benches ran once, with `signoff sim` on 85c541c. rx_ripple at ss_hot made no errors and no false 1s, with the largest 0 at 8.2 mV and the smallest 1 at 223 mV. The ring-driven growth bench (sro_growth) gave 60.2, 71.0, 57.8, 50.9 and 50.9 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot, against C7's 60.7, 63.0, 51.7, 58.0 and 61.1 dB.

### Failures met

- With only a 4 pF hold on ctl the new ramp still moved by -4.0 to +3.5% under the square wave at tt (9.30 to 10.03 ns against 9.68 ns, scratch deck on the schematic with estimated wiring). The on-phase followed the supply's level, not its edges: the hold and ctl's ground capacitance divide each step, and the diode takes about 20 ns to pull Vsg back, about one half period. ctl2's filter is the fix.
- At ss_cold the DAC current itself follows the supply, because the units sit at about 0.33 V of drain voltage there, and the on-phase moved by 3.1% per 100 mV of steady supply in a scratch deck. ctl2's filter takes most of it, and the hold on ctl went from 4 to 8 pF, which took the spread at ss_cold from 2.8 to 2.0% in scratch decks.
- The holds delayed the start: with 4 pF on ctl and nctl and no kick, the first regular on-phase came at 450 ns at tt, while ring_cal measures from 420 ns. The sensor and kick are the fix.
- An NMOS switch that joined ctl2 to ctl while start was high barely conducted at ss_hot (ctl near 0.5 V, gate at 1.62 V, with body effect), so ctl2 ended the kick 0.3 V behind ctl. With a 4 pF ctl2 the period was still 0.9% off at 490 ns. ctl2 is now 2 pF with a pull-down of its own, sized to follow ctl, and the switch is gone.
- tapb three inversions after sense2 moved with the supply's level at ss_cold by ±0.1 ns, the inverters' own delays. One inversion after sense2 cut that to ±0.065 ns.
- With tapb one inversion after sense2, the long-L clock inverter put qclk 2.6 ns after tapb at tt and 4.2 ns at ss_cold. Four minimum inverters give 0.79 and 1.16 ns.
- Magic reported LU.2 and LU.3 (diffusion more than 15 um from a tap) at the start-up devices, whose reference finger is 8 um long. A tap column now follows them.
- ring_ripple with a 0.2 ns step read the quiet on-phase at ff_hot with 1.4% of jitter from one period to the next (9.07 to 9.20 ns). At 0.1 ns it is stable to 0.01%, so the bench uses 0.1 ns.
- Started from its operating point, the ring alone spent about 12 s of CPU on the operating point, more than the 500 ns of ramp-up it saves, so ring_ripple ramps the supply as ring_cal does.

### Open points

- The on-phase now follows the detector's threshold over the supply (Vtn over VDD) across process: 9.17 ns at ff_hot to 12.27 ns at ss_cold, against 10.62 to 11.22 ns for C7's ring. On the growth bench that is -10.2 to +8.0 dB against C7 at one corner, at most 17% of the gain, which the tail trim must take up. The falling ramps bring VDD into the period, so any on-phase referred to ground keeps this ratio. Stronger sinks would shrink it (about ±10% at three times the source current, estimated) but move f(code) and k.
- The ring starts 50 to 130 ns later than C7's. At ff_hot the period is within 0.2% only from 430 ns and within 0.1% from 529 ns, while ring_cal averages four periods from the first edge after 420 ns. In the start-up decks that mean lay within 0.04% of the settled period at every corner.
- Not run on this ring: rx, rx_typ, rx_noise, bias, sro_detune, the model, rx_ripple except at ss_hot, the planted faults, ripple_mismatch, the crossings and the whole receiver configuration. The base-ratio fault's patch still applies, and with its slip a scratch deck gave f(0) = 11.10 MHz at ss_cold and 11.41 MHz at ss_hot, above 10.4 MHz.

## Noise mode circuits in the receiver

### Sweep S8

The figures of this section come from one `signoff sim signoff/receiver.toml` run of every receiver bench (model, rx, rx_ripple, rx_typ, bias, ring_cal, ring_ripple, sens, tank_cal, lna, lna_mute, tank_load, det, comp_offset) at the five corners with `--samples 0 -j 8`, here called sweep S8. It ran on the tree that became commit 203e487: the benches of 0e1a4c1, except the model bench at tt, which started after its transistor comparison became one run. In the sweep, rx and rx_ripple read five small carriers at every corner; 203e487 reads three where no detune row reads five. The mismatch samples, the planted faults, the logic, the flow and the drawn cells' own configurations were not part of it.

### Tail trim

qbuf's steering mirror no longer takes its gate from a fixed diode. A copy of the reference current (XPR, as XMP2) runs into an NMOS diode of 7 units (XNR). NMOS units on that diode, 72 fixed and 1 to 32 switched by trim0 to trim5, draw from a PMOS diode made of 135 units less the code's (72 fixed, the others switched off by the same pins), and that diode is the gate of the 144 steering units (XMS4). The current into the steering mirror therefore goes as (72 + code) / (135 - code): 0.53 of code 32's at code 0 and 1.86 at code 63 by the unit counts, with steps of 1.9 to 2.1% everywhere, a constant ratio in the middle of the range. A 1 pF MIM from VDD to the PMOS diode lets it follow supply edges as the steering gates must. In sweep S8 the peak tail current at the found code was 1.85 mA at tt (code 31), 1.37 mA at ss_cold (19), 2.30 mA at ss_hot (23), 1.60 mA at ff_cold (44) and 2.78 mA at ff_hot (50).

The trim needs no code inverters: each PMOS unit's switch is gated by the same pin as its NMOS twin and is on while the bit is low.

### Tail search

`benches/tail_cal.sp` is the growth deck (ring, qbuf, the extracted core, the tank's loads from tank_load) with one transient that stops at every quench (`stop when` on the bench's quench count) and changes the code between quenches. The search starts at code 32 and moves by secant steps on the gain in dB, from a nominal 0.8 dB a code, until the target of 43 dB is bracketed, then interpolates; it ends when a step keeps its code, after at most six quenches, and grows one more burst at the found code for the growth figures. In sweep S8 it took 2 to 5 quenches:

| Corner | Codes tried (gain, dB) | Found |
|---|---|---|
| tt | 32 (44.0), 31 (43.2) | 31 |
| ss_cold | 32 (59.9), 11 (33.9), 18 (42.1), 19 (43.5) | 19 |
| ss_hot | 32 (50.5), 23 (42.0), 24 (44.5), 23 (44.2) | 23 |
| ff_cold | 32 (32.4), 45 (44.0), 44 (43.0) | 44 |
| ff_hot | 32 (30.3), 48 (41.4), 50 (42.6), 51 (43.5), 50 (42.8) | 50 |

At ss_hot code 23 read 42.0 dB in the second quench and 44.2 dB in the fourth: the search runs inside the tail reference's settling (bias_settle, 534 ns at ss_hot), so the first quenches read low. The slope also differs from 0.8 dB a code across the range (about 1.4 dB a code at ss_cold between codes 11 and 19), which is why the search brackets before it interpolates.

The tank code comes from `benches/tank_cal.py` (one .ac session), the tail code from this transient and the ring code from ring_cal's search; `benches/codes.py` runs the three once a corner for rx, rx_ripple and the model.

### Failures met on the way

- The new ring made KLU's operating point fail in the receiver and tail decks. `benches/spice.py` now finds the operating point with the default sparse solver in a run of its own and gives it to the KLU deck as .nodeset lines, leaving out nodes that a source drives (KLU stops on a .nodeset there) and the models' internal nodes. The bias bench uses the sparse solver's operating point the same way.
- Secant steps alone, on a slope that changes along the range, could step past the target and back. The search now brackets the target first and then interpolates between the bracket's codes; at ss_cold it ends in four quenches.
- rx_typ's codes on pins were those of C7's ring; they are now the codes found at tt (33, 6 and 31).

### Model at the codes

The model takes the ring, tank and tail codes from the same searches and fits at them:

| Parameter | Bench | Fit |
|---|---|---|
| f(code) | ring table, eight codes in one session | as before |
| i_tail(t), i_start, decay, A_sat, clock, sigma | the tail search's growth burst at the found code | alpha chosen so that the model's small-signal gain equals the bench's gain_db (`model_fit.gain_exponent`) |
| eta, S, tank frequency | `model_noise.sp`, .noise at the tank code | as before; the tank's frequency follows the tail current linearly between tank_cal's hold point and the growth's mean current |
| detector transfer | `model_det.sp`, bursts shaped as the model's own envelopes at the fitted parameters, peaks up to 0.98 of half the saturated amplitude | level at the clock against the peak per side |
| comparator offset | `comp_offset.sp` at the corner | replaces the typed zero |

Recorded attempts on the comparison rows at tt, each a full model run at tt against the same transistor runs (scratch runs on this tree; the figures of the row itself are sweep S8's): alpha from the small-signal slope (the C7 fit) against alpha from the gain; detector bursts growing exponentially against bursts of the model's own envelope; the tank's frequency from the noise bench, from the growth, from the tank search, and following the tail current in time. The kept combination is the one in the table. In sweep S8 at tt: the smallest 1 within 0.35 dB (model_level), a -75 dBm 1 within 1.45 dB (model_weak_one), the 0 level of a -80 dBm carrier within 1.57 mV (ratio 0.52 of the limit, model_carrier_zero), and every carrier bit decided 0 on the transistors (rx_carrier_errors). The seeded noisy run at the found codes decided no false 1 and no miss; its nine silent bits read 1.89 mV rms against the model's 3.04 mV, 4.15 dB apart against the 1 dB of model_noise_rms (listed in signoff/pending; nine levels carry about 1.5 dB of standard error). The model bench took 1255 s of CPU at tt with its transistor runs.

The drift case takes the codes found at ss_cold (ss_hot, ff_cold, ff_hot) and runs the growth and the model at the other end of the temperature range with the same process, supply and comparator offset. The gain moves by 0.038 to 0.059 dB per degree against the 0.03 target, while the drift estimates stay at or below 3e-4 false 1s and no miss at -60 dBm (signoff/pending, gain_drift).

### CPU time

In sweep S8, with eight runs at a time on 8 cores, rx printed 611 to 789 s a corner, rx_ripple 470 to 879 s, rx_typ 355 to 371 s, the model 383 to 446 s at the four corners without the transistor comparison, ring_cal 75 to 90 s and bias 129 to 219 s. In rx at tt the ring search took about 54 s, the tank search 6 s, the tail transient about 300 s and the receiver run about 330 s (file times of the run folder). Summed over the runs CI makes, that is about 270 CPU-minutes against 180 (signoff/pending, ci_cpu_time).

### CI run C8

- `.ci/run` on a clean clone of commit 12e2951 (C8), the first full run of the noise-mode circuits, exited 0 after about 48 minutes on 8 cores. Both drawn cells ended in SIGNOFF PASS. The receiver ended in SIGNOFF OPEN, with 56 of its 62 spec items and all 4 of its faults passing. The six that failed are listed in signoff/pending: rx_mismatch_errors (4 bits at sample 4) and rx_mismatch_margin (-60 dB at sample 3), bias_settle (533.6 ns at ss_hot), sro_detune_loss (12.14 dB at ss_hot), model_noise_rms (4.149 dB) and gain_drift (0.0588 dB/C at ff_hot). Those worst figures equal sweep S8's and the 203e487 mismatch run's in the digits shown. The run folder was not kept, so C8's other figures were not read.
- Its benches printed 17,431 CPU-seconds, 290.5 CPU-minutes, against 180 (signoff/pending, ci_cpu_time). In CPU-seconds: rx_ripple 4,138, the model 3,503, rx 3,499, rx_typ 1,944 (the nominal run and its 5 mismatch samples), ring_cal 1,570, bias 1,074, comp_offset 525, flow 476, and the two ring base-ratio faults 472. The other benches took 230 together. Sweep S8's sum of about 270 was therefore not an overestimate caused by its load.

### CI run C9

- `.ci/run` on a clean clone of commit 3f92601 (C9) exited 0 after 42.7 minutes on 8 cores, with the same verdicts as C8. The receiver ended in SIGNOFF OPEN with 56 of 62 spec items and 4 of 4 faults passing, and its six failed rows had the same worst figures as C8's. Both drawn cells ended in SIGNOFF PASS. The README's and the datasheet's figures are C9's, read from its `values.csv` and the benches' logs.
- Its benches printed 13,915 CPU-seconds, 231.9 CPU-minutes, against C8's 290.5 for the same benches. The README gives each bench's share. The sum is over 180 either way (signoff/pending, ci_cpu_time).
- Where C9 differs from sweep S8 in the digits the documents show: channel_loss at ss_cold and ss_hot read 0.26 and 0.28 dB (S8 0.25 and 0.26), and sro_detune_loss at ff_cold read 8.24 dB (S8 8.43). The sweep's rx read five carriers at every corner, where 203e487 and later read five only at ss_hot and ff_cold, which may explain ss_cold but not the other two. The model's comparison with the transistors at tt read 0.53 dB for the smallest 1 (S8 0.35), 1.78 dB for a -75 dBm 1 (1.45) and 2.02 mV for the carrier's 0 (1.57 mV, a ratio of 0.67 against 0.52). All three are met. The sweep's model run at tt started on a tree between two commits. None of these differences was traced further. The model's own figures (gain, windows, fits, noise rms) are the same. In the drift case the model counted 4 false 1s at ff_hot (S8 3), and the carrier estimates there read 0.109 (ss_hot) and 0.319 (ff_hot), against S8's 0.108 and 0.305.
- `.ci/run` on a clean clone of commit 7a5ba38 (C10), which changed only documents after C9, exited 0 after 41.6 minutes with the same verdicts. Its `values.csv` is identical to C9's in row, place and value, and its benches printed 244.6 CPU-minutes.
- ring_cal_low_supply_step reads 0.642%, as in the quench ring section. The README and the datasheet had given 0.56%, which is ff_cold's ring_cal_error, in its place. Both now give 0.64%.

### CI runs C11 and C12

- `.ci/run` on a clean clone of commit 541c563 (C11), which moved the npc box of the tail gate bar and left the extracted netlist as it was, exited 0 after about 39.5 minutes on 8 cores. The receiver ended in SIGNOFF OPEN with 56 of 62 spec items and 4 of 4 faults passing, with the same six failed rows and worst figures as C9, and both drawn cells ended in SIGNOFF PASS.
- Every figure in the README's table reads the same in C11's `values.csv` and rx logs (found codes) as in C9. The datasheet's figures were not reread against C11 and still name C9.
- Its benches printed 14,034 CPU-seconds, 233.9 CPU-minutes: rx 3,155 s, rx_ripple 3,091, the model 2,662 (tt 1,220). The sum is over 180 (signoff/pending, ci_cpu_time).
- `.ci/run` on a clean clone of commit 815a529 (C12), which after C11 changed only how `layout/sro.py` writes the npc box (KLayout's LayoutDiff finds the GDS identical) and documents, exited 0 after about 36 minutes with the same verdicts. Its `values.csv` is identical to C11's in row, place and value, and its rx logs give the same found codes. Its benches printed 12,468 CPU-seconds, 207.8 CPU-minutes (rx 2,838 s, rx_ripple 2,653, the model 2,240), still over 180. The README's table, run list and CPU table name C12.

### Mismatch

Two mismatch runs at tt on commit 203e487, outside CI, both failed (signoff/pending):

- rx_typ with 5 samples, codes on pins at tt's found codes (33, 6, 31): samples 1, 2 and 5 decoded with margins of 44.7, 47.4 and 41.9 dB, samples 3 and 4 lost 2 and 4 bits. In sample 3 the tail reference settles slowly (the tail gate's peak from 0.57 V to its settled 0.83 V over about 570 ns, then 0.92 V), so the first two 1s are lost. In sample 4 the tail gate peaks at 0.806 V against 0.83 to 0.84 V and every 1 ends about 4 mV under the decision level. At 43 dB the 1s keep about 9 dB of level over the decision level at nominal, against about 14 dB at C7's 60 dB, and the tail trim's small units move the current under mismatch.
- `make ripple-mismatch`: the tail search read 65.6 to 94.6 dB at code 32 against 44.0 dB nominal, ran down to code 0 or 8 and then stopped on a quench whose growth it could not find, so no receiver ran. The cause was not analysed.

Both point at the same next step: a per-die search that the pair's offset cannot mislead, and trim units sized for mismatch.
