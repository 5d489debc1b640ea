// Calibration logic on the model ring, then the model receiver on PRBS, patterns, levels and noisy quenches.
`timescale 1ns / 1ps

module rx_model_bench;
    `include "model_params.svh"

    localparam real REFERENCE_HALF_NS = 50.0;
    localparam real RESET_RELEASE_NS = 1000.0;
    localparam int  PRBS_BITS = 32;
    localparam int  PATTERN_BITS = 12;
    localparam logic [PATTERN_BITS-1:0] PATTERN = 12'b101110001100;  // sent MSB first
    localparam real WEAK_ONE_V = EMF_PEAK_V * 0.17782794100389228;  // a 1 at -75 dBm
    localparam real CARRIER_V = EMF_PEAK_V * 0.1;                    // a carrier at -80 dBm in the 0s

    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       qclk;
    logic [5:0] code;
    logic       done, fail;

    always #(REFERENCE_HALF_NS) clk_ref = ~clk_ref;

    quench_cal calibration (
        .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .qclk(qclk),
        .code(code), .done(done), .fail(fail)
    );

    ring_model ring (.code(code), .qclk(qclk));

    sro_model sro ();

    real release_ns, done_ns, level, peak, frequency_mhz;
    int  errors;

    // PRBS7, x^7 + x^6 + 1
    logic [6:0] prbs_state = 7'h7f;

    function automatic bit prbs_next();
        bit feedback;
        feedback = prbs_state[6] ^ prbs_state[5];
        prbs_state = {prbs_state[5:0], feedback};
        return feedback;
    endfunction

    // NOISY QUENCHES
    // kind 0 is a silent bit, 1 a -60 dBm 1 and 2 a 0 that carries the -80 dBm carrier.
    task automatic noisy_quenches(input int kind, input real drive_v, input int count, input real factor);
        real sum, largest, value;
        int  decided_ones;
        sum = 0.0;
        largest = -1.0;
        decided_ones = 0;
        for (int k = 0; k < count; k++) begin
            sro.noisy_quench(drive_v, factor, value);
            sum += value;
            if (value > largest) largest = value;
            if (sro.decide(value)) decided_ones++;
            $display("noisy %0d %0d %.6e", kind, k, value);
        end
        $display("noisy_%0d_count = %0d", kind, count);
        $display("noisy_%0d_decided_ones = %0d", kind, decided_ones);
        $display("noisy_%0d_mean_v = %.6e", kind, sum / count);
        $display("noisy_%0d_max_v = %.6e", kind, largest);
    endtask

    initial begin
        // CALIBRATION
        #(RESET_RELEASE_NS);
        @(negedge clk_ref) rst_n = 1'b1;
        release_ns = $realtime;
        repeat (4) @(negedge clk_ref);
        start = 1'b1;
        fork
            begin
                wait (done);
                done_ns = $realtime;
            end
            begin
                #(SEARCH_LIMIT_NS);
            end
        join_any
        disable fork;
        if (!done) begin
            $display("search_done = 0");
            $finish;
        end
        frequency_mhz = 1e3 / ring_period_ns(code);
        $display("search_done = 1");
        $display("search_us = %.4f", (done_ns - release_ns) / 1e3);
        $display("code = %0d", code);
        $display("fail = %0d", fail);
        $display("f_mhz = %.5f", frequency_mhz);
        $display("cal_error_pct = %.5f", ((frequency_mhz > 10.0) ? frequency_mhz - 10.0 : 10.0 - frequency_mhz) * 10.0);
        if ($test$plusargs("search_only")) $finish;

        // PRBS, NOISELESS, ONE BIT A QUENCH
        errors = 0;
        for (int k = 0; k < PRBS_BITS; k++) begin
            bit sent;
            sent = prbs_next();
            @(posedge qclk);
            sro.quench(sent ? EMF_PEAK_V : 0.0, 1.0, level, peak);
            if (sro.decide(level) != sent) errors++;
            $display("prbs %0d %0d %0d %.6e %.6e", k, sent, sro.decide(level), level, peak);
        end
        $display("prbs_errors = %0d", errors);

        // PATTERN OF THE TRANSISTOR BENCH
        for (int k = 0; k < PATTERN_BITS; k++) begin
            bit sent;
            sent = PATTERN[PATTERN_BITS - 1 - k];
            @(posedge qclk);
            sro.quench(sent ? EMF_PEAK_V : 0.0, 1.0, level, peak);
            $display("pattern %0d %0d %0d %.6e %.6e", k, sent, sro.decide(level), level, peak);
        end

        // THE SAME PATTERN WITH A CARRIER 20 DB UNDER THE 1 IN THE 0S
        errors = 0;
        for (int k = 0; k < PATTERN_BITS; k++) begin
            bit sent;
            sent = PATTERN[PATTERN_BITS - 1 - k];
            @(posedge qclk);
            sro.quench(sent ? EMF_PEAK_V : CARRIER_V, 1.0, level, peak);
            if (sro.decide(level) != sent) errors++;
            $display("carrier %0d %0d %0d %.6e %.6e", k, sent, sro.decide(level), level, peak);
        end
        $display("carrier_errors = %0d", errors);

        // LEVELS WHERE NO 1 CLIPS
        sro.quench(WEAK_ONE_V, 1.0, level, peak);
        $display("weak_one_level_v = %.6e", level);
        $display("weak_one_peak_v = %.6e", peak);
        sro.quench(CARRIER_V, 1.0, level, peak);
        $display("carrier_zero_level_v = %.6e", level);
        $display("carrier_zero_peak_v = %.6e", peak);

        // NOISY QUENCHES AT THE TAIL CODE
        noisy_quenches(0, 0.0, NOISY_QUENCHES, 1.0);
        noisy_quenches(1, EMF_PEAK_V, NOISY_QUENCHES, 1.0);
        noisy_quenches(2, CARRIER_V, NOISY_QUENCHES, 1.0);

        // GAIN WINDOW
        // Small-signal moments of the seed at the crossing for each factor on the peak tail current.
        // The first row is the nominal current.
        for (int k = -1; k < WINDOW_FACTORS; k++) begin
            real factor, mean_re, mean_im, variance, threshold, gain;
            if (k < 0) factor = 1.0;
            else factor = WINDOW_FACTOR_LOW * (WINDOW_FACTOR_HIGH / WINDOW_FACTOR_LOW) ** (real'(k) / (WINDOW_FACTORS - 1));
            sro.seed_moments(EMF_PEAK_V, factor, mean_re, mean_im, variance);
            sro.threshold_seed(factor, DECISION_V + OFFSET_V, threshold);
            sro.growth_db(factor, gain);
            $display("%0s %.6e %.6e %.6e %.6e %.6e %0d", (k < 0) ? "nominal" : "window", factor, gain,
                     $sqrt(mean_re * mean_re + mean_im * mean_im), $sqrt(variance), threshold, sro.crossing_step);
        end
        $display("model_finished = 1");
        $finish;
    end
endmodule
