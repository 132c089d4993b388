// ============================================================================
// mash11.sv                 MASH 1-1 modulator of the divider modulus
// ============================================================================

`timescale 1ps / 1ps

module mash11 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  n_int,
    input  logic [15:0] frac,
    output logic [4:0]  p,
    output logic        ext
);

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------------------
    // Accumulators and cancellation
    // ------------------------------------------------------------------------
    // n_int and frac arrive from the reference domain without synchronisers.
    // Change them only while rst_n is low, because a word caught in mid-change
    // gives one wrong modulus.

    logic [15:0] acc1, acc2;
    logic        carry2_last;
    logic [16:0] sum1, sum2;
    logic [5:0]  modulus;

    assign sum1    = {1'b0, acc1} + {1'b0, frac};
    assign sum2    = {1'b0, acc2} + {1'b0, sum1[15:0]};
    assign modulus = {1'b0, n_int} + {5'd0, sum1[16]} + {5'd0, sum2[16]} - {5'd0, carry2_last};

    // ------------------------------------------------------------------------
    // State and modulus registers
    // ------------------------------------------------------------------------
    // Reset leaves the divider in count mode (ext = 1, p = 0, every cell
    // dividing by 2), which is also N = 32.

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            acc1        <= 16'd0;
            acc2        <= 16'd0;
            carry2_last <= 1'b0;
            ext         <= 1'b1;
            p           <= 5'd0;
        end else begin
            acc1        <= sum1[15:0];
            acc2        <= sum2[15:0];
            carry2_last <= sum2[16];
            ext         <= modulus[5];
            p           <= modulus[5] ? modulus[4:0] : {1'b0, modulus[3:0]};
        end
    end

endmodule
