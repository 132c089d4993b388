// ============================================================================
// lock_detect.sv            divider edges against the reference, lock and slip
// ============================================================================

`timescale 1ps / 1ps

module lock_detect
    import pll_pkg::*;
(
    input  logic       ref_clk,
    input  logic       reset_n,
    input  logic       rst_n,
    input  logic       div_clk,
    input  logic       enable,
    output logic [3:0] div_edges,
    output logic       locked,
    output logic       slip
);

    // ------------------------------------------------------------------------
    // Divider-domain edge counter
    // ------------------------------------------------------------------------
    // The count crosses to the reference domain in Gray code, so a sample
    // taken during a change is off by at most one edge.

    logic [1:0] div_reset_sync;
    logic       div_reset_n;
    logic [3:0] div_count, div_gray;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) div_reset_sync <= 2'b00;
        else        div_reset_sync <= {div_reset_sync[0], 1'b1};
    end

    assign div_reset_n = div_reset_sync[1];

    always_ff @(posedge div_clk or negedge div_reset_n) begin
        if (!div_reset_n) begin
            div_count <= 4'd0;
            div_gray  <= 4'd0;
        end else begin
            div_count <= div_count + 4'd1;
            div_gray  <= (div_count + 4'd1) ^ ((div_count + 4'd1) >> 1);
        end
    end

    // ------------------------------------------------------------------------
    // Synchroniser and Gray decoding
    // ------------------------------------------------------------------------

    logic [3:0] gray_meta, gray_sync, edges_binary, edges_last, edges_step;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            gray_meta <= 4'd0;
            gray_sync <= 4'd0;
        end else begin
            gray_meta <= div_gray;
            gray_sync <= gray_meta;
        end
    end

    assign edges_binary = {gray_sync[3],
                           ^gray_sync[3:2],
                           ^gray_sync[3:1],
                           ^gray_sync[3:0]};

    assign div_edges  = edges_binary;
    assign edges_step = edges_binary - edges_last;

    // ------------------------------------------------------------------------
    // Phase in divider cycles
    // ------------------------------------------------------------------------
    // phase adds the divider edges of each reference cycle less one. It runs
    // on across windows, so a small frequency error still builds up to a slip.
    // Edges that coincide with the reference move it by one either way, which
    // the limit of one allows. The first window opens at the first divider
    // edge seen after enable, so the divider's hold and the synchroniser's
    // latency read as no slip.

    localparam int WINDOW_BITS = $clog2(LOCK_WINDOW_CYCLES);

    logic signed [7:0]     phase, phase_next;
    logic [WINDOW_BITS-1:0] window_cycle;
    logic [2:0]             clean_windows;
    logic                   window_clean, out_of_step, started;

    assign phase_next  = phase + $signed({4'd0, edges_step}) - 8'sd1;
    assign out_of_step = (phase_next > 8'sd1) || (phase_next < -8'sd1);

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            edges_last    <= 4'd0;
            phase         <= 8'sd0;
            window_cycle  <= '0;
            clean_windows <= 3'd0;
            window_clean  <= 1'b1;
            started       <= 1'b0;
            locked        <= 1'b0;
            slip          <= 1'b0;
        end else begin
            edges_last <= edges_binary;
            slip       <= 1'b0;

            if (!enable) begin
                phase         <= 8'sd0;
                window_cycle  <= '0;
                clean_windows <= 3'd0;
                window_clean  <= 1'b1;
                started       <= 1'b0;
                locked        <= 1'b0;
            end else if (!started) begin
                // First window from the first edge
                if (edges_step != 4'd0) begin
                    started      <= 1'b1;
                    phase        <= phase_next;
                    window_cycle <= WINDOW_BITS'(1);
                end
            end else if (out_of_step) begin
                phase         <= 8'sd0;
                window_clean  <= 1'b0;
                clean_windows <= 3'd0;
                slip          <= locked;
                locked        <= 1'b0;
                window_cycle  <= window_cycle + 1'b1;
            end else begin
                phase        <= phase_next;
                window_cycle <= window_cycle + 1'b1;

                if (window_cycle == WINDOW_BITS'(LOCK_WINDOW_CYCLES - 1)) begin
                    window_clean <= 1'b1;
                    if (window_clean && !locked) begin
                        clean_windows <= clean_windows + 3'd1;
                        if (clean_windows == 3'(LOCK_WINDOWS - 1)) locked <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
