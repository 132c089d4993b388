// ============================================================================
// code_table.sv             band table of centre counts and Kv counts
// ============================================================================

`timescale 1ps / 1ps

module code_table
    import pll_pkg::*;
(
    input  logic             clk,
    input  logic             reset_n,
    input  logic             write,
    input  logic             invalidate,
    input  logic             clear_centres,
    input  logic [4:0]       write_band,
    /* verilator lint_off UNUSEDSIGNAL */
    input  entry_t           write_entry,     // centre written through its own port
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic             centre_write,
    input  logic [4:0]       centre_band,
    input  count_t           centre_count,
    input  logic [4:0]       read_band,
    output entry_t           read_entry,
    output centres_t         centres,
    output logic [BANDS-1:0] centre_valid
);

    // Valid bits are kept apart from the data, so that an invalidation
    // leaves the rest of the entry as it was. A centre count has a valid bit
    // of its own, since the search writes every count that it takes.

    count_t           low [BANDS];
    count_t           middle [BANDS];
    count_t           high [BANDS];
    logic [BANDS-1:0] valid;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            for (int i = 0; i < BANDS; i++) begin
                low[i]    <= '0;
                middle[i] <= '0;
                high[i]   <= '0;
            end
            centres      <= '0;
            valid        <= '0;
            centre_valid <= '0;
        end else begin
            if (write) begin
                low[write_band]    <= write_entry.low;
                middle[write_band] <= write_entry.middle;
                high[write_band]   <= write_entry.high;
                valid[write_band]  <= write_entry.valid;
            end else if (invalidate) begin
                valid[write_band]        <= 1'b0;
                centre_valid[write_band] <= 1'b0;
            end

            if (clear_centres) begin
                centre_valid <= '0;
            end else if (centre_write) begin
                centres[centre_band]      <= centre_count;
                centre_valid[centre_band] <= 1'b1;
            end
        end
    end

    always_comb begin
        read_entry.valid        = valid[read_band];
        read_entry.centre_valid = centre_valid[read_band];
        read_entry.centre       = centres[read_band];
        read_entry.low          = low[read_band];
        read_entry.middle       = middle[read_band];
        read_entry.high         = high[read_band];
    end

endmodule
