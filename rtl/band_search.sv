// ============================================================================
// band_search.sv            SAR band search with a neighbour step
// ============================================================================

`timescale 1ps / 1ps

module band_search
    import pll_pkg::*;
(
    input  logic       clk,
    input  logic       reset_n,
    input  logic       start,
    input  logic       result_valid,
    input  count_t     count,
    input  word_t      target,
    output logic [4:0] trial_band,
    output logic       done,
    output logic [4:0] band,
    output count_t     band_count
);

    // ------------------------------------------------------------------------
    // Count against the target
    // ------------------------------------------------------------------------
    // The search count of a channel N is 16 N, so a count shifted up by 12
    // bits compares directly with the channel word N * 2^16.

    logic [23:0] count_scaled, code_scaled, target_scaled;
    logic [23:0] code_distance, trial_distance;
    logic        count_fast;

    assign count_scaled  = {count, 12'd0};
    assign code_scaled   = {band_count, 12'd0};
    assign target_scaled = {3'd0, target};
    assign count_fast    = count_scaled >= target_scaled;

    assign code_distance  = code_scaled >= target_scaled ? code_scaled - target_scaled
                                                         : target_scaled - code_scaled;
    assign trial_distance = count_fast ? count_scaled - target_scaled
                                       : target_scaled - count_scaled;

    // ------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------
    // Bits 16 to 1 each keep the trial code when its count is at or above the
    // target, since a higher code runs slower. The sixth step counts the code
    // one slower than the result and keeps whichever centre is nearer. When no
    // trial was kept, band 0 has no count yet and the sixth step counts it.

    logic [2:0] step;
    logic       code_counted;
    logic [4:0] next_bit;

    assign next_bit = 5'd16 >> (step + 3'd1);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            step         <= 3'd0;
            trial_band   <= 5'd16;
            band         <= 5'd0;
            band_count   <= '0;
            code_counted <= 1'b0;
            done         <= 1'b0;
        end else if (start) begin
            step         <= 3'd0;
            trial_band   <= 5'd16;
            band         <= 5'd0;
            band_count   <= '0;
            code_counted <= 1'b0;
            done         <= 1'b0;
        end else if (result_valid && !done) begin
            step <= step + 3'd1;

            if (step < 3'(SEARCH_STEPS - 1)) begin
                if (count_fast) begin
                    band         <= trial_band;
                    band_count   <= count;
                    code_counted <= 1'b1;
                end

                if (step < 3'(SEARCH_STEPS - 2))
                    trial_band <= (count_fast ? trial_band : band) | next_bit;
                else if (count_fast)
                    trial_band <= trial_band == 5'd31 ? 5'd31 : trial_band + 5'd1;
                else if (code_counted)
                    trial_band <= band == 5'd31 ? 5'd31 : band + 5'd1;
                else
                    trial_band <= 5'd0;
            end else begin
                done <= 1'b1;
                if (!code_counted || trial_distance < code_distance) begin
                    band       <= trial_band;
                    band_count <= count;
                end
            end
        end
    end

endmodule
