// Trims the quench ring's DAC code against the 10 MHz reference by successive approximation.
`timescale 1ns / 1ps

module quench_cal #(
    parameter int WINDOW = 128,     // reference cycles counted in a step
    parameter int SETTLE = 4,       // reference cycles for the DAC to settle
    parameter int TOO_FAST = 129,   // the count can be one above the floor, so 128 still passes
    parameter int BAND_LOW = 126,   // 2% band of the final count, 128 x 0.98 = 125.44
    parameter int BAND_HIGH = 130   // and 128 x 1.02 = 130.56
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       start,
    input  logic       qclk,
    output logic [5:0] code,
    output logic       done,
    output logic       fail
);

    localparam int COUNT_BITS = 10;
    localparam int SYNC_STAGES = 2;
    localparam int TIMER_BITS = $clog2(WINDOW + SETTLE + SYNC_STAGES);

    // RESET SYNCHRONISERS
    // Both domains assert reset at once and release it on their own clock. A stopped ring keeps its
    // counter in reset, which reads as a count of zero, too slow.
    logic [1:0] ref_reset_sync;
    logic       ref_rst_n;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) ref_reset_sync <= '0;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};
    end
    assign ref_rst_n = ref_reset_sync[1];

    logic [1:0] ring_reset_sync;
    logic       ring_rst_n;

    always_ff @(posedge qclk or negedge rst_n) begin
        if (!rst_n) ring_reset_sync <= '0;
        else        ring_reset_sync <= {ring_reset_sync[0], 1'b1};
    end
    assign ring_rst_n = ring_reset_sync[1];

    // GRAY COUNTER ON QCLK
    logic [COUNT_BITS-1:0] ring_binary, ring_gray;
    logic [COUNT_BITS-1:0] ring_binary_next;

    assign ring_binary_next = ring_binary + 1'b1;

    always_ff @(posedge qclk or negedge ring_rst_n) begin
        if (!ring_rst_n) begin
            ring_binary <= '0;
            ring_gray   <= '0;
        end else begin
            ring_binary <= ring_binary_next;
            ring_gray   <= ring_binary_next ^ (ring_binary_next >> 1);
        end
    end

    // GRAY SAMPLES IN THE REFERENCE DOMAIN
    // Only one bit of the Gray count moves at a time, so a sample is always a count that was held.
    logic [COUNT_BITS-1:0] gray_meta, gray_sync;
    logic [COUNT_BITS-1:0] sampled;

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= ring_gray;
            gray_sync <= gray_meta;
        end
    end

    for (genvar bit_index = 0; bit_index < COUNT_BITS; bit_index++) begin : gray_to_binary
        assign sampled[bit_index] = ^(gray_sync >> bit_index);
    end

    // SUCCESSIVE APPROXIMATION
    // Six trials MSB first, then a last window at the final code. Its count decides fail, so a ring
    // that stops or drifts out of reach during the search is caught whatever the trials read.
    typedef enum logic [1:0] {IDLE, SETTLING, COUNTING, FINISHED} state_t;

    state_t                state;
    logic                  start_q;
    logic [5:0]            kept;        // bits decided so far
    logic [5:0]            trial_bit;   // one-hot bit under test, zero in the last window
    logic [TIMER_BITS-1:0] timer;
    logic [COUNT_BITS-1:0] window_start;
    logic [COUNT_BITS-1:0] count;
    logic                  too_fast, outside_band;

    assign count        = sampled - window_start;
    assign too_fast     = count >= COUNT_BITS'(TOO_FAST);
    assign outside_band = (count < COUNT_BITS'(BAND_LOW)) || (count > COUNT_BITS'(BAND_HIGH));

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state        <= IDLE;
            start_q      <= 1'b0;
            kept         <= '0;
            trial_bit    <= '0;
            timer        <= '0;
            window_start <= '0;
            code         <= '0;
            done         <= 1'b0;
            fail         <= 1'b0;
        end else begin
            start_q <= start;

            // A start edge begins a new search from code 32 in any state.
            if (start && !start_q) begin
                kept      <= '0;
                trial_bit <= 6'b100000;
                code      <= 6'b100000;
                timer     <= '0;
                done      <= 1'b0;
                fail      <= 1'b0;
                state     <= SETTLING;
            end else begin
                case (state)
                    IDLE, FINISHED: ;

                    // The samples lag the ring by the synchroniser, so the window's first sample is
                    // taken SYNC_STAGES cycles late to give the DAC its full SETTLE cycles.
                    SETTLING: begin
                        timer <= timer + 1'b1;
                        if (timer == TIMER_BITS'(SETTLE + SYNC_STAGES - 1)) begin
                            window_start <= sampled;
                            timer        <= '0;
                            state        <= COUNTING;
                        end
                    end

                    COUNTING: begin
                        timer <= timer + 1'b1;
                        if (timer == TIMER_BITS'(WINDOW - 1)) begin
                            timer <= '0;
                            if (trial_bit == '0) begin
                                fail  <= outside_band;
                                done  <= 1'b1;
                                state <= FINISHED;
                            end else begin
                                logic [5:0] decided;
                                decided = too_fast ? kept : (kept | trial_bit);
                                kept      <= decided;
                                trial_bit <= trial_bit >> 1;
                                code      <= decided | (trial_bit >> 1);
                                state     <= SETTLING;
                            end
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
