// ============================================================================
// freq_counter.sv           both-edge count of cnt8 in a reference window
// ============================================================================

`timescale 1ps / 1ps

module freq_counter
    import pll_pkg::*;
(
    input  logic   ref_clk,
    input  logic   reset_n,
    input  logic   cnt8,
    input  logic   clear,
    input  logic   window,
    input  logic   capture,
    output count_t count
);

    // ------------------------------------------------------------------------
    // Rising-edge counter
    // ------------------------------------------------------------------------
    // clear comes from a reference-domain register and falls on the same
    // reference edge at which the window rises. The window reaches the count
    // only through two cnt8 flops, so a clear released close to a cnt8 edge
    // can upset only the first of them, while the count holds still.

    logic [1:0] window_rise;
    count_t     count_rise;

    always_ff @(posedge cnt8 or posedge clear) begin
        if (clear) begin
            window_rise <= 2'b00;
            count_rise  <= '0;
        end else begin
            window_rise <= {window_rise[0], window};
            if (window_rise[1] && count_rise != '1) count_rise <= count_rise + 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Falling-edge counter
    // ------------------------------------------------------------------------

    logic [1:0] window_fall;
    count_t     count_fall;

    always_ff @(negedge cnt8 or posedge clear) begin
        if (clear) begin
            window_fall <= 2'b00;
            count_fall  <= '0;
        end else begin
            window_fall <= {window_fall[0], window};
            if (window_fall[1] && count_fall != '1) count_fall <= count_fall + 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Result capture
    // ------------------------------------------------------------------------
    // Both counters have stopped for several cycles when capture comes, so
    // their sum is taken without a synchroniser.

    logic [COUNT_BITS:0] sum;

    assign sum = {1'b0, count_rise} + {1'b0, count_fall};

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n)     count <= '0;
        else if (capture) count <= sum[COUNT_BITS] ? '1 : sum[COUNT_BITS-1:0];
    end

endmodule
