Design review
=============

Before any circuit was designed, the plan was read against the requirements alone and its cases were worked through by hand calculation. A second reading of the plan and the specification followed, and the first circuits turned up more cases of their own. Each case is kept here with its severity, the fix, and the bench or row that covers it. Rows named here are in ``signoff/receiver.toml`` and its locked limits. A case whose fix is not built yet stays on ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - One fixed threshold had no window. The detector baseline moves +/-60 mV over corners and ripple adds up to 50 mV, so the lowest 1 and the highest 0 overlapped.
     - blocker
     - The comparator compares the detector with an exact replica whose gates are AC-coupled to VDD. The detector gates sit at r vth and the replica gates at vth, so a 1 is decided above (1 - r) vth, independent of Vgs and ripple.
     - ``rx_margin``, ``rx_ripple_errors`` at every corner, ``comp_offset_sigma`` (det, rep and comp over 20 mismatch samples)
   * - R2
     - A fixed tail current spread the regenerative gain from about 25 to 95 dB. Every 1 was lost at ss_hot and a 0 became a 1 at ff_cold.
     - blocker
     - A constant-gm tail reference in qbuf with a start-up circuit. The first circuits showed that this is not enough on the locked corners (case D1 below).
     - ``sro_gain_low``, ``sro_gain_high`` (sro_growth at every corner), ``bias_startup``
   * - R3
     - The tank's +/-5.5% cap-corner shift fell outside the oscillator's selectivity, costing a 1 from 11 to 21 dB at ss_hot.
     - blocker
     - 1/sigma under 1 ns and a quench edge of 2 ns or less, so the tank's own decay sets the window. This holds only where the growth rate holds (case D1).
     - ``sro_detune_loss`` (sro_detune at ss_hot and ff_cold), ``rx_errors`` at every corner
   * - R4
     - Comparing two ring taps linearly left half the tail current on while the taps agreed, adding about 33 dB at ff_cold.
     - major
     - The on-phase is tapa AND NOT tapb from a static CMOS gate, driving a steering pair rail to rail, with an active pull-down on the tail gate in the off-phase.
     - ``qbuf_off_ratio`` (qbuf_off at ff_cold)
   * - R5
     - The ring's range bounds could not all be met, and a floor-only count hid the logic's plus-one count.
     - minor
     - k budgeted from its sources, f0 = 7.3 MHz and df = 0.09 MHz. The search runs with both counts and keeps the worse error, and prints k and the largest step.
     - ``ring_cal_error``, ``ring_cal_mismatch``
   * - R6
     - The calibration handshake could hang on a slow or stopped ring.
     - major
     - A free-running Gray counter on qclk sampled in the reference domain, with no handshake.
     - ``logic_icarus``, ``logic_verilator`` and ``logic_reset`` (stopped ring, 5 and 20 MHz rings, rings exactly at 10 MHz at codes 0, 30 and 63, the corner tables, a reset mid-search), ``search_time``
   * - R7
     - A fault in one DAC weight was absorbed by the search.
     - major
     - The planted ring fault slips the base-mirror ratio instead, and the model gets its own calibrated-frequency row.
     - the ring base-ratio fault (f(0) of 11.5 to 14.1 MHz), which fails ``ring_cal_error`` and ``model_cal_error``
   * - R8
     - An off dummy cascode left the tank unbalanced, so a supply edge seeded about 20 uV differential.
     - major
     - A dummy LNA half biased on at the same current, and a budget of 1 uV differential seed from every asymmetry.
     - ``ripple_zero_level`` and ``ripple_false_ones`` (rx_ripple at every corner, supply edge timed onto a silent bit)
   * - R9
     - CI would run long on a 2-core machine.
     - major
     - Ring tables from eight codes in one ngspice session, and the CPU time of every run printed.
     - ``cpu_s`` of the receiver benches, recorded in the README's results

Second reading of the plan
--------------------------

These cases were found by reading the plan and the specification, with nothing simulated. Each was then run on the circuits.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - Thermal noise alone turns 0s into 1s. The tank holds sqrt(kT/C) of about 64 uV rms, and ngspice transients are noiseless, so no error row can show it.
     - blocker
     - Not fixed. The sens bench estimates, from .noise with the tail held below its start-up current, the seed of a -60 dBm 1 over the rms noise seed in the same bandwidth. It reads 2.9 dB at tt and -13 to -16 dB at the other corners, where the tank sits 130 to 150 MHz off the carrier, with the tail held at a fixed 0.32 mA, against the 26 dB that a decision level with a factor of two on each side needs. The estimate moves with where the tail is held (15 dB at tt with the first cut's cells), so it is a guide, but it leaves no window at -60 dBm. The fix needs more LNA gain into the tank or a narrower sensitivity window, and stays open.
     - ``noise_window_estimate`` (sens at every corner, an estimate), listed in ``signoff/pending``
   * - S2
     - The plan's growth rate gives about 95 dB over the on-phase, not 65 dB, so a 0 seeded by 1 uV reaches 0.1 V.
     - major
     - Peak x near 2, for 55.6 dB at tt in sro_growth. The first circuits then showed the spread of case D1.
     - ``sro_gain_low``, ``sro_gain_high``
   * - S3
     - The receiver was never simulated with mismatch, although a 0 depends on the balance of the pair, the LNA dummy and the followers.
     - major
     - A fixed-seed mismatch run of the whole receiver, with the code on pins (5 samples) and with the supply square wave and the calibrated code (3 samples), held to the same limits.
     - ``rx_mismatch_errors``, ``rx_mismatch_margin`` (every sample decodes, margin 30.8 to 43.5 dB), ``ripple_mismatch`` (``make ripple-mismatch``; sample 1 decides five silent bits as 1s under the square wave, case F7, listed in ``signoff/pending``)
   * - S4
     - The ripple bench could pass without a supply edge reaching a silent bit's sensitive window, because the 24 MHz edges step 4.17 ns a bit and repeat every five bits.
     - major
     - rx_ripple first ran the receiver without ripple to find the start-up crossing of the pattern's first silent bit, then ran twice with the ripple timed so that a rising edge, and then a falling edge, met that crossing. It now runs once, and the ring times the square wave inside the run: a falling edge lands on the start-up crossing of silent bit 1 and a rising edge on that of silent bit 7, each placed at the bit's tapa rise plus the tapa-to-tail delay of the on-phase before. The wave's phase is re-aligned before each target edge, which leaves one gap of 10 to 52 ns instead of 20.83 ns there, and the bench checks every other edge and gap.
     - ``rx_ripple_errors``, ``ripple_false_ones``, ``ripple_zero_level``; ss_hot loses the 1 after the falling edge's silent bit (case F7), listed in ``signoff/pending``

Cases found in the circuits
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The constant-gm reference makes gm follow 1/R of its res_high_po, while the tank loss (fixed coil series R) follows the tank C. The locked corners move res and cap high together, so x follows 1/(R C) and the gain ran from 21 dB (ss_hot) to 83 dB (ff_cold), with every 1 lost at ss_hot.
     - blocker
     - The reference's resistor is a switched MIM clocked from the quench taps, so gm follows f C of a MIM and x and the growth rate hold over the cap and res corners. A res_high_po sets the start value while the taps are still. The pair was then widened to 34/0.35 at a tail ratio of 8, so its current density stays near the reference device's and its gm keeps up at ss_hot. sro_growth then spans 49.0 to 57.4 dB over the corners, against 21 to 83 dB with the resistor, and every corner decodes.
     - ``sro_gain_low``, ``sro_gain_high``, ``bias_startup``, ``rx_errors``
   * - D2
     - The tank sits 130 MHz low at ss_hot and 150 MHz high at ff_cold, and with 1/sigma near 1.6 ns the oscillator's window is narrower than the detuning, so a 2.44 GHz 1 loses 7 to 9 dB there and sro_detune reads 14.4 dB (ss_hot) and 16.7 dB (ff_cold) over 2.30 to 2.58 GHz. The receiver still decodes at both corners.
     - major
     - Not fixed. The switched-MIM tank trim of the next mode is the fix.
     - ``sro_detune_loss``, ``rx_errors``, listed in ``signoff/pending``
   * - D3
     - The whole receiver's operating point failed with the sparse solver and fell back three times to a transient operating point, so one run at tt took over 16 minutes.
     - major
     - The receiver benches use ngspice's KLU solver, which converges directly.
     - every receiver bench, CPU time in the README's results
   * - D4
     - The reference and base mirrors of the ring are groups of fingers written as one instance with m and an equal mult. Their mismatch is one draw for the group, which is right for the group as a whole.
     - minor
     - Kept. Each DAC bit is now written the same way (one instance of 2^n units with m and an equal mult), because the kit divides the threshold mismatch by sqrt(l w mult), so a bit draws the mismatch of its whole group. The drawn array keeps one unit per slot, and LVS merges them.
     - ``ring_cal_mismatch``
   * - D5
     - At the ff corners k is near 1.1 and the ring's largest step is estimated at 1.32 to 1.34% of 10 MHz, above the plan's 1.15% budget, because the stage detectors add a nearly fixed delay and f is concave in the DAC current.
     - minor
     - No change yet. The calibrated error still meets 2% at every corner (worst 1.76%), with the search's worse count.
     - ``ring_cal_error``, the ``max_step_pct`` figure of ring_cal

Review of the first cut
-----------------------

The first cut was read against the specification and the plan, and its cases were run on scratch copies. These are the cases and what became of them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - sro_growth drove qbuf from ideal taps 10 ns apart, while the receiver's on-phase is the ring's stage-2 ramp. With the ring's timing the gain read 62.1 dB at tt and 69.6 dB at ss_cold, above the 60 dB bound.
     - major
     - sro_growth, sro_detune, qbuf_off and bias run the calibration search and drive qbuf from the ring cell at the found code, and sro_growth prints the on-phase (ton_ns) beside the gain. On the extracted core the tail ratio had to rise from 8 to 9.4 so that ss_hot still decodes. With the tail-edge filter that later removed the mismatch kick, the ratio is 13.6 and the gain spans 51.7 (ss_hot) to 63.0 dB (ss_cold), above 60 dB at ss_cold, ff_hot and tt. The gain window is not met (see ``signoff/pending``).
     - ``sro_gain_low``, ``sro_gain_high``, ``rx_errors``
   * - F2
     - A seeded noisy transient at tt decided a 1 in 18 of 59 silent bits. Every noiseless row passes.
     - blocker in silicon
     - A seeded noisy receiver bench whose noise generator puts no breakpoint at every sample, checked against sqrt(kT/C) and .noise, as a short CI row at tt and a recorded make target at three corners. The false-1 and miss estimates at -60 dBm are not yet at 1e-3. The tail-edge filter that removed the mismatch kick raised the noise-seeded 0s about twofold, and the short row at tt then read 0.30.
     - ``noise_false_ones_estimate``, the ``noise`` make target, listed in ``signoff/pending``
   * - F3
     - With too fast at a count of 128 and the plus-one count, the search at ff, -20 C and 1.94 V ended at f(16) = 9.80 MHz, 2.003% low.
     - major
     - Too fast at a count of 129 in the benches' search, so the error is at most one step or one count. The logic takes the same rule.
     - ``ring_cal_low_supply_step`` (ring_cal at ff_cold and 1.94 V), ``ring_cal_error``, ``ring_cal_mismatch``
   * - F4
     - The landed CI took about 388 CPU-minutes on a loaded machine, over the 120-minute limit on 2 cores.
     - major
     - One device per DAC bit (a search from 72 to 29 s), fingers of the extracted core merged into one instance a group, no ring table in mismatch samples, shorter searches, one run of the growth bench at a 10 ps step, a 50 ps step in the comparator-offset bench, and the ripple mismatch samples, the crossings and the noisy bench's own checks as recorded make targets. Then the detuning sweep in one run, the noise sources gated to the on-phases, and only the written vectors saved. Then the ripple probe stopped at the silent bit's count, and the longest project rows started first. Every bench prints its CPU time, the receiver benches now with their search. The clean-clone CI run of commit c77b2b9 printed 200.4 CPU-minutes without rx's and rx_ripple's searches and that of c4d578a 181.4 with them. Runs C4 (commit d317eb5) and C5 (commit a0a4ef3) printed 174.3 and 163.5 CPU-minutes and took 26.9 and 23.7 minutes on 8 cores, within the budget; the noisy row alone took 13.0 and 10.2 minutes against the ten planned. Then rx_ripple ran one transient a corner with its supply edges timed by the ring, and the receiver benches stopped once the last bit was decided. With the model, the logic and the flow added, C7 (commit ce4ae41) printed 110.8 CPU-minutes and took 16.2 minutes; scaled to C5's slower machine and loaded by a fifth it would be about 183.
     - ``cpu_s`` of every bench, in the README's results; ``ci_cpu_margin`` in ``signoff/pending``
   * - F5
     - A receiver run at tt with a 2.48 GHz carrier stopped with 'timestep too small' at a code source, and under ``method=gear`` the bench's bit counter sent a wrong pattern.
     - major
     - The code pins are pulled to the supply or to ground through 1 kohm, with no grounded code sources, and the 2.48 GHz run decodes. The bit count is a two-phase count of delayed qclk edges that adds exactly one a period, and the gear run sends and decides the pattern.
     - scratch runs at 2.40 and 2.48 GHz, at -50 dBm and under gear (``doc/design_notes.md``); ``rx_typ_errors``, ``rx_ripple_errors``
   * - F6
     - The tail reference settled within 5% only after 320 to 420 ns, so the first bit fell in an overshooting period.
     - minor
     - The start switch XRS is wider, so the start value reaches nr at ss_cold too, and the bias bench prints the settling time on the ring's own timing. With the tail-edge filter ff_cold settles from the start, while ff_hot still overshoots after the first chg and settles after 305 ns. A precharge of the switched MIM passed every corner on the old tail mirror only by small margins that depended on the operating point found, and was not merged.
     - ``bias_settle``, listed in ``signoff/pending`` where missed
   * - F7
     - Under the 24 MHz square wave the ring's on-phase lasts 9.3 to 13.8 ns at ss_hot against 11.4 ns without it, because the ring's control nodes do not follow the supply edges and stage 2's trip point follows VDD. A 1 in a short on-phase does not saturate at ss_hot, and a silent bit in a long one grows past the decision level in mismatch sample 1.
     - major
     - Not built: control mirrors held to their own rails and a stage-2 threshold independent of VDD, in the drawn ring (a scratch run with 4 pF on ctl and nctl cut the spread to 10.0 to 11.4 ns). A 1 ns supply filter for the tank and detector did not help and was not kept.
     - ``rx_ripple_errors`` at ss_hot and ``ripple_mismatch``, listed in ``signoff/pending``

Review of the drawn core
------------------------

The drawn core and its benches were read against the specification, with short runs at tt. These are its cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - The sens bench took the square root of ``onoise_total``, which is already an rms voltage, so ``noise_uv`` read about 14,600 uV at tt and ``noise_window_estimate`` read -0.7 dB.
     - major
     - The rms noise is now the trapezoidal integral of the output spectrum over 1 to 5 GHz, checked in the same run against a sweep on twice as many points (within 1%), and the source's noise is taken at 290 K. The check also showed that ``onoise_total`` itself falls short on a sharp tank (an RLC tank of Q = 60 read 18 uV against kT/C = 64 uV, and the receiver's tank at ff_cold read NaN), so the bench does not use it. With the tail held at 40 uA the row reads 30.2 dB at tt and 6.6 to 18.5 dB at the other corners, where the tank sits off the carrier while the noise peak follows the tank.
     - ``noise_window_estimate`` (sens at every corner, an estimate), listed in ``signoff/pending`` where missed
   * - G2
     - The false 1s of the seeded noisy bench were put down to a noise seed too close to the signal's. At tt a -60 dBm 1 seeds the tank at about 18.6 noise sigmas (25 dB), more than the 6.8 that false-1 and miss probabilities of 1e-3 need. At 60.65 dB of gain a 1 clips near 150 mV at the detector while the noise-only 0s reach a sigma near 30 mV, so the ratio at the detector falls to about 5, and the gain spreads by 11 dB over the corners where a fixed decision level allows about 2 dB.
     - blocker in silicon
     - The reason in ``signoff/pending`` now names the gain's operating point. The fix, a gain calibration at start-up against the rate at which noise alone triggers the comparator, with the tank trim and the dummy's noise removed, comes after the specification is built. The real-number model prints each corner's gain window over 10,000 quenches first.
     - ``noise_false_ones_estimate``, the model's false-1 and miss estimates and its gain window
   * - G3
     - The LNA's dummy half gives about 31% of the tank's noise at tt and draws 1.22 mA, because its source is grounded and its gate sits on a MIM. An off dummy would unbalance the tank under a supply step (case R8).
     - major
     - Built: the dummy's input device sits on a 184 ohm degeneration fed from a tap of the bias chain, and a make-up resistor behind a small MIM restores its conductance on tank N. Its share of the tank's noise fell from 31% to 10.5 to 13.6% over the corners (sweep S8 in ``doc/design_notes.md``), and its conductance and capacitance stay within 10% of the LNA half's at the five corners (at two passive crossings they do not, listed in ``signoff/pending``).
     - ``lna_dummy_noise_share``, ``lna_dummy_conductance``, ``lna_dummy_capacitance``, ``lna_dummy_current``, ``ripple_zero_level``, ``ripple_false_ones``
   * - G4
     - Holding the ring's control nodes to their rails and a stage-2 threshold independent of VDD still leaves the on-phase at C (VDD - Vtrip) / I, because ramp 2 charges to VDD before it falls, about +/-0.5 ns under the square wave. The supply edges on the centre tap also seed the tank.
     - major
     - Built in the drawn ring: ctl and nctl held to their rails (8 pF and 1 pF), stage 2's source and load fed from a filtered copy ctl2 (2 pF), and the on-phase timed on stage 2's rising ramp from ground to an NMOS threshold. Under the square wave the on-phase spreads by 0.66 to 1.56% over the corners, and rx_ripple decodes at every corner (sweep S8). The on-phase now follows Vtn over VDD across process (9.2 to 12.3 ns), which the tail trim takes up.
     - ``ripple_onphase``, ``rx_ripple_errors``, ``ripple_mismatch`` (``make ripple-mismatch``)
   * - G5
     - Two reasons in ``signoff/pending`` rested on the wrong cause: the false-1 row named the seed-to-noise ratio of G1, and the stretch sensitivity row said it rests on ``seed_snr_db``, while ``sens_dbm`` is the noise figure plus a 385 MHz bandwidth plus 14 dB.
     - minor
     - Both reasons corrected. The stretch of -75 dBm needs a window of 20 ns or more (a noise bandwidth of 50 MHz or less), a noise figure of 5 dB or less and the tank trim.
     - ``signoff/pending``

Review of the built specification and of the noise-mode plan
------------------------------------------------------------

Cases L1 to L7 were found in the landed logic, benches, model and datasheet, and N1 to N5 in the noise-mode plan. Figures named sweep S8 are in ``doc/design_notes.md``. The start-up searches in the logic are not built here: N3, and the parts of N1 and N2 that run in the logic, belong to them and stay open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - The model's comparison with the transistors could be met by a model 10 dB high or 20 dB low, because both 1s clip and the noiseless 0 is exactly zero.
     - major
     - The model bench runs the transistor receiver at tt once with the -60 dBm pattern, the same pattern with a -80 dBm carrier in its 0s, and two -75 dBm 1s, then the seeded noisy run, and compares each with the model. The comparator offset comes from the comparator bench at each corner, and the growth deck's tank carries what tank_load measures. At the other corners no transistor comparison runs, and the model bench says so.
     - ``model_weak_one`` (1.78 dB in CI run C9), ``model_carrier_zero`` (0.67 of its limit in C9), ``model_noise_rms`` (tt; unmet at 4.15 dB, listed in ``signoff/pending``), ``model_level``, ``model_decisions``
   * - L2
     - A ring that stops during the search ended it with a wrong code and fail low.
     - major
     - A last window counts the final code (it also serves as the code-0 check), and fail rises when its count lies outside 126 to 130. The search ends after 94.25 us.
     - logic bench cases ``stops_in_step0`` to ``stops_in_step6``; ``search_time``
   * - L3
     - The fail thresholds and the settling time were never tested.
     - minor
     - End cases whose readings straddle each threshold by one count (counts 124 to 131), and rings that reach their new frequency only after three reference cycles.
     - logic bench cases ``band_count124`` to ``band_count131`` and ``settles_3_cycles_k0.90/1.00/1.10``
   * - L4
     - A start edge during a search was ignored.
     - minor
     - A start edge restarts the search from code 32 in any state.
     - the logic bench: in every case the second search gets a start edge 30 to 74 us into it, which must return the code to 32 with done low
   * - L5
     - The datasheet's headline held only without noise.
     - major
     - The headline says that the bit errors are those of a noiseless transient and gives the noise estimates beside them.
     - ``doc/datasheet.md``
   * - L6
     - A -80 dBm carrier in the silent bits was decided 1 at tt, on the transistors and in the model.
     - major
     - The gain at the tail trim's code (about 43 dB) with the tank on the carrier. At tt the transistors decide every such bit 0, and the model decides them 0 at every corner. The model's false-1 estimate with the carrier is 0.0084 at ss_cold (listed in ``signoff/pending``).
     - ``rx_carrier_errors`` (tt), ``model_carrier_errors`` (every corner)
   * - L7
     - Ring codes held only with the benches' 1 Mohm across iref; a held code drifts with temperature and supply.
     - minor
     - The datasheet says both; the README says the first.
     - ``doc/datasheet.md``, ``README.md``
   * - N1
     - The gain search assumed a silent antenna.
     - major
     - Built here: the input mute, a 240 um switch that grounds the antenna side of the LNA's blocking capacitor (no MIM is needed there), with S11 met with the switch in place. The muted search in the logic, the antenna's own noise in the back-off and the fail on a count that does not rise belong to the start-up searches.
     - ``lna_mute_isolation``, ``lna_mute_bias``, ``lna_s11``; the rest open with the start-up searches
   * - N2
     - A fixed back-off could not hold the gain in its window over temperature.
     - major
     - The tail trim has steps of a constant ratio (1.9 to 2.1%), and the model runs the drift case (codes found at one end of -20 to 85 C, received at the other, at ss and ff). The drift is 0.038 to 0.059 dB per degree against the 0.03 target (listed in ``signoff/pending``). The back-off in dB and the rerun of the muted search between packets belong to the start-up searches.
     - ``gain_drift``, the model's ``drift_`` estimates
   * - N3
     - The three searches did not fit the locked 100 us.
     - major
     - Not built here: the tank and gain searches with their own done outputs are part of the start-up searches. The ring search keeps its own done and ends after 94.25 us.
     - ``search_time`` for the ring search; the rest open
   * - N4
     - CI could not carry the trims as the benches were shaped, and nine noisy silent bits cannot judge 1e-3.
     - major
     - The tank code comes from one .ac session, the tail code from one growth transient that changes the code quench by quench, and rx, rx_ripple and the model each find the three codes once a corner. The 1e-3 figures are the model's, over 10,000 quenches of each kind, and the transistors check the model. CI's CPU time is still over its budget (``ci_cpu_time`` in ``signoff/pending``).
     - ``model_false_ones``, ``model_misses``, the ``cpu_s`` of every bench
   * - N5
     - A 40 MHz tank step was too coarse for the oscillator's selectivity.
     - minor
     - A 4-bit bank with steps of at most 19.74 MHz, found from the small-signal resonance within 9.32 MHz of 2.44 GHz, and a row on the channel loss at the found code. The divider and the large-signal offset belong to the start-up searches.
     - ``tank_trim_step``, ``tank_trim_error``, ``tank_resonance``, ``channel_loss``
