// ============================================================================
// model_pll_pkg.sv          copy of the logic's cycle counts for model tests
// ============================================================================
// The model's tests read this copy of the logic package, so that they run
// without the logic. The trim target is the centred value.

package pll_pkg;

    localparam int BIAS_WAIT_CYCLES      = 64;
    localparam int PRESET_CYCLES         = 16;
    localparam int RESET_CYCLES          = 4;
    localparam int SEARCH_SETTLE_CYCLES  = 8;
    localparam int SEARCH_COUNT_CYCLES   = 64;
    localparam int SEARCH_STEPS          = 6;
    localparam int KV_SETTLE_CYCLES      = 16;
    localparam int KV_COUNT_CYCLES       = 192;
    localparam int LOCK_WINDOW_CYCLES    = 64;
    localparam int LOCK_WINDOWS          = 4;
    localparam int MODULATOR_LEAD_EDGES  = 4;
    localparam int TRIM_BASE             = 24;
    localparam int TRIM_SCALE            = 32;
    localparam int TRIM_TARGET_DEFAULT   = 2507;
    localparam int TRIM_TARGET_FRAC_BITS = 8;
    localparam int TAPS                  = 9;
    localparam int MIDDLE_TAP            = 4;

    localparam int COUNT_CLEAR_CYCLES    = 1;
    localparam int COUNT_DRAIN_CYCLES    = 4;
    localparam int TRIM_SEARCH_CYCLES    = 17;
    localparam int KV_MIN_DEFAULT        = 35;

endpackage
