// Self-checking testbench of the calibration logic around a table model of the quench ring.
`timescale 1ns / 1ps

module quench_cal_tb;

    localparam real REFERENCE_NS = 100.0;
    localparam real WINDOW_S = 12.8e-6;
    localparam int  TOO_FAST = 129;
    localparam int  BAND_LOW = 126;
    localparam int  BAND_HIGH = 130;
    localparam int  STEP_CYCLES = 134;       // settling, synchroniser lag and window of one step
    localparam real SEARCH_LIMIT_NS = 100_000.0;
    localparam real TIMEOUT_NS = 150_000.0;
    localparam int  HOLD_CYCLES = 300;       // reference cycles that start stays high after done

    logic       clk_ref;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       qclk;
    logic [5:0] code;
    logic       done;
    logic       fail;

    quench_cal dut (
        .clk_ref(clk_ref),
        .rst_n  (rst_n),
        .start  (start),
        .qclk   (qclk),
        .code   (code),
        .done   (done),
        .fail   (fail)
    );

    initial begin
        clk_ref = 1'b0;
        forever #(REFERENCE_NS / 2) clk_ref = ~clk_ref;
    end

    // RING MODEL
    // The frequency is read from the table at every half period, so a new code takes effect within
    // half a ring period. A frequency of zero is a stopped ring. A ring that settles slowly is stopped
    // for settle_cycles reference cycles after each change of code, and a ring that stops in a step
    // stops for good once that step's window would begin.
    real    ring_hz [64];
    real    ring_offset_ns;
    logic   ring_enabled = 1'b0;
    logic   ring_running;
    bit     ring_stopped;
    int     settle_cycles = 0;
    int     stop_step = -1;
    real    code_changed_ns;

    always @(code) code_changed_ns = $realtime;

    function automatic real ring_now_hz();
        if (ring_stopped) return 0.0;
        if ($realtime - code_changed_ns < settle_cycles * REFERENCE_NS) return 0.0;
        return ring_hz[code];
    endfunction

    always begin : ring
        real next_edge_ns;
        real hz;
        qclk = 1'b0;
        ring_running = 1'b0;
        wait (ring_enabled);
        ring_running = 1'b1;
        next_edge_ns = $realtime + ring_offset_ns;
        while (ring_enabled) begin
            hz = ring_now_hz();
            if (hz > 0.0) begin
                next_edge_ns = next_edge_ns + 0.5e9 / hz;
                #(next_edge_ns - $realtime);
                if (ring_enabled) qclk = ~qclk;
            end else begin
                #(REFERENCE_NS);
                next_edge_ns = $realtime;
            end
        end
    end

    // The stop is counted from the reference edge at which the logic takes a start edge (its start_q
    // rises there and is read here one edge later), so every search, a restarted one too, stops in the
    // same step. Two cycles into a step's settling the window has not opened yet.
    int stop_countdown;
    bit start_seen;

    always @(posedge clk_ref) begin
        if (dut.start_q === 1'b1 && !start_seen) begin
            ring_stopped   <= 1'b0;
            stop_countdown <= (stop_step >= 0) ? stop_step * STEP_CYCLES + 2 : 0;
        end else if (stop_countdown > 0) begin
            stop_countdown <= stop_countdown - 1;
            if (stop_countdown == 1) ring_stopped <= 1'b1;
        end
        start_seen <= (dut.start_q === 1'b1);
    end

    // RULE
    function automatic int window_count(real hz, bit plus_one);
        if (hz <= 0.0) return 0;
        // the small slack keeps a period of exactly 100 ns at 128 despite rounding
        return $rtoi(WINDOW_S * hz * (1.0 + 1e-12)) + int'(plus_one);
    endfunction

    // Result of the search when window w reads the floor plus one where choice[w] is set. Windows
    // 0 to 5 are the trials MSB first and window 6 the last window at the final code. A ring stopped
    // from step stop_step on reads zero there. Bit 6 of the result is fail.
    function automatic int model_count(int step, logic [5:0] trial, bit plus_one);
        if (stop_step >= 0 && step >= stop_step) return 0;
        return window_count(ring_hz[trial], plus_one);
    endfunction

    function automatic logic [6:0] search_result(logic [6:0] choice);
        logic [5:0] kept;
        logic [5:0] trial;
        int         last;
        kept = '0;
        for (int step = 0; step < 6; step++) begin
            trial = kept | (6'b100000 >> step);
            if (model_count(step, trial, choice[step]) < TOO_FAST) kept = trial;
        end
        last = model_count(6, kept, choice[6]);
        return {(last < BAND_LOW) || (last > BAND_HIGH), kept};
    endfunction

    // Each window of a search can read either count, depending on the ring's phase, so a search
    // may mix them and end on a result that neither pure search gives.
    function automatic logic [127:0] allowed_results();
        logic [127:0] allowed;
        allowed = '0;
        for (int choice = 0; choice < 128; choice++) allowed[search_result(7'(choice))] = 1'b1;
        return allowed;
    endfunction

    // CHECKS
    int failures = 0;
    int unknown_outputs = 0;
    int searches = 0;
    int floor_only = 0;
    int plus_one_only = 0;
    int mixed = 0;
    real longest_ns = 0.0;
    string case_name;
    int phase;

    task automatic report_failure(string what);
        failures++;
        $display("FAIL %s phase %0d: %s", case_name, phase, what);
    endtask

    task automatic check_known(string when);
        int unknown;
        unknown = 0;
        for (int bit_index = 0; bit_index < 6; bit_index++) if ($isunknown(code[bit_index])) unknown++;
        if ($isunknown(done)) unknown++;
        if ($isunknown(fail)) unknown++;
        if (unknown > 0) $display("UNKNOWN %s phase %0d: %0d outputs %s", case_name, phase, unknown, when);
        unknown_outputs += unknown;
    endtask

    // fail may only be raised with done
    always @(posedge clk_ref) if (fail === 1'b1 && done !== 1'b1) report_failure("fail without done");

    task automatic reset_ring(real held_ns);
        rst_n = 1'b0;
        #(REFERENCE_NS);
        check_known("in reset");
        #(held_ns);
        rst_n = 1'b1;
        #0.001;
        check_known("right after reset release");
    endtask

    // Waits for done and checks the result. The search time runs from released_ns.
    task automatic finish_search(real released_ns, string label);
        logic [6:0] result;
        logic [127:0] allowed;
        logic [6:0] floor_result;
        logic [6:0] plus_one_result;
        real elapsed_ns;

        // done is seen half a reference cycle after the edge that raised it
        do @(negedge clk_ref);
        while (done !== 1'b1 && $realtime - released_ns < TIMEOUT_NS);
        elapsed_ns = $realtime - released_ns - REFERENCE_NS / 2;
        searches++;
        if (done !== 1'b1) begin
            report_failure($sformatf("%s: no done within %0.1f us", label, TIMEOUT_NS / 1000.0));
            return;
        end
        if (elapsed_ns > longest_ns) longest_ns = elapsed_ns;
        if (elapsed_ns > SEARCH_LIMIT_NS)
            report_failure($sformatf("%s: done after %0.3f us", label, elapsed_ns / 1000.0));

        result = {fail, code};
        $display("result %s phase %0d %s: code %0d fail %b after %0.3f us", case_name, phase, label, code, fail,
                 elapsed_ns / 1000.0);
        allowed = allowed_results();
        floor_result = search_result(7'b0000000);
        plus_one_result = search_result(7'b1111111);
        if ($isunknown(result) || !allowed[result]) begin
            report_failure($sformatf("%s: code %0d fail %b, floor search gives code %0d fail %b, plus-one search code %0d fail %b",
                                     label, code, fail, floor_result[5:0], floor_result[6],
                                     plus_one_result[5:0], plus_one_result[6]));
        end else if (floor_result != plus_one_result) begin
            if (result == floor_result) floor_only++;
            else if (result == plus_one_result) plus_one_only++;
            else mixed++;
        end

        // an edge-detected start must not run again while it stays high
        repeat (HOLD_CYCLES) @(posedge clk_ref);
        if ({done, fail, code} !== {1'b1, result})
            report_failure($sformatf("%s: outputs moved while start stayed high", label));
    endtask

    // A SEARCH AT ONE PHASE
    task automatic run_phase(int phases, int case_index);
        real released_ns;
        real reset_after_ns;
        real restart_after_ns;

        start = 1'b0;
        ring_enabled = 1'b0;
        wait (!ring_running);
        ring_offset_ns = REFERENCE_NS * (phase + 0.37) / phases + 0.011 * case_index;
        @(posedge clk_ref);
        ring_enabled = 1'b1;

        reset_ring(3.0 * REFERENCE_NS + 17.0 * phase + 0.7 * case_index);
        released_ns = $realtime;
        repeat (2) @(negedge clk_ref);
        check_known("before start");
        start = 1'b1;

        // reset in the middle of the first phase's search, then a new search
        if (phase == 0) begin
            reset_after_ns = 5_000.0 + 1_733.0 * (case_index % 40);
            #(reset_after_ns);
            if (done === 1'b1) report_failure("done before the reset in mid-search");
            start = 1'b0;
            reset_ring(REFERENCE_NS + 23.0);
            released_ns = $realtime;
            check_known("after a reset in mid-search");
            @(negedge clk_ref);
            start = 1'b1;
            end

        // a second start edge in the middle of the second phase's search begins it again
        if (phase == 1) begin
            restart_after_ns = 30_000.0 + 1_511.0 * (case_index % 30);
            #(restart_after_ns);
            if (done === 1'b1) report_failure("done before the second start edge");
            @(negedge clk_ref) start = 1'b0;
            @(negedge clk_ref) start = 1'b1;
                released_ns = $realtime;
            repeat (2) @(posedge clk_ref);
            #1;
            if (code !== 6'b100000 || done !== 1'b0)
                report_failure($sformatf("a start edge in mid-search left code %0d done %b", code, done));
        end
        finish_search(released_ns, "search");

        // restart from the finished state on the last phase
        if (phase == phases - 1) begin
            start = 1'b0;
            repeat (3) @(negedge clk_ref);
            start = 1'b1;
                released_ns = $realtime;
            repeat (2) @(posedge clk_ref);
            #1;
            if (done !== 1'b0) report_failure("done still high after a new start");
            finish_search(released_ns, "restart");
        end
    endtask

    // CASES
    // Each record is a name, a count of phases, the step in which the ring stops (-1 for none), the
    // reference cycles the ring takes to settle after a change of code, and its frequency in Hz at
    // codes 0 to 63.
    initial begin
        string path;
        int file;
        int fields;
        int phases;
        int case_index;

        // a falling edge at power-up, so that every asynchronous reset sees it
        #1 rst_n = 1'b0;

        if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases=FILE given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);

        case_index = 0;
        while (!$feof(file)) begin
            fields = $fscanf(file, " %s %d %d %d", case_name, phases, stop_step, settle_cycles);
            if (fields <= 0) break;
            if (fields != 4 || phases < 1 || stop_step > 6 || settle_cycles < 0)
                $fatal(1, "%s: record %0d has no name, phase count, stop step and settling", path, case_index);
            for (int table_code = 0; table_code < 64; table_code++) begin
                if ($fscanf(file, " %f", ring_hz[table_code]) != 1)
                    $fatal(1, "%s: record %0d (%s) ends at code %0d", path, case_index, case_name, table_code);
            end
            for (phase = 0; phase < phases; phase++) run_phase(phases, case_index);
            case_index++;
        end
        $fclose(file);
        if (case_index == 0) $fatal(1, "%s holds no case", path);

        $display("cases = %0d", case_index);
        $display("searches = %0d", searches);
        $display("search_us_max = %0.3f", longest_ns / 1000.0);
        $display("floor_only_results = %0d", floor_only);
        $display("plus_one_only_results = %0d", plus_one_only);
        $display("mixed_results = %0d", mixed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
