// ============================================================================
// pll_seq.sv                start-up, channel change and table fill sequencer
// ============================================================================

`timescale 1ps / 1ps

module pll_seq
    import pll_pkg::*;
(
    input  logic        clk,
    input  logic        reset_n,

    // Commands and settings
    input  logic        go,
    input  logic        fill,
    input  word_t       channel_word,
    input  logic [3:0]  search_tap,

    // Frequency counter
    output logic        counter_clear,
    output logic        counter_window,
    output logic        counter_capture,
    input  count_t      count,

    // Band search
    output word_t       target_word,
    output logic        search_start,
    output logic        search_result,
    input  logic [4:0]  search_trial_band,
    input  logic        search_done,
    input  logic [4:0]  search_band,
    input  count_t      search_band_count,

    // Calibration
    output logic        cal_start,
    output count_t      cal_low,
    output count_t      cal_middle,
    output count_t      cal_high,
    output count_t      cal_centre,
    output logic [3:0]  cal_tap,
    input  logic        cal_done,
    input  logic        cal_fail_sign,
    input  logic        cal_fail_small,
    input  logic [3:0]  cal_trim,

    // Code table
    output logic        table_write,
    output logic        table_invalidate,
    output logic [4:0]  table_band,
    output entry_t      table_entry,
    output logic        centre_write,
    output logic [4:0]  centre_band,
    output count_t      centre_count,
    output logic [4:0]  lookup_band,
    /* verilator lint_off UNUSEDSIGNAL */
    input  entry_t      lookup_entry,      // its centre valid bit is read from centre_valid
    /* verilator lint_on UNUSEDSIGNAL */
    input  centres_t    centres,
    input  logic [BANDS-1:0] centre_valid,

    // Lock detector and modulator
    output logic        detect_enable,
    input  logic        detect_locked,
    input  logic        detect_slip,
    input  logic [3:0]  div_edges,
    input  logic [4:0]  modulus_p,
    input  logic        modulus_ext,
    output logic        modulator_run,
    output word_t       modulator_word,

    // Loop controls
    output logic [4:0]  band,
    output logic [3:0]  trim,
    output logic [3:0]  tap,
    output logic        preset,
    output logic        pump_en,
    output logic        pfd_rst,
    output logic        div_rst,
    output logic        count_mode,
    output logic        bias_en,
    output logic        locked,

    // Status
    output logic        busy,
    output logic        filling,
    output logic        failed,
    output logic [3:0]  state_code,
    output logic        event_lock,
    output logic        event_fill_done,
    output logic        event_cal_sign,
    output logic        event_cal_small,
    output logic        event_unreachable,
    output logic        event_modulus,
    output logic        event_divider_stall,
    output logic        event_fallback,
    output logic        event_lock_lost,
    output logic        event_lock_timeout
);

    // ------------------------------------------------------------------------
    // States
    // ------------------------------------------------------------------------

    typedef enum logic [3:0] {
        IDLE          = 4'd0,
        BIAS_WAIT     = 4'd1,
        LOOKUP        = 4'd2,
        SEARCH_PRESET = 4'd3,
        SEARCH        = 4'd4,
        FILL_CENTRE   = 4'd5,
        KV_COUNT      = 4'd6,
        CALIBRATE     = 4'd7,
        FINAL_PRESET  = 4'd8,
        ACQUIRE       = 4'd9,
        LOCKED        = 4'd10,
        FAILED        = 4'd11
    } state_t;

    typedef enum logic [2:0] {
        MEASURE_IDLE   = 3'd0,
        MEASURE_SETTLE = 3'd1,
        MEASURE_WINDOW = 3'd2,
        MEASURE_DRAIN  = 3'd3,
        MEASURE_RESULT = 3'd4
    } measure_t;

    state_t   state;
    measure_t measure;

    // ------------------------------------------------------------------------
    // Predicted lock voltage of the held Kv counts
    // ------------------------------------------------------------------------

    word_t active_word;
    logic  predicted_in_window;

    assign target_word         = active_word;
    assign predicted_in_window = tap_in_window(cal_low, cal_middle, cal_high, active_word);
    assign cal_tap             = nearest_tap(cal_low, cal_middle, cal_high, active_word);

    // ------------------------------------------------------------------------
    // Table lookup
    // ------------------------------------------------------------------------
    // A stored band is used only where the search would choose it: the two
    // valid centre counts that bracket the channel are split as the search
    // splits them. Past band 0 or band 31 that band and its one neighbour
    // must be valid. Stale counts may bracket the channel more than once, and
    // the lowest bracket is taken; a relock that then fails falls back to the
    // search.

    function automatic logic [5:0] bracket(input centres_t counts, input logic [BANDS-1:0] valid,
                                           input word_t word);
        logic       found;
        logic [4:0] choice;
        found  = 1'b0;
        choice = 5'd0;

        if (valid[0] && valid[1] && 32'(word) > search_scaled(counts[0])) begin
            found = 1'b1;
        end else begin
            for (int k = BANDS - 2; k >= 0; k--) begin
                if (valid[k] && valid[k + 1] && search_scaled(counts[k]) >= 32'(word) &&
                    32'(word) > search_scaled(counts[k + 1])) begin
                    found  = 1'b1;
                    choice = keep_faster(counts[k], counts[k + 1], word) ? 5'(k) : 5'(k + 1);
                end
            end
            if (!found && valid[BANDS - 2] && valid[BANDS - 1] &&
                search_scaled(counts[BANDS - 1]) >= 32'(word)) begin
                found  = 1'b1;
                choice = 5'(BANDS - 1);
            end
        end
        return {found, choice};
    endfunction

    logic       bracket_found;
    logic [4:0] bracket_band;

    assign {bracket_found, bracket_band} = bracket(centres, centre_valid, active_word);

    // ------------------------------------------------------------------------
    // Modulus held at release
    // ------------------------------------------------------------------------
    // The divider is held during the last preset cycles, so p and ext are
    // static when they are checked against the channel.

    logic [5:0] held_modulus;
    logic [5:0] channel_int;
    logic       modulus_right;

    assign held_modulus  = modulus_ext ? 6'd32 + {1'b0, modulus_p} : 6'd16 + {2'b0, modulus_p[3:0]};
    assign channel_int   = {1'b0, active_word[20:16]};
    assign modulus_right = (modulus_ext || !modulus_p[4]) &&
                           (active_word[15:0] == 16'd0 ? held_modulus == channel_int
                                                       : held_modulus + 6'd1 >= channel_int &&
                                                         held_modulus <= channel_int + 6'd2);

    // ------------------------------------------------------------------------
    // Handshakes to the submodules
    // ------------------------------------------------------------------------

    logic [7:0]  measure_cycle, settle_length, window_length;
    logic [7:0]  cycle;
    logic [10:0] acquire_cycle;
    logic [3:0]  edges_start;
    logic        lead_started, lead_done;
    logic [6:0]  lead_wait;
    logic        fill_mode, from_table, channel_active, go_pending, fill_pending;
    logic [4:0]  fill_band, lookup_choice;
    logic        lookup_step, lookup_found;
    logic        measure_result;

    assign measure_result  = measure == MEASURE_RESULT;
    assign counter_capture = measure == MEASURE_DRAIN && measure_cycle == 8'(COUNT_DRAIN_CYCLES - 3);
    assign search_result   = state == SEARCH && measure_result;
    assign lookup_band     = lookup_choice;

    assign busy       = !(state == IDLE || state == LOCKED || state == FAILED);
    assign filling    = fill_mode && busy;
    assign failed     = state == FAILED;
    assign state_code = state;

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    task automatic park();
        preset         <= 1'b1;
        tap            <= search_tap;
        pump_en        <= 1'b0;
        pfd_rst        <= 1'b1;
        div_rst        <= 1'b0;
        modulator_run  <= 1'b0;
        count_mode     <= 1'b1;
        detect_enable  <= 1'b0;
        locked         <= 1'b0;
    endtask

    task automatic begin_measure(input logic [7:0] settle, input logic [7:0] window);
        measure       <= MEASURE_SETTLE;
        measure_cycle <= 8'd0;
        settle_length <= settle;
        window_length <= window;
        counter_clear <= 1'b1;
    endtask

    task automatic begin_search();
        state      <= SEARCH_PRESET;
        cycle      <= 8'd0;
        from_table <= 1'b0;
        band       <= 5'd16;
        park();
    endtask

    task automatic begin_change();
        state       <= LOOKUP;
        lookup_step <= 1'b0;
        fill_mode   <= 1'b0;
        locked      <= 1'b0;
    endtask

    task automatic fall_back(input logic [4:0] stale);
        event_fallback   <= 1'b1;
        table_invalidate <= 1'b1;
        table_band       <= stale;
        begin_search();
    endtask

    task automatic begin_fill();
        state      <= FILL_CENTRE;
        fill_mode  <= 1'b1;
        from_table <= 1'b0;
        fill_band <= 5'd0;
        band      <= 5'd0;
        park();
        begin_measure(8'(KV_SETTLE_CYCLES), 8'(SEARCH_COUNT_CYCLES));
    endtask

    task automatic serve_commands();
        if (fill_pending || go_pending) begin
            if (!bias_en) begin
                bias_en <= 1'b1;
                state   <= BIAS_WAIT;
                cycle   <= 8'd0;
                park();
            end else if (fill_pending) begin
                fill_pending <= 1'b0;
                begin_fill();
            end else begin
                go_pending     <= 1'b0;
                active_word    <= channel_word;
                channel_active <= 1'b1;
                begin_change();
            end
        end
    endtask

    task automatic stop();
        state <= FAILED;
        park();
    endtask

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state            <= IDLE;
            measure          <= MEASURE_IDLE;
            measure_cycle    <= 8'd0;
            settle_length    <= 8'd0;
            window_length    <= 8'd0;
            counter_clear    <= 1'b1;
            counter_window   <= 1'b0;
            cycle            <= 8'd0;
            acquire_cycle    <= 11'd0;
            edges_start      <= 4'd0;
            lead_started     <= 1'b0;
            lead_done        <= 1'b0;
            lead_wait        <= 7'd0;
            fill_mode        <= 1'b0;
            from_table       <= 1'b0;
            channel_active   <= 1'b0;
            go_pending       <= 1'b0;
            fill_pending     <= 1'b0;
            fill_band        <= 5'd0;
            active_word      <= word_t'(CHANNEL_INT_DEFAULT) << 16;
            lookup_step      <= 1'b0;
            lookup_choice    <= 5'd0;
            lookup_found     <= 1'b0;
            cal_low          <= '0;
            cal_middle       <= '0;
            cal_high         <= '0;
            cal_centre       <= '0;
            cal_start        <= 1'b0;
            search_start     <= 1'b0;
            table_write      <= 1'b0;
            table_invalidate <= 1'b0;
            table_band       <= 5'd0;
            table_entry      <= '0;
            centre_write     <= 1'b0;
            centre_band      <= 5'd0;
            centre_count     <= '0;
            modulator_word   <= word_t'(CHANNEL_INT_DEFAULT) << 16;
            band             <= 5'd16;
            trim             <= 4'd8;
            tap              <= 4'(MIDDLE_TAP);
            preset           <= 1'b1;
            pump_en          <= 1'b0;
            pfd_rst          <= 1'b1;
            div_rst          <= 1'b0;
            count_mode       <= 1'b1;
            modulator_run    <= 1'b0;
            detect_enable    <= 1'b0;
            bias_en          <= 1'b0;
            locked           <= 1'b0;
            event_lock          <= 1'b0;
            event_fill_done     <= 1'b0;
            event_cal_sign      <= 1'b0;
            event_cal_small     <= 1'b0;
            event_unreachable   <= 1'b0;
            event_modulus       <= 1'b0;
            event_divider_stall <= 1'b0;
            event_fallback      <= 1'b0;
            event_lock_lost     <= 1'b0;
            event_lock_timeout  <= 1'b0;
        end else begin
            cal_start           <= 1'b0;
            search_start        <= 1'b0;
            table_write         <= 1'b0;
            table_invalidate    <= 1'b0;
            centre_write        <= 1'b0;
            event_lock          <= 1'b0;
            event_fill_done     <= 1'b0;
            event_cal_sign      <= 1'b0;
            event_cal_small     <= 1'b0;
            event_unreachable   <= 1'b0;
            event_modulus       <= 1'b0;
            event_divider_stall <= 1'b0;
            event_fallback      <= 1'b0;
            event_lock_lost     <= 1'b0;
            event_lock_timeout  <= 1'b0;

            if (go)   go_pending   <= 1'b1;
            if (fill) fill_pending <= 1'b1;

            // Count window
            case (measure)
                MEASURE_SETTLE: begin
                    measure_cycle <= measure_cycle + 8'd1;
                    if (measure_cycle == settle_length - 8'd1) begin
                        measure        <= MEASURE_WINDOW;
                        measure_cycle  <= 8'd0;
                        counter_clear  <= 1'b0;
                        counter_window <= 1'b1;
                    end
                end
                MEASURE_WINDOW: begin
                    measure_cycle <= measure_cycle + 8'd1;
                    if (measure_cycle == window_length - 8'd1) begin
                        measure        <= MEASURE_DRAIN;
                        measure_cycle  <= 8'd0;
                        counter_window <= 1'b0;
                    end
                end
                MEASURE_DRAIN: begin
                    measure_cycle <= measure_cycle + 8'd1;
                    if (counter_capture) begin
                        measure       <= MEASURE_RESULT;
                        counter_clear <= 1'b1;
                    end
                end
                MEASURE_RESULT: measure <= MEASURE_IDLE;
                default:        measure <= MEASURE_IDLE;
            endcase

            // Sequence
            case (state)
                IDLE, FAILED: serve_commands();

                BIAS_WAIT: begin
                    cycle <= cycle + 8'd1;
                    if (cycle == 8'(BIAS_WAIT_CYCLES - 1)) begin
                        state <= IDLE;
                        cycle <= 8'd0;
                        serve_commands();
                    end
                end

                LOOKUP: begin
                    // Bracket, then the chosen entry
                    lookup_step <= 1'b1;
                    if (!lookup_step) begin
                        lookup_found  <= bracket_found;
                        lookup_choice <= bracket_band;
                    end else if (lookup_found && lookup_entry.valid) begin
                        from_table <= 1'b1;
                        cal_centre <= lookup_entry.centre;
                        cal_low    <= lookup_entry.low;
                        cal_middle <= lookup_entry.middle;
                        cal_high   <= lookup_entry.high;
                        cal_start  <= 1'b1;
                        state      <= CALIBRATE;
                    end else begin
                        begin_search();
                    end
                end

                SEARCH_PRESET: begin
                    cycle <= cycle + 8'd1;
                    if (cycle == 8'(PRESET_CYCLES - 1)) begin
                        state        <= SEARCH;
                        search_start <= 1'b1;
                    end
                end

                SEARCH: begin
                    // Every count that the search takes is stored
                    if (search_result) begin
                        centre_write <= 1'b1;
                        centre_band  <= band;
                        centre_count <= count;
                    end

                    if (measure == MEASURE_IDLE && !search_start && !search_result) begin
                        if (search_done) begin
                            band       <= search_band;
                            cal_centre <= search_band_count;
                            tap        <= 4'd0;
                            state      <= KV_COUNT;
                            begin_measure(8'(KV_SETTLE_CYCLES), 8'(KV_COUNT_CYCLES));
                        end else begin
                            band <= search_trial_band;
                            begin_measure(8'(SEARCH_SETTLE_CYCLES), 8'(SEARCH_COUNT_CYCLES));
                        end
                    end
                end

                FILL_CENTRE: begin
                    if (measure_result) begin
                        centre_write <= 1'b1;
                        centre_band  <= band;
                        centre_count <= count;
                        cal_centre   <= count;
                        tap          <= 4'd0;
                        state        <= KV_COUNT;
                    end
                end

                KV_COUNT: begin
                    // Taps 0, middle and top in turn
                    if (measure == MEASURE_IDLE) begin
                        begin_measure(8'(KV_SETTLE_CYCLES), 8'(KV_COUNT_CYCLES));
                    end
                    if (measure_result) begin
                        if (tap == 4'd0) begin
                            cal_low <= count;
                            tap     <= 4'(MIDDLE_TAP);
                        end else if (tap == 4'(MIDDLE_TAP)) begin
                            cal_middle <= count;
                            tap        <= 4'(TAPS - 1);
                        end else begin
                            cal_high  <= count;
                            cal_start <= 1'b1;
                            state     <= CALIBRATE;
                        end
                    end
                end

                CALIBRATE: begin
                    if (cal_done) begin
                        event_cal_sign  <= cal_fail_sign && !from_table;
                        event_cal_small <= cal_fail_small && !from_table;

                        if (!cal_fail_sign && !cal_fail_small && !from_table) begin
                            table_write        <= 1'b1;
                            table_band         <= band;
                            table_entry.valid  <= 1'b1;
                            table_entry.low    <= cal_low;
                            table_entry.middle <= cal_middle;
                            table_entry.high   <= cal_high;
                        end

                        if (fill_mode) begin
                            if (fill_band == 5'd31) begin
                                event_fill_done <= 1'b1;
                                fill_mode       <= 1'b0;
                                if (channel_active && !go_pending) begin
                                    begin_change();
                                end else begin
                                    state <= IDLE;
                                    park();
                                end
                            end else begin
                                fill_band <= fill_band + 5'd1;
                                band      <= fill_band + 5'd1;
                                tap       <= search_tap;
                                state     <= FILL_CENTRE;
                                begin_measure(8'(KV_SETTLE_CYCLES), 8'(SEARCH_COUNT_CYCLES));
                            end
                        end else if (from_table && (cal_fail_sign || cal_fail_small || !predicted_in_window)) begin
                            fall_back(lookup_choice);
                        end else if (cal_fail_sign || cal_fail_small) begin
                            stop();
                        end else if (!predicted_in_window) begin
                            event_unreachable <= 1'b1;
                            stop();
                        end else begin
                            // Preset to the predicted tap
                            if (from_table) band <= lookup_choice;
                            trim          <= cal_trim;
                            state         <= FINAL_PRESET;
                            cycle         <= 8'd0;
                            lead_started  <= 1'b0;
                            lead_done     <= 1'b0;
                            lead_wait     <= 7'd0;
                            park();
                            tap           <= cal_tap;
                        end
                    end
                end

                FINAL_PRESET: begin
                    // Modulator word and release, then the divider hold
                    if (cycle == 8'd0) modulator_word <= active_word;

                    if (cycle == 8'(MODULATOR_HOLD_CYCLES) && !lead_started) begin
                        lead_started  <= 1'b1;
                        modulator_run <= 1'b1;
                        count_mode    <= 1'b0;
                        edges_start   <= div_edges;
                    end

                    if (lead_started && div_edges - edges_start >= 4'(MODULATOR_LEAD_EDGES))
                        lead_done <= 1'b1;

                    if (cycle == 8'(PRESET_CYCLES - RESET_CYCLES - 1) && !lead_done) begin
                        lead_wait <= lead_wait + 7'd1;
                        if (lead_wait == 7'(MODULATOR_WAIT_LIMIT - 1)) begin
                            event_divider_stall <= 1'b1;
                            stop();
                        end
                    end else begin
                        cycle <= cycle + 8'd1;
                    end

                    if (cycle == 8'(PRESET_CYCLES - RESET_CYCLES - 1) && lead_done)
                        div_rst <= 1'b1;

                    if (cycle == 8'(PRESET_CYCLES - 1)) begin
                        // Aligned release of preset, PFD and divider
                        preset        <= 1'b0;
                        pfd_rst       <= 1'b0;
                        div_rst       <= 1'b0;
                        pump_en       <= 1'b1;
                        detect_enable <= 1'b1;
                        event_modulus <= !modulus_right;
                        acquire_cycle <= 11'd0;
                        state         <= ACQUIRE;
                    end
                end

                ACQUIRE: begin
                    acquire_cycle <= acquire_cycle + 11'd1;
                    if (detect_locked) begin
                        locked     <= 1'b1;
                        event_lock <= 1'b1;
                        state      <= LOCKED;
                    end else if (acquire_cycle == 11'(RELOCK_LIMIT_CYCLES - 1)) begin
                        if (from_table) begin
                            fall_back(band);
                        end else begin
                            event_lock_timeout <= 1'b1;
                            stop();
                        end
                    end else begin
                        serve_commands();
                    end
                end

                LOCKED: begin
                    if (detect_slip) begin
                        event_lock_lost <= 1'b1;
                        begin_change();
                    end else begin
                        serve_commands();
                    end
                end

                default: stop();
            endcase
        end
    end

endmodule
