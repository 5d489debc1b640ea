// Real-number model of the receiver around the calibration logic, with parameters fitted at one corner.
`timescale 1ns / 1ps

// QUENCH RING
// The period follows the DAC code through the table of the ring bench, and a new code takes effect at
// the next half period.
module ring_model (
    input  logic [5:0] code,
    output logic       qclk
);
    `include "model_params.svh"

    initial begin
        qclk = 1'b0;
        forever begin
            #(ring_period_ns(code) / 2.0) qclk = ~qclk;
        end
    end
endmodule

// OSCILLATOR, DETECTOR AND COMPARATOR
// One quench is computed at the comparator clock over the window of the tail table, which starts 10 ns
// before the on-phase. The tank decays by more than 60 dB in each off-phase, so quenches are independent
// and each starts from the off-phase steady state.
module sro_model;
    `include "model_params.svh"

    localparam real TWO_PI = 6.283185307179586;
    localparam int  SEED_POINTS = 181;          // growth table, 20 points a decade
    localparam real SEED_LOWEST_V = 1e-9;

    // TABLES
    // Copied once from the parameter file, because Icarus searches a long case statement item by item.
    real tail_table[0:TAIL_POINTS-1];
    real detune_table[0:TAIL_POINTS-1];
    real phase_table[0:TAIL_POINTS-1];
    real amplitude_table[0:DET_POINTS-1];
    real level_table[0:DET_POINTS-1];

    // The tank's frequency follows the pair's current, so the carrier's offset from it changes over
    // the window, and the drive's phase in the tank's frame is its running integral.
    initial begin
        for (int k = 0; k < TAIL_POINTS; k++) begin
            tail_table[k] = tail_ma(k);
            detune_table[k] = detune_per_ns(k);
            phase_table[k] = (k == 0) ? detune_table[0] * TAIL_START_NS
                                      : phase_table[k - 1] + detune_table[k - 1] * STEP_NS;
        end
        for (int k = 0; k < DET_POINTS; k++) begin
            amplitude_table[k] = det_amplitude_v(k);
            level_table[k] = det_level_v(k);
        end
    end

    // KEPT RESULTS
    // The growth table and the seed's moments hold for one factor on the tail current.
    real growth_table[0:SEED_POINTS-1];
    bit  growth_ready = 1'b0;
    real noisy_drive_v = -1.0;
    real noisy_factor = -1.0, noisy_mean_re, noisy_mean_im, noisy_variance;

    // RANDOM NUMBERS
    // xorshift64*, so Icarus and Verilator draw the same sequence
    longint unsigned rng_state = 64'h9e3779b97f4a7c15 ^ longint'(SEED);

    function automatic real uniform();
        longint unsigned product;
        rng_state = rng_state ^ (rng_state >> 12);
        rng_state = rng_state ^ (rng_state << 25);
        rng_state = rng_state ^ (rng_state >> 27);
        product = rng_state * 64'h2545f4914f6cdd1d;
        return (real'(product >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real normal();
        real radius, angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = TWO_PI * uniform();
        return radius * $cos(angle);
    endfunction

    // PAIR
    // x = gm / 2G follows the tail current as (i / i_start)^alpha, so it passes 1 at the start-up current.
    // factor scales the peak tail current for the gain window.
    real pair_table[0:TAIL_POINTS-1];
    real pair_factor = -1.0;
    int  crossing_step;

    task automatic set_factor(input real factor);
        real current;
        if (factor != pair_factor) begin
            crossing_step = CLOCK_STEP;
            for (int k = TAIL_POINTS - 1; k >= 0; k--) begin
                current = factor * tail_table[k];
                pair_table[k] = (current > 0.0) ? (current / ISTART_MA) ** ALPHA : 0.0;
                if (k < CLOCK_STEP && pair_table[k] > 1.0) crossing_step = k;
            end
            pair_factor = factor;
            growth_ready = 1'b0;
        end
    endtask

    // GROWTH RATE
    // sigma = decay (x / (1 + (A/A1)^2) - 1) with the differential amplitude A, so the tank saturates at
    // A1 sqrt(x - 1).
    function automatic real sigma_per_ns(input int k, input real amplitude);
        return DECAY_PER_NS * (pair_table[k] / (1.0 + (amplitude / A1_V) ** 2) - 1.0);
    endfunction

    function automatic real time_ns(input int k);
        return TAIL_START_NS + k * STEP_NS;
    endfunction

    // DETECTOR
    // Level of the hold node against the replica for a growing burst of this peak per side, linear
    // between the table's points, square-law below the first and clipped above the last.
    function automatic real detector_v(input real per_side);
        if (per_side <= amplitude_table[0])
            return level_table[0] * (per_side / amplitude_table[0]) ** 2;
        for (int k = 1; k < DET_POINTS; k++)
            if (per_side <= amplitude_table[k])
                return level_table[k - 1] + (level_table[k] - level_table[k - 1])
                       * (per_side - amplitude_table[k - 1]) / (amplitude_table[k] - amplitude_table[k - 1]);
        return level_table[DET_POINTS - 1];
    endfunction

    // COMPARATOR
    function automatic bit decide(input real level);
        return level > DECISION_V + OFFSET_V;
    endfunction

    // ONE STEP OF THE ENVELOPE
    // dA/dt = sigma A + eta e(t), with sigma and the detuning held over the step and integrated exactly.
    // e(t) is the EMF's complex envelope, which turns in the tank's frame at the carrier's offset.
    task automatic envelope_step(inout real re, inout real im, input real sigma, input int k, input real drive_v);
        real growth, omega, turn_re, turn_im, denominator, gain_re, gain_im;
        growth = $exp(sigma * STEP_NS);
        omega = detune_table[k];
        denominator = omega * omega + sigma * sigma;
        if (denominator * STEP_NS * STEP_NS < 1e-12) begin
            gain_re = STEP_NS;
            gain_im = 0.0;
        end else begin
            // (exp(j w h) - exp(s h)) / (j w - s)
            turn_re = $cos(omega * STEP_NS) - growth;
            turn_im = $sin(omega * STEP_NS);
            gain_re = (-turn_re * sigma + turn_im * omega) / denominator;
            gain_im = (-turn_im * sigma - turn_re * omega) / denominator;
        end
        turn_re = $cos(phase_table[k]);
        turn_im = $sin(phase_table[k]);
        re = re * growth + ETA_PER_NS * drive_v * (gain_re * turn_re - gain_im * turn_im);
        im = im * growth + ETA_PER_NS * drive_v * (gain_re * turn_im + gain_im * turn_re);
    endtask

    // Growth of the white I and Q noise's variance over one step: eta^2 S (exp(2 s h) - 1) / 2s.
    function automatic real noise_step(input real sigma);
        if (sigma * sigma * STEP_NS * STEP_NS < 1e-12)
            return ETA_PER_NS * ETA_PER_NS * NOISE_V2_NS * STEP_NS;
        return ETA_PER_NS * ETA_PER_NS * NOISE_V2_NS * ($exp(2.0 * sigma * STEP_NS) - 1.0) / (2.0 * sigma);
    endfunction

    // NOISELESS QUENCH
    // From the off-phase steady state, eta E exp(j w t) / (decay + j w), through the whole window to the
    // comparator clock, for an EMF of peak drive_v. Returns the detector level and the peak differential
    // amplitude.
    task automatic quench(input real drive_v, input real factor, output real level, output real peak);
        real re, im, amplitude;
        set_factor(factor);
        quench_start(drive_v, re, im);
        peak = 0.0;
        for (int k = 0; k < CLOCK_STEP; k++) begin
            envelope_step(re, im, sigma_per_ns(k, $sqrt(re * re + im * im)), k, drive_v);
            amplitude = $sqrt(re * re + im * im);
            if (k >= crossing_step && amplitude > peak) peak = amplitude;
        end
        level = detector_v(peak / 2.0);
    endtask

    // SEED AT THE START-UP CROSSING
    // Until the envelope nears saturation the equation is linear, so the drive and the noise over the
    // whole window act as one complex Gaussian seed at the crossing: each step's share is carried to the
    // clock on the small-signal sigma and referred back by the small-signal gain from the crossing.
    task automatic seed_moments(input real drive_v, input real factor, output real mean_re, output real mean_im,
                                output real variance);
        real sigma, gain;
        set_factor(factor);
        mean_re = 0.0;
        mean_im = 0.0;
        // the steady state of the off-phase
        variance = ETA_PER_NS * ETA_PER_NS * NOISE_V2_NS / (2.0 * DECAY_PER_NS);
        if (drive_v > 0.0) quench_start(drive_v, mean_re, mean_im);
        gain = 0.0;
        for (int k = 0; k < CLOCK_STEP; k++) begin
            sigma = sigma_per_ns(k, 0.0);
            envelope_step(mean_re, mean_im, sigma, k, drive_v);
            variance = variance * $exp(2.0 * sigma * STEP_NS) + noise_step(sigma);
            if (k >= crossing_step) gain += sigma * STEP_NS;
        end
        mean_re = mean_re * $exp(-gain);
        mean_im = mean_im * $exp(-gain);
        variance = variance * $exp(-2.0 * gain);
    endtask

    task automatic quench_start(input real drive_v, output real re, output real im);
        real denominator;
        real omega;
        omega = detune_table[0];
        denominator = DECAY_PER_NS * DECAY_PER_NS + omega * omega;
        re = ETA_PER_NS * drive_v * (DECAY_PER_NS * $cos(phase_table[0]) + omega * $sin(phase_table[0])) / denominator;
        im = ETA_PER_NS * drive_v * (DECAY_PER_NS * $sin(phase_table[0]) - omega * $cos(phase_table[0])) / denominator;
    endtask

    // GROWTH FROM A SEED
    // Detector level at the clock for a seed of this amplitude at the crossing, grown on the large-signal
    // sigma, and a table of it on a log grid of seeds for the noisy quenches.
    task automatic level_from_seed(input real seed, output real level);
        real re, im, peak, amplitude;
        re = seed;
        im = 0.0;
        peak = seed;
        for (int k = crossing_step; k < CLOCK_STEP; k++) begin
            envelope_step(re, im, sigma_per_ns(k, $sqrt(re * re + im * im)), k, 0.0);
            amplitude = $sqrt(re * re + im * im);
            if (amplitude > peak) peak = amplitude;
        end
        level = detector_v(peak / 2.0);
    endtask

    task automatic level_of_seed(input real seed, output real level);
        real position, share;
        int  index;
        if (!growth_ready) begin
            for (int k = 0; k < SEED_POINTS; k++) begin
                level_from_seed(SEED_LOWEST_V * 10.0 ** (k / 20.0), level);
                growth_table[k] = level;
            end
            growth_ready = 1'b1;
        end
        position = 20.0 * $log10((seed > SEED_LOWEST_V) ? seed / SEED_LOWEST_V : 1.0);
        index = int'($floor(position));
        if (index >= SEED_POINTS - 1) begin
            level_from_seed(seed, level);
        end else begin
            share = position - index;
            level = growth_table[index] + share * (growth_table[index + 1] - growth_table[index]);
        end
    endtask

    // NOISY QUENCH
    // The seed is drawn from its complex Gaussian, and its amplitude is grown through the table.
    task automatic noisy_quench(input real drive_v, input real factor, output real level);
        real re, im;
        if (drive_v != noisy_drive_v || factor != noisy_factor) begin
            seed_moments(drive_v, factor, noisy_mean_re, noisy_mean_im, noisy_variance);
            noisy_drive_v = drive_v;
            noisy_factor = factor;
        end
        re = noisy_mean_re + $sqrt(noisy_variance) * normal();
        im = noisy_mean_im + $sqrt(noisy_variance) * normal();
        level_of_seed($sqrt(re * re + im * im), level);
    endtask

    // GAIN WINDOW
    // Small-signal gain from the crossing to the envelope's peak, as sro_growth measures it, and the seed
    // at the crossing that brings the detector exactly to the decision level, by bisection in log seed.
    task automatic growth_db(input real factor, output real gain);
        real total;
        set_factor(factor);
        total = 0.0;
        gain = 0.0;
        for (int k = crossing_step; k < TAIL_POINTS; k++) begin
            total += sigma_per_ns(k, 0.0) * STEP_NS;
            if (total > gain) gain = total;
        end
        gain = 20.0 * gain / $ln(10.0);
    endtask

    task automatic threshold_seed(input real factor, input real target, output real seed);
        real low, high, middle, level;
        set_factor(factor);
        low = SEED_LOWEST_V;
        high = 10.0;
        level_from_seed(high, level);
        if (level < target) begin
            seed = high;
        end else begin
            for (int k = 0; k < 40; k++) begin
                middle = $sqrt(low * high);
                level_from_seed(middle, level);
                if (level < target) low = middle;
                else high = middle;
            end
            seed = $sqrt(low * high);
        end
    endtask
endmodule
