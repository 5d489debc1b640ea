Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand calculation, against the requirements alone. A second reading of the plan and the specification followed, and the first circuits turned up more cases of their own. Each case is kept here with its severity, the fix, and the bench or row that covers it. Rows named here are in ``signoff/receiver.toml`` and its locked limits. A case whose fix is not built yet stays on ``signoff/pending``.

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
     - the calibration logic and its bench, not built yet (``signoff/pending``)
   * - R7
     - A fault in one DAC weight was absorbed by the search.
     - major
     - The planted ring fault slips the base-mirror ratio instead, and the model gets its own calibrated-frequency row.
     - that fault and the model, not built yet (``signoff/pending``)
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
