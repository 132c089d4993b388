// ============================================================================
// model_pll_pkg.sv          copy of the logic's cycle counts for model tests
// ============================================================================
// The model's tests read this copy of the logic package, so that they run
// without the logic. Its span weights are the secant of the half that holds
// each tap, so that the hand cases can be worked without the fitted table.

package pll_pkg;

    localparam int BIAS_WAIT_CYCLES      = 64;
    localparam int PRESET_CYCLES         = 16;
    localparam int RESET_CYCLES          = 4;
    localparam int SEARCH_SETTLE_CYCLES  = 8;
    localparam int SEARCH_COUNT_CYCLES   = 64;
    localparam int SEARCH_STEPS          = 6;
    localparam int KV_SETTLE_CYCLES      = 16;
    localparam int KV_COUNT_CYCLES       = 128;
    localparam int KV_POINTS             = 3;
    localparam int LOCK_WINDOW_CYCLES    = 64;
    localparam int LOCK_WINDOWS          = 4;
    localparam int MODULATOR_LEAD_EDGES  = 4;
    localparam int TRIM_BASE             = 24;
    localparam int TRIM_SCALE            = 32;
    localparam int TRIM_TARGET_DEFAULT   = 1725;
    localparam int TRIM_TARGET_FRAC_BITS = 8;
    localparam int TAPS                  = 9;
    localparam int MIDDLE_TAP            = 4;

    localparam int COUNT_DRAIN_CYCLES    = 6;
    localparam int KV_MIN_DEFAULT        = 23;
    localparam int GO_CYCLES             = 2;
    localparam int LOOKUP_CYCLES         = 2;
    localparam int MEASURE_EXTRA_CYCLES  = 6;
    localparam int SEARCH_START_CYCLES   = 1;
    localparam int TRIM_SEARCH_CYCLES    = 7;
    localparam int LOCK_LATENCY_CYCLES   = 4;

    localparam int BAND_SPLIT            = 5;
    localparam int BAND_SPLIT_SCALE      = 8;

    localparam int SPAN_WEIGHT_SCALE     = 16;
    localparam int SPAN_LOW_WEIGHT_0     = 32;
    localparam int SPAN_LOW_WEIGHT_1     = 32;
    localparam int SPAN_LOW_WEIGHT_2     = 32;
    localparam int SPAN_LOW_WEIGHT_3     = 32;
    localparam int SPAN_LOW_WEIGHT_4     = 16;
    localparam int SPAN_LOW_WEIGHT_5     = 0;
    localparam int SPAN_LOW_WEIGHT_6     = 0;
    localparam int SPAN_LOW_WEIGHT_7     = 0;
    localparam int SPAN_LOW_WEIGHT_8     = 0;
    localparam int SPAN_HIGH_WEIGHT_0    = 0;
    localparam int SPAN_HIGH_WEIGHT_1    = 0;
    localparam int SPAN_HIGH_WEIGHT_2    = 0;
    localparam int SPAN_HIGH_WEIGHT_3    = 0;
    localparam int SPAN_HIGH_WEIGHT_4    = 16;
    localparam int SPAN_HIGH_WEIGHT_5    = 32;
    localparam int SPAN_HIGH_WEIGHT_6    = 32;
    localparam int SPAN_HIGH_WEIGHT_7    = 32;
    localparam int SPAN_HIGH_WEIGHT_8    = 32;

endpackage
