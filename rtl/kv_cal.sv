// ============================================================================
// kv_cal.sv                 pump trim from the two Kv counts
// ============================================================================

`timescale 1ps / 1ps

module kv_cal
    import pll_pkg::*;
(
    input  logic        clk,
    input  logic        reset_n,
    input  logic        start,
    input  count_t      count_low,
    input  count_t      count_high,
    input  count_t      centre,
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

    count_t              delta;
    logic [31:0]         delta_scaled, target_product, minimum_product;
    logic                sign_bad, size_bad;

    assign delta           = count_high - count_low;
    assign sign_bad        = count_high <= count_low;
    assign delta_scaled    = 32'(delta) << TRIM_TARGET_FRAC_BITS;
    assign target_product  = 32'(trim_target) * 32'(centre);
    assign minimum_product = 32'(kv_min) * 32'(centre);
    assign size_bad        = delta_scaled < minimum_product;

    // ------------------------------------------------------------------------
    // Trim search
    // ------------------------------------------------------------------------
    // One trim a cycle: the product (TRIM_BASE + trim) * delta grows by delta
    // at each step, and the trim with the least distance to target * centre
    // is kept.

    logic        busy;
    logic [4:0]  candidate;
    logic [31:0] product, distance, best_distance;

    assign distance = product >= target_product ? product - target_product
                                                : target_product - product;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            busy          <= 1'b0;
            done          <= 1'b0;
            fail_sign     <= 1'b0;
            fail_small    <= 1'b0;
            trim          <= 4'd0;
            candidate     <= 5'd0;
            product       <= 32'd0;
            best_distance <= 32'd0;
        end else begin
            done <= 1'b0;

            if (start) begin
                fail_sign  <= sign_bad;
                fail_small <= !sign_bad && size_bad;
                busy       <= !sign_bad && !size_bad;
                done       <= sign_bad || size_bad;
                candidate  <= 5'd0;
                product    <= delta_scaled * 32'(TRIM_BASE);
            end else if (busy) begin
                if (candidate == 5'd0 || distance < best_distance) begin
                    trim          <= candidate[3:0];
                    best_distance <= distance;
                end

                product   <= product + delta_scaled;
                candidate <= candidate + 5'd1;

                if (candidate == 5'd15) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
