// ============================================================================
// pll_pkg.sv                cycle counts and shared rules of the logic
// ============================================================================

`timescale 1ps / 1ps

package pll_pkg;

    // ------------------------------------------------------------------------
    // Cycle counts
    // ------------------------------------------------------------------------
    // The loop model reads every line of the form below, so keep one count a
    // line. Some counts serve only the model, and the logic bench checks
    // those against the logic's own timing.

    /* verilator lint_off UNUSEDPARAM */

    localparam int BIAS_WAIT_CYCLES     = 64;   // reference cycles
    localparam int PRESET_CYCLES        = 16;   // preset high, each preset
    localparam int RESET_CYCLES         = 4;    // last preset cycles with PFD and divider held
    localparam int SEARCH_SETTLE_CYCLES = 8;    // each band-search step
    localparam int SEARCH_COUNT_CYCLES  = 64;
    localparam int SEARCH_STEPS         = 6;    // five SAR steps and the neighbour step
    localparam int KV_SETTLE_CYCLES     = 16;   // each of the three Kv counts (taps 0, 4, 8)
    localparam int KV_COUNT_CYCLES      = 128;
    localparam int KV_POINTS            = 3;
    localparam int LOCK_WINDOW_CYCLES   = 64;
    localparam int LOCK_WINDOWS         = 4;
    localparam int MODULATOR_LEAD_EDGES = 4;    // divider edges from modulator release to divider hold
    localparam int TRIM_BASE            = 24;   // Icp = I(icp_ref) (TRIM_BASE + trim) / TRIM_SCALE
    localparam int TRIM_SCALE           = 32;
    localparam int TRIM_TARGET_DEFAULT  = 1725; // 6.74, fitted with the span weights
    localparam int TRIM_TARGET_FRAC_BITS = 8;   // fixed-point fraction bits of the trim target
    localparam int TAPS                 = 9;
    localparam int MIDDLE_TAP           = 4;

    localparam int COUNT_DRAIN_CYCLES   = 6;    // each count, window close to the next step
    localparam int MODULATOR_HOLD_CYCLES = 2;   // modulator reset while its word changes
    localparam int MODULATOR_WAIT_LIMIT = 64;   // preset cycles allowed for the lead edges
    localparam int RELOCK_LIMIT_CYCLES  = 1024; // release to lock, else the search runs again
    localparam int KV_MIN_DEFAULT       = 23;   // 0.090, least Kv span per centre count
    localparam int CHANNEL_INT_MIN      = 20;
    localparam int CHANNEL_INT_MAX      = 30;
    localparam int CHANNEL_INT_DEFAULT  = 25;
    localparam int BANDS                = 32;

    // Cycles of the logic between a register write and the release, each
    // checked by the logic bench
    localparam int GO_CYCLES            = 2;    // write to the sequencer's first state
    localparam int LOOKUP_CYCLES        = 2;    // bracket of the stored counts, then the entry
    localparam int MEASURE_EXTRA_CYCLES = 6;    // each count beyond settle and window
    localparam int SEARCH_START_CYCLES  = 1;    // search preset to the first step
    localparam int TRIM_SEARCH_CYCLES   = 7;    // checks, four trim bits and the nearer trim
    localparam int LOCK_LATENCY_CYCLES  = 4;    // release to the first divider edge counted

    // ------------------------------------------------------------------------
    // Band split
    // ------------------------------------------------------------------------
    // Between two bands that bracket the target, the faster band is kept while
    // the target lies within (BAND_SPLIT_SCALE - BAND_SPLIT) / BAND_SPLIT_SCALE
    // of the spacing from its count. The ring's gain is weaker below the
    // middle tap than above it, so the split sits towards the faster band.

    localparam int BAND_SPLIT           = 5;
    localparam int BAND_SPLIT_SCALE     = 8;

    // ------------------------------------------------------------------------
    // Span weights
    // ------------------------------------------------------------------------
    // The trim follows the ring's gain at the predicted lock tap, taken as
    // the two halves of the Kv counts weighted by the tap's own pair, in
    // sixteenths. Printed by model/gain_shape.py (make gain-shape) from the
    // model testbench's ring law at tt, ss and ff (runs j4-model-tt,
    // j9-model-ss and j9-model-ff), with the trim target above; copy its
    // lines, do not edit them by hand. Taps that no channel locks at take the
    // secant of their half of the window.

    localparam int SPAN_WEIGHT_SCALE    = 16;
    localparam int SPAN_LOW_WEIGHT_0    = 32;
    localparam int SPAN_LOW_WEIGHT_1    = 32;
    localparam int SPAN_LOW_WEIGHT_2    = 5;
    localparam int SPAN_LOW_WEIGHT_3    = 3;
    localparam int SPAN_LOW_WEIGHT_4    = -2;
    localparam int SPAN_LOW_WEIGHT_5    = -4;
    localparam int SPAN_LOW_WEIGHT_6    = -1;
    localparam int SPAN_LOW_WEIGHT_7    = 0;
    localparam int SPAN_LOW_WEIGHT_8    = 0;
    localparam int SPAN_HIGH_WEIGHT_0   = 0;
    localparam int SPAN_HIGH_WEIGHT_1   = 0;
    localparam int SPAN_HIGH_WEIGHT_2   = 23;
    localparam int SPAN_HIGH_WEIGHT_3   = 28;
    localparam int SPAN_HIGH_WEIGHT_4   = 34;
    localparam int SPAN_HIGH_WEIGHT_5   = 37;
    localparam int SPAN_HIGH_WEIGHT_6   = 34;
    localparam int SPAN_HIGH_WEIGHT_7   = 32;
    localparam int SPAN_HIGH_WEIGHT_8   = 32;
    /* verilator lint_on UNUSEDPARAM */

    // ------------------------------------------------------------------------
    // Widths and table entry
    // ------------------------------------------------------------------------

    localparam int COUNT_BITS = 12;
    localparam int WORD_BITS  = 21;   // channel word, N_int and a 16-bit fraction

    typedef logic [COUNT_BITS-1:0] count_t;
    typedef logic [WORD_BITS-1:0]  word_t;

    typedef count_t [BANDS-1:0] centres_t;

    typedef struct packed {
        logic   valid;
        logic   centre_valid;
        count_t centre;
        count_t low;
        count_t middle;
        count_t high;
    } entry_t;

    // ------------------------------------------------------------------------
    // Counts against the channel
    // ------------------------------------------------------------------------
    // A channel word N * 2^16 stands for a search count of 16 N and a Kv count
    // of 32 N, so a count shifted up by 12 or 11 bits compares with it.

    localparam int SEARCH_SHIFT = 12;
    localparam int KV_SHIFT     = 11;

    function automatic logic [31:0] search_scaled(input count_t count);
        return 32'(count) << SEARCH_SHIFT;
    endfunction

    function automatic logic [31:0] kv_scaled(input count_t count);
        return 32'(count) << KV_SHIFT;
    endfunction

    // Faster band kept between two bracketing search counts
    function automatic logic keep_faster(input count_t faster, input count_t slower, input word_t word);
        logic signed [35:0] above, below, split_faster, split_slower;
        split_faster = 36'(BAND_SPLIT);
        split_slower = 36'(BAND_SPLIT_SCALE - BAND_SPLIT);
        above        = $signed({4'd0, search_scaled(faster)}) - $signed({15'd0, word});
        below        = $signed({15'd0, word}) - $signed({4'd0, search_scaled(slower)});
        return above * split_faster <= below * split_slower;
    endfunction

    // ------------------------------------------------------------------------
    // Predicted lock tap
    // ------------------------------------------------------------------------
    // Linear between the three Kv counts, nearest tap with halves rounded up.

    function automatic logic counts_rise(input count_t low, input count_t middle, input count_t high);
        return (low < middle) && (middle < high);
    endfunction

    function automatic logic tap_in_window(input count_t low, input count_t middle, input count_t high,
                                           input word_t word);
        return counts_rise(low, middle, high) &&
               kv_scaled(low) <= 32'(word) && 32'(word) <= kv_scaled(high);
    endfunction

    function automatic logic [3:0] nearest_tap(input count_t low, input count_t middle, input count_t high,
                                               input word_t word);
        logic [31:0] offset, span;
        logic [3:0]  tap;
        if (32'(word) <= kv_scaled(middle)) begin
            offset = 32'(word) - kv_scaled(low);
            span   = kv_scaled(middle) - kv_scaled(low);
            tap    = 4'd0;
        end else begin
            offset = 32'(word) - kv_scaled(middle);
            span   = kv_scaled(high) - kv_scaled(middle);
            tap    = 4'(MIDDLE_TAP);
        end
        for (int k = 1; k <= MIDDLE_TAP; k++) begin
            if (offset * 32'(2 * MIDDLE_TAP) >= span * 32'(2 * k - 1)) tap = tap + 4'd1;
        end
        return tap;
    endfunction

    // ------------------------------------------------------------------------
    // Span at the lock tap
    // ------------------------------------------------------------------------

    function automatic int span_low_weight(input logic [3:0] tap);
        case (tap)
            4'd0:    return SPAN_LOW_WEIGHT_0;
            4'd1:    return SPAN_LOW_WEIGHT_1;
            4'd2:    return SPAN_LOW_WEIGHT_2;
            4'd3:    return SPAN_LOW_WEIGHT_3;
            4'd4:    return SPAN_LOW_WEIGHT_4;
            4'd5:    return SPAN_LOW_WEIGHT_5;
            4'd6:    return SPAN_LOW_WEIGHT_6;
            4'd7:    return SPAN_LOW_WEIGHT_7;
            default: return SPAN_LOW_WEIGHT_8;
        endcase
    endfunction

    function automatic int span_high_weight(input logic [3:0] tap);
        case (tap)
            4'd0:    return SPAN_HIGH_WEIGHT_0;
            4'd1:    return SPAN_HIGH_WEIGHT_1;
            4'd2:    return SPAN_HIGH_WEIGHT_2;
            4'd3:    return SPAN_HIGH_WEIGHT_3;
            4'd4:    return SPAN_HIGH_WEIGHT_4;
            4'd5:    return SPAN_HIGH_WEIGHT_5;
            4'd6:    return SPAN_HIGH_WEIGHT_6;
            4'd7:    return SPAN_HIGH_WEIGHT_7;
            default: return SPAN_HIGH_WEIGHT_8;
        endcase
    endfunction

endpackage
