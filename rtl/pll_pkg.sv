// ============================================================================
// pll_pkg.sv                cycle counts and shared rules of the logic
// ============================================================================

`timescale 1ps / 1ps

package pll_pkg;

    // ------------------------------------------------------------------------
    // Cycle counts
    // ------------------------------------------------------------------------
    // The loop model reads every line of the form below, so keep one count a
    // line and no digits in the names. Some counts serve only the model.

    /* verilator lint_off UNUSEDPARAM */

    localparam int BIAS_WAIT_CYCLES     = 64;   // reference cycles
    localparam int PRESET_CYCLES        = 16;   // preset high, each preset
    localparam int RESET_CYCLES         = 4;    // last preset cycles with PFD and divider held
    localparam int SEARCH_SETTLE_CYCLES = 8;    // each band-search step
    localparam int SEARCH_COUNT_CYCLES  = 64;
    localparam int SEARCH_STEPS         = 6;    // five SAR steps and the neighbour step
    localparam int KV_SETTLE_CYCLES     = 16;   // each of the two Kv counts (tap 0, tap 8)
    localparam int KV_COUNT_CYCLES      = 192;
    localparam int LOCK_WINDOW_CYCLES   = 64;
    localparam int LOCK_WINDOWS         = 4;
    localparam int MODULATOR_LEAD_EDGES = 4;    // divider edges from modulator release to divider hold
    localparam int TRIM_BASE            = 24;   // Icp = I(icp_ref) (TRIM_BASE + trim) / TRIM_SCALE
    localparam int TRIM_SCALE           = 32;
    localparam int TRIM_TARGET_DEFAULT  = 2507; // 9.79, equal trim room at both ends over the corners
    localparam int TRIM_TARGET_FRAC_BITS = 8;   // fixed-point fraction bits of the trim target
    localparam int TAPS                 = 9;
    localparam int MIDDLE_TAP           = 4;

    localparam int COUNT_DRAIN_CYCLES   = 6;    // each count, window close to the next step
    localparam int TRIM_SEARCH_CYCLES   = 19;   // checks, one trim a cycle, then the lock tap
    localparam int LOOKUP_CYCLES        = 33;   // one table entry a cycle, then the choice
    localparam int MODULATOR_HOLD_CYCLES = 2;   // modulator reset while its word changes
    localparam int MODULATOR_WAIT_LIMIT = 64;   // preset cycles allowed for the lead edges
    localparam int RELOCK_LIMIT_CYCLES  = 1024; // release to lock, else the search runs again
    localparam int KV_MIN_DEFAULT       = 35;   // 0.137, least delta per centre count
    localparam int CHANNEL_INT_MIN      = 20;
    localparam int CHANNEL_INT_MAX      = 30;
    localparam int CHANNEL_INT_DEFAULT  = 25;
    localparam int BANDS                = 32;
    /* verilator lint_on UNUSEDPARAM */

    // ------------------------------------------------------------------------
    // Widths and table entry
    // ------------------------------------------------------------------------

    localparam int COUNT_BITS = 12;
    localparam int WORD_BITS  = 21;   // channel word, N_int and a 16-bit fraction

    typedef logic [COUNT_BITS-1:0] count_t;
    typedef logic [WORD_BITS-1:0]  word_t;

    typedef struct packed {
        logic   valid;
        count_t centre;
        logic   [3:0] trim;
        count_t low;
        count_t high;
    } entry_t;

    // ------------------------------------------------------------------------
    // Predicted lock voltage
    // ------------------------------------------------------------------------
    // The Kv counts run three times as long as the search count, so a channel
    // word of N * 2^16 stands for a Kv count of 3 * word / 2^12. The lock
    // voltage is interpolated linearly between taps 0 and 8.

    function automatic logic [31:0] kv_target(input word_t word);
        return 32'(word) * 32'd3;
    endfunction

    function automatic logic tap_in_window(input count_t low, input count_t high, input word_t word);
        logic [31:0] target;
        target = kv_target(word);
        return (high > low) && ({8'd0, low, 12'd0} <= target) && (target <= {8'd0, high, 12'd0});
    endfunction

    function automatic logic [3:0] nearest_tap(input count_t low, input count_t high, input word_t word);
        logic [31:0] offset, span, scaled;
        logic [3:0]  tap;
        offset = kv_target(word) - {8'd0, low, 12'd0};
        span   = {8'd0, high - low, 12'd0};
        scaled = offset << 4;
        tap    = 4'd0;
        for (int k = 1; k < TAPS; k++) begin
            if (scaled >= span * 32'(2 * k - 1)) tap = tap + 4'd1;
        end
        return tap;
    endfunction

endpackage
