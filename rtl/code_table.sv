// ============================================================================
// code_table.sv             band table of centre counts, Kv counts and trims
// ============================================================================

`timescale 1ps / 1ps

module code_table
    import pll_pkg::*;
(
    input  logic       clk,
    input  logic       reset_n,
    input  logic       write,
    input  logic       invalidate,
    input  logic [4:0] write_band,
    input  entry_t     write_entry,
    input  logic [4:0] read_band,
    output entry_t     read_entry
);

    // Valid bits are kept apart from the data, so that an invalidation
    // leaves the rest of the entry as it was.

    entry_t           entries [BANDS];
    logic [BANDS-1:0] valid;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            for (int i = 0; i < BANDS; i++) entries[i] <= '0;
            valid <= '0;
        end else if (write) begin
            entries[write_band] <= write_entry;
            valid[write_band]   <= write_entry.valid;
        end else if (invalidate) begin
            valid[write_band] <= 1'b0;
        end
    end

    always_comb begin
        read_entry       = entries[read_band];
        read_entry.valid = valid[read_band];
    end

endmodule
