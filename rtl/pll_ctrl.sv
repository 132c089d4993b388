// ============================================================================
// pll_ctrl.sv               control logic of the synthesiser, top level
// ============================================================================

`timescale 1ps / 1ps

module pll_ctrl
    import pll_pkg::*;
(
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        cnt8,
    input  logic        div_clk,
    input  logic [5:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    input  logic        bus_we,
    output logic [15:0] bus_rdata,
    output logic [4:0]  band,
    output logic [3:0]  trim,
    output logic [3:0]  tap,
    output logic        preset,
    output logic        pump_en,
    output logic        pfd_rst,
    output logic        div_rst,
    output logic        count_mode,
    output logic [4:0]  p,
    output logic        ext,
    output logic        bias_en,
    output logic        locked,
    output logic        irq
);

    // ------------------------------------------------------------------------
    // Register addresses
    // ------------------------------------------------------------------------

    localparam logic [5:0] ADDR_CONTROL      = 6'h00;
    localparam logic [5:0] ADDR_CHANNEL_INT  = 6'h01;
    localparam logic [5:0] ADDR_CHANNEL_FRAC = 6'h02;
    localparam logic [5:0] ADDR_STATUS       = 6'h03;
    localparam logic [5:0] ADDR_STATE        = 6'h04;
    localparam logic [5:0] ADDR_CODE         = 6'h05;
    localparam logic [5:0] ADDR_TRIM_TARGET  = 6'h06;
    localparam logic [5:0] ADDR_KV_MIN       = 6'h07;
    localparam logic [5:0] ADDR_SEARCH_TAP   = 6'h08;
    localparam logic [5:0] ADDR_TABLE_INDEX  = 6'h09;
    localparam logic [5:0] ADDR_TABLE_CODE   = 6'h0a;
    localparam logic [5:0] ADDR_TABLE_CENTRE = 6'h0b;
    localparam logic [5:0] ADDR_TABLE_LOW    = 6'h0c;
    localparam logic [5:0] ADDR_TABLE_HIGH   = 6'h0d;
    localparam logic [5:0] ADDR_LAST_COUNT   = 6'h0e;
    localparam logic [5:0] ADDR_TABLE_MIDDLE = 6'h0f;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------------------
    // Interconnect
    // ------------------------------------------------------------------------

    logic        go, fill;
    word_t       channel_word;
    logic [4:0]  channel_int;
    logic [15:0] channel_frac, trim_target, kv_min;
    logic [3:0]  search_tap;
    logic [4:0]  table_index;

    logic        counter_clear, counter_window, counter_capture;
    count_t      count;

    word_t       target_word;
    logic        search_start, search_result, search_done;
    logic [4:0]  search_trial_band, search_band;
    count_t      search_band_count;

    logic        cal_start, cal_done, cal_fail_sign, cal_fail_small;
    logic [3:0]  cal_trim, cal_tap;
    count_t      cal_low, cal_middle, cal_high, cal_centre;

    logic        table_write, table_invalidate, clear_centres;
    logic [4:0]  table_band, lookup_band;
    logic [4:0]  table_read_band;
    entry_t      table_entry, lookup_entry;
    logic        centre_write;
    logic [4:0]  centre_band;
    count_t      centre_count;
    centres_t    centres;
    logic [BANDS-1:0] centre_valid;

    logic        detect_enable, detect_locked, detect_slip;
    logic [3:0]  div_edges;
    logic        modulator_run;
    word_t       modulator_word;
    logic [4:0]  modulus_p_meta, modulus_p;
    logic        modulus_ext_meta, modulus_ext;

    logic        busy, filling, failed;
    logic [3:0]  state_code;
    logic        event_lock, event_fill_done, event_cal_sign, event_cal_small;
    logic        event_unreachable, event_modulus, event_divider_stall;
    logic        event_fallback, event_lock_lost, event_lock_timeout;

    // ------------------------------------------------------------------------
    // Sequencer and its blocks
    // ------------------------------------------------------------------------

    pll_seq sequencer (
        .clk                 (ref_clk),
        .reset_n             (reset_n),
        .go                  (go),
        .fill                (fill),
        .channel_word        (channel_word),
        .search_tap          (search_tap),
        .counter_clear       (counter_clear),
        .counter_window      (counter_window),
        .counter_capture     (counter_capture),
        .count               (count),
        .target_word         (target_word),
        .search_start        (search_start),
        .search_result       (search_result),
        .search_trial_band   (search_trial_band),
        .search_done         (search_done),
        .search_band         (search_band),
        .search_band_count   (search_band_count),
        .cal_start           (cal_start),
        .cal_low             (cal_low),
        .cal_middle          (cal_middle),
        .cal_high            (cal_high),
        .cal_centre          (cal_centre),
        .cal_tap             (cal_tap),
        .cal_done            (cal_done),
        .cal_fail_sign       (cal_fail_sign),
        .cal_fail_small      (cal_fail_small),
        .cal_trim            (cal_trim),
        .table_write         (table_write),
        .table_invalidate    (table_invalidate),
        .table_band          (table_band),
        .table_entry         (table_entry),
        .centre_write        (centre_write),
        .centre_band         (centre_band),
        .centre_count        (centre_count),
        .lookup_band         (lookup_band),
        .lookup_entry        (lookup_entry),
        .centres             (centres),
        .centre_valid        (centre_valid),
        .detect_enable       (detect_enable),
        .detect_locked       (detect_locked),
        .detect_slip         (detect_slip),
        .div_edges           (div_edges),
        .modulus_p           (modulus_p),
        .modulus_ext         (modulus_ext),
        .modulator_run       (modulator_run),
        .modulator_word      (modulator_word),
        .band                (band),
        .trim                (trim),
        .tap                 (tap),
        .preset              (preset),
        .pump_en             (pump_en),
        .pfd_rst             (pfd_rst),
        .div_rst             (div_rst),
        .count_mode          (count_mode),
        .bias_en             (bias_en),
        .locked              (locked),
        .busy                (busy),
        .filling             (filling),
        .failed              (failed),
        .state_code          (state_code),
        .event_lock          (event_lock),
        .event_fill_done     (event_fill_done),
        .event_cal_sign      (event_cal_sign),
        .event_cal_small     (event_cal_small),
        .event_unreachable   (event_unreachable),
        .event_modulus       (event_modulus),
        .event_divider_stall (event_divider_stall),
        .event_fallback      (event_fallback),
        .event_lock_lost     (event_lock_lost),
        .event_lock_timeout  (event_lock_timeout)
    );

    freq_counter counter (
        .ref_clk (ref_clk),
        .reset_n (reset_n),
        .cnt8    (cnt8),
        .clear   (counter_clear),
        .window  (counter_window),
        .capture (counter_capture),
        .count   (count)
    );

    band_search search (
        .clk          (ref_clk),
        .reset_n      (reset_n),
        .start        (search_start),
        .result_valid (search_result),
        .count        (count),
        .target       (target_word),
        .trial_band   (search_trial_band),
        .done         (search_done),
        .band         (search_band),
        .band_count   (search_band_count)
    );

    kv_cal calibration (
        .clk          (ref_clk),
        .reset_n      (reset_n),
        .start        (cal_start),
        .count_low    (cal_low),
        .count_middle (cal_middle),
        .count_high   (cal_high),
        .centre       (cal_centre),
        .tap          (cal_tap),
        .trim_target  (trim_target),
        .kv_min       (kv_min),
        .done         (cal_done),
        .fail_sign    (cal_fail_sign),
        .fail_small   (cal_fail_small),
        .trim         (cal_trim)
    );

    // The table has one read port. The sequencer takes it while it looks up
    // a channel, so the table registers are read while busy is clear. A new
    // search tap clears every centre count, since each was taken at the old
    // tap.

    assign table_read_band = busy ? lookup_band : table_index;

    code_table codes (
        .clk           (ref_clk),
        .reset_n       (reset_n),
        .write         (table_write),
        .invalidate    (table_invalidate),
        .clear_centres (clear_centres),
        .write_band    (table_band),
        .write_entry   (table_entry),
        .centre_write  (centre_write),
        .centre_band   (centre_band),
        .centre_count  (centre_count),
        .read_band     (table_read_band),
        .read_entry    (lookup_entry),
        .centres       (centres),
        .centre_valid  (centre_valid)
    );

    lock_detect detector (
        .ref_clk   (ref_clk),
        .reset_n   (reset_n),
        .rst_n     (rst_n),
        .div_clk   (div_clk),
        .enable    (detect_enable),
        .div_edges (div_edges),
        .locked    (detect_locked),
        .slip      (detect_slip)
    );

    mash11 modulator (
        .clk   (div_clk),
        .rst_n (modulator_run),
        .n_int (modulator_word[20:16]),
        .frac  (modulator_word[15:0]),
        .p     (p),
        .ext   (ext)
    );

    // ------------------------------------------------------------------------
    // Modulus synchroniser
    // ------------------------------------------------------------------------
    // Read only while the divider is held, when p and ext stand still.

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            modulus_p_meta   <= 5'd0;
            modulus_p        <= 5'd0;
            modulus_ext_meta <= 1'b1;
            modulus_ext      <= 1'b1;
        end else begin
            modulus_p_meta   <= p;
            modulus_p        <= modulus_p_meta;
            modulus_ext_meta <= ext;
            modulus_ext      <= modulus_ext_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Register writes
    // ------------------------------------------------------------------------
    // A value out of range leaves the register as it was and sets bad_value.
    // A go with N_int of 30 and a fraction other than zero asks for N above
    // 30.0, so it is refused in the same way.

    logic [15:0] status_sticky;
    logic        bad_value;
    logic        write_control, write_int, write_frac, write_target, write_kv_min;
    logic        write_tap, write_index, write_status, write_other;
    logic        channel_over;

    assign write_control = bus_we && bus_addr == ADDR_CONTROL;
    assign write_int     = bus_we && bus_addr == ADDR_CHANNEL_INT;
    assign write_frac    = bus_we && bus_addr == ADDR_CHANNEL_FRAC;
    assign write_status  = bus_we && bus_addr == ADDR_STATUS;
    assign write_target  = bus_we && bus_addr == ADDR_TRIM_TARGET;
    assign write_kv_min  = bus_we && bus_addr == ADDR_KV_MIN;
    assign write_tap     = bus_we && bus_addr == ADDR_SEARCH_TAP;
    assign write_index   = bus_we && bus_addr == ADDR_TABLE_INDEX;
    assign write_other   = bus_we && !(write_control || write_int || write_frac || write_status ||
                                       write_target || write_kv_min || write_tap || write_index);
    assign channel_over  = channel_int == 5'(CHANNEL_INT_MAX) && channel_frac != 16'd0;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            go           <= 1'b0;
            fill         <= 1'b0;
            bad_value    <= 1'b0;
            channel_int  <= 5'(CHANNEL_INT_DEFAULT);
            channel_frac <= 16'd0;
            channel_word <= word_t'(CHANNEL_INT_DEFAULT) << 16;
            trim_target  <= 16'(TRIM_TARGET_DEFAULT);
            kv_min       <= 16'(KV_MIN_DEFAULT);
            search_tap   <= 4'(MIDDLE_TAP);
            table_index  <= 5'd0;
            clear_centres <= 1'b0;
        end else begin
            go        <= 1'b0;
            fill      <= 1'b0;
            bad_value <= 1'b0;

            if (write_control) begin
                if (bus_wdata[15:2] != 14'd0) begin
                    bad_value <= 1'b1;
                end else if (bus_wdata[0] && channel_over) begin
                    bad_value <= 1'b1;
                    fill      <= bus_wdata[1];
                end else begin
                    go           <= bus_wdata[0];
                    fill         <= bus_wdata[1];
                    if (bus_wdata[0]) channel_word <= {channel_int, channel_frac};
                end
            end

            if (write_int) begin
                if (bus_wdata < 16'(CHANNEL_INT_MIN) || bus_wdata > 16'(CHANNEL_INT_MAX))
                    bad_value <= 1'b1;
                else
                    channel_int <= bus_wdata[4:0];
            end

            if (write_frac) channel_frac <= bus_wdata;

            if (write_target) begin
                if (bus_wdata == 16'd0) bad_value <= 1'b1;
                else                    trim_target <= bus_wdata;
            end

            if (write_kv_min) begin
                if (bus_wdata == 16'd0) bad_value <= 1'b1;
                else                    kv_min <= bus_wdata;
            end

            if (write_tap) begin
                if (bus_wdata > 16'(TAPS - 1)) bad_value <= 1'b1;
                else                           search_tap <= bus_wdata[3:0];
            end

            clear_centres <= write_tap && bus_wdata <= 16'(TAPS - 1);

            if (write_index) begin
                if (bus_wdata > 16'(BANDS - 1)) bad_value <= 1'b1;
                else                            table_index <= bus_wdata[4:0];
            end

            if (write_other) bad_value <= 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Status
    // ------------------------------------------------------------------------
    // Bits 4 to 14 hold their event until a one is written to them.

    logic [15:0] events;

    assign events = {1'b0,
                     event_lock_timeout, event_lock_lost, event_fallback, event_divider_stall,
                     event_modulus, bad_value, event_unreachable, event_cal_small,
                     event_cal_sign, event_fill_done, event_lock,
                     4'd0};

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n)          status_sticky <= 16'd0;
        else if (write_status) status_sticky <= (status_sticky & ~bus_wdata) | events;
        else                   status_sticky <= status_sticky | events;
    end

    assign irq = |status_sticky;

    // ------------------------------------------------------------------------
    // Register reads
    // ------------------------------------------------------------------------
    // Read data follows the address by one reference cycle.

    logic [15:0] read_mux;
    logic        table_valid, table_centre_valid;
    count_t      table_centre, table_low, table_middle, table_high;

    assign table_valid        = lookup_entry.valid;
    assign table_centre_valid = lookup_entry.centre_valid;
    assign table_centre       = lookup_entry.centre;
    assign table_low          = lookup_entry.low;
    assign table_middle       = lookup_entry.middle;
    assign table_high         = lookup_entry.high;

    always_comb begin
        case (bus_addr)
            ADDR_CHANNEL_INT:  read_mux = {11'd0, channel_int};
            ADDR_CHANNEL_FRAC: read_mux = channel_frac;
            ADDR_STATUS:       read_mux = status_sticky | {12'd0, failed, filling, busy, locked};
            ADDR_STATE:        read_mux = {12'd0, state_code};
            ADDR_CODE:         read_mux = {3'd0, tap, trim, band};
            ADDR_TRIM_TARGET:  read_mux = trim_target;
            ADDR_KV_MIN:       read_mux = kv_min;
            ADDR_SEARCH_TAP:   read_mux = {12'd0, search_tap};
            ADDR_TABLE_INDEX:  read_mux = {11'd0, table_index};
            ADDR_TABLE_CODE:   read_mux = {table_valid, table_centre_valid, 14'd0};
            ADDR_TABLE_CENTRE: read_mux = {4'd0, table_centre};
            ADDR_TABLE_LOW:    read_mux = {4'd0, table_low};
            ADDR_TABLE_MIDDLE: read_mux = {4'd0, table_middle};
            ADDR_TABLE_HIGH:   read_mux = {4'd0, table_high};
            ADDR_LAST_COUNT:   read_mux = {4'd0, count};
            default:           read_mux = 16'd0;
        endcase
    end

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) bus_rdata <= 16'd0;
        else          bus_rdata <= read_mux;
    end

endmodule
