// ============================================================================
// kv_cal.sv                 pump trim from the three Kv counts
// ============================================================================

`timescale 1ps / 1ps

module kv_cal
    import pll_pkg::*;
(
    input  logic        clk,
    input  logic        reset_n,
    input  logic        start,
    input  count_t      count_low,
    input  count_t      count_middle,
    input  count_t      count_high,
    input  count_t      centre,
    input  logic [3:0]  tap,
    input  logic [15:0] trim_target,
    input  logic [15:0] kv_min,
    output logic        done,
    output logic        fail_sign,
    output logic        fail_small,
    output logic [3:0]  trim
);

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    // Both sides of each comparison carry TRIM_TARGET_FRAC_BITS fraction bits.

    logic [31:0] window_scaled, minimum_product;
    logic        sign_bad, size_bad;

    assign sign_bad        = !counts_rise(count_low, count_middle, count_high);
    assign window_scaled   = 32'(count_high - count_low) << TRIM_TARGET_FRAC_BITS;
    assign minimum_product = 32'(kv_min) * 32'(centre);
    assign size_bad        = window_scaled < minimum_product;

    // ------------------------------------------------------------------------
    // Span at the lock tap
    // ------------------------------------------------------------------------
    // The weights are in sixteenths, so the span carries four fraction bits
    // and is shifted up by four more to meet the target's eight.

    localparam int SPAN_SHIFT = TRIM_TARGET_FRAC_BITS - $clog2(SPAN_WEIGHT_SCALE);

    logic signed [31:0] span;
    logic [31:0]        span_scaled, target_product;

    assign span = span_low_weight(tap) * $signed({20'd0, count_middle - count_low}) +
                  span_high_weight(tap) * $signed({20'd0, count_high - count_middle});
    assign target_product = 32'(trim_target) * 32'(centre);

    // ------------------------------------------------------------------------
    // Trim search
    // ------------------------------------------------------------------------
    // The product (TRIM_BASE + trim) * span rises with trim, so four steps of
    // successive approximation find the highest trim whose product is at or
    // below the target, and a last step keeps the next trim where it is
    // strictly nearer. A span of zero or less takes the top trim.

    logic        busy, last_step;
    logic [3:0]  bit_mask, trial;
    logic [31:0] trial_product, upper_product, lower_distance, upper_distance;

    assign trial          = trim | bit_mask;
    assign trial_product  = 32'(TRIM_BASE + 32'(trial)) * span_scaled;
    assign upper_product  = 32'(TRIM_BASE + 32'(trim) + 1) * span_scaled;
    assign lower_distance = target_product - 32'(TRIM_BASE + 32'(trim)) * span_scaled;
    assign upper_distance = upper_product - target_product;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            busy        <= 1'b0;
            last_step   <= 1'b0;
            done        <= 1'b0;
            fail_sign   <= 1'b0;
            fail_small  <= 1'b0;
            trim        <= 4'd0;
            bit_mask    <= 4'd0;
            span_scaled <= 32'd0;
        end else begin
            done <= 1'b0;

            if (start) begin
                fail_sign   <= sign_bad;
                fail_small  <= !sign_bad && size_bad;
                busy        <= !sign_bad && !size_bad;
                done        <= sign_bad || size_bad;
                last_step   <= 1'b0;
                bit_mask    <= 4'd8;
                trim        <= span > 0 ? 4'd0 : 4'd15;
                span_scaled <= span > 0 ? 32'(span) << SPAN_SHIFT : 32'd0;
            end else if (busy && span_scaled == 32'd0) begin
                busy <= 1'b0;
                done <= 1'b1;
            end else if (busy && !last_step) begin
                if (trial_product <= target_product) trim <= trial;
                bit_mask <= bit_mask >> 1;
                if (bit_mask == 4'd1) last_step <= 1'b1;
            end else if (busy) begin
                // Nearer of the trim and the next, ties to the lower
                if (trim != 4'd15 && target_product >= 32'(TRIM_BASE + 32'(trim)) * span_scaled &&
                    upper_distance < lower_distance)
                    trim <= trim + 4'd1;
                busy <= 1'b0;
                done <= 1'b1;
            end
        end
    end

endmodule
