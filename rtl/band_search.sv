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

    logic count_fast;

    assign count_fast = search_scaled(count) >= 32'(target);

    // ------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------
    // Bits 16 to 1 each keep the trial code when its count is at or above the
    // target, since a higher code runs slower. The sixth step counts the code
    // one slower than the result, and the band split chooses between the two.
    // When no trial was kept, band 1 was the last trial and is the slower of
    // the pair, so the sixth step counts band 0 as the faster.

    logic [2:0] step;
    logic       code_counted;
    logic [4:0] next_bit;
    logic       trial_faster;

    assign next_bit     = 5'd16 >> (step + 3'd1);
    assign trial_faster = trial_band < band;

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

            if (step < 3'(SEARCH_STEPS - 2)) begin
                // SAR bits 16 to 2
                if (count_fast) begin
                    band         <= trial_band;
                    band_count   <= count;
                    code_counted <= 1'b1;
                end
                trial_band <= (count_fast ? trial_band : band) | next_bit;
            end else if (step == 3'(SEARCH_STEPS - 2)) begin
                // SAR bit 1, then the slower neighbour or band 0
                if (count_fast || code_counted) begin
                    if (count_fast) begin
                        band       <= trial_band;
                        band_count <= count;
                    end
                    trial_band <= count_fast ? (trial_band == 5'd31 ? 5'd31 : trial_band + 5'd1)
                                             : (band == 5'd31 ? 5'd31 : band + 5'd1);
                end else begin
                    band       <= trial_band;
                    band_count <= count;
                    trial_band <= 5'd0;
                end
                code_counted <= 1'b1;
            end else begin
                // Split between the pair
                done <= 1'b1;
                if (trial_band != band) begin
                    if (trial_faster ? keep_faster(count, band_count, target)
                                     : !keep_faster(band_count, count, target)) begin
                        band       <= trial_band;
                        band_count <= count;
                    end
                end
            end
        end
    end

endmodule
