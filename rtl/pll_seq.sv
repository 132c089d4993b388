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
    output count_t      cal_high,
    output count_t      cal_centre,
    input  logic        cal_done,
    input  logic        cal_fail_sign,
    input  logic        cal_fail_small,
    input  logic [3:0]  cal_trim,

    // Code table
    output logic        table_write,
    output logic        table_invalidate,
    output logic [4:0]  table_band,
    output entry_t      table_entry,
    output logic [4:0]  lookup_band,
    input  entry_t      lookup_entry,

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
        KV_LOW        = 4'd6,
        KV_HIGH       = 4'd7,
        CALIBRATE     = 4'd8,
        FINAL_PRESET  = 4'd9,
        ACQUIRE       = 4'd10,
        LOCKED        = 4'd11,
        FAILED        = 4'd12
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

    word_t      active_word;
    logic       predicted_in_window;
    logic [3:0] predicted_tap;

    assign target_word         = active_word;
    assign predicted_in_window = tap_in_window(cal_low, cal_high, active_word);
    assign predicted_tap       = nearest_tap(cal_low, cal_high, active_word);

    // ------------------------------------------------------------------------
    // Table lookup candidate
    // ------------------------------------------------------------------------
    // A stored band is a candidate only when the channel's predicted lock
    // voltage lies within taps 0 to 8. Of the candidates, the one whose centre
    // count is nearest the channel is kept.

    logic        lookup_candidate;
    logic [23:0] lookup_centre, lookup_distance, best_distance;
    logic [5:0]  lookup_index;
    logic [4:0]  best_band;
    logic        best_found;

    assign lookup_centre    = {lookup_entry.centre, 12'd0};
    assign lookup_distance  = lookup_centre >= {3'd0, active_word} ? lookup_centre - {3'd0, active_word}
                                                                   : {3'd0, active_word} - lookup_centre;
    assign lookup_candidate = lookup_entry.valid &&
                              tap_in_window(lookup_entry.low, lookup_entry.high, active_word);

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

    logic [7:0] measure_cycle, settle_length, window_length;
    logic [7:0] cycle;
    logic [10:0] acquire_cycle;
    logic [3:0] edges_start;
    logic       lead_started, lead_done;
    logic [6:0] lead_wait;
    logic       fill_mode, from_table, channel_active, go_pending, fill_pending;
    logic [4:0] fill_band;
    logic       measure_result, trim_ready;

    assign measure_result  = measure == MEASURE_RESULT;
    assign counter_capture = measure == MEASURE_DRAIN && measure_cycle == 8'(COUNT_DRAIN_CYCLES - 3);
    assign search_result   = state == SEARCH && measure_result;
    assign lookup_band     = state == LOOKUP && lookup_index == 6'd32 ? best_band : lookup_index[4:0];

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
        state         <= LOOKUP;
        lookup_index  <= 6'd0;
        best_found    <= 1'b0;
        best_distance <= '1;
        fill_mode     <= 1'b0;
        locked        <= 1'b0;
    endtask

    task automatic begin_fill();
        state     <= FILL_CENTRE;
        fill_mode <= 1'b1;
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
            trim_ready       <= 1'b0;
            active_word      <= word_t'(CHANNEL_INT_DEFAULT) << 16;
            lookup_index     <= 6'd0;
            best_band        <= 5'd0;
            best_found       <= 1'b0;
            best_distance    <= '1;
            cal_low          <= '0;
            cal_high         <= '0;
            cal_centre       <= '0;
            cal_start        <= 1'b0;
            search_start     <= 1'b0;
            table_write      <= 1'b0;
            table_invalidate <= 1'b0;
            table_band       <= 5'd0;
            table_entry      <= '0;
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
                    end
                end

                LOOKUP: begin
                    lookup_index <= lookup_index + 6'd1;
                    if (lookup_index < 6'd32) begin
                        if (lookup_candidate && lookup_distance < best_distance) begin
                            best_found    <= 1'b1;
                            best_band     <= lookup_index[4:0];
                            best_distance <= lookup_distance;
                        end
                    end else if (best_found) begin
                        from_table <= 1'b1;
                        band       <= best_band;
                        trim       <= lookup_entry.trim;
                        cal_low    <= lookup_entry.low;
                        cal_high   <= lookup_entry.high;
                        trim_ready <= 1'b1;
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
                    if (measure == MEASURE_IDLE && !search_start && !search_result) begin
                        if (search_done) begin
                            band       <= search_band;
                            cal_centre <= search_band_count;
                            tap        <= 4'd0;
                            state      <= KV_LOW;
                            begin_measure(8'(KV_SETTLE_CYCLES), 8'(KV_COUNT_CYCLES));
                        end else begin
                            band <= search_trial_band;
                            begin_measure(8'(SEARCH_SETTLE_CYCLES), 8'(SEARCH_COUNT_CYCLES));
                        end
                    end
                end

                FILL_CENTRE: begin
                    if (measure_result) begin
                        cal_centre <= count;
                        tap        <= 4'd0;
                        state      <= KV_LOW;
                    end
                end

                KV_LOW: begin
                    if (measure == MEASURE_IDLE) begin
                        begin_measure(8'(KV_SETTLE_CYCLES), 8'(KV_COUNT_CYCLES));
                    end
                    if (measure_result) begin
                        cal_low <= count;
                        tap     <= 4'(TAPS - 1);
                        state   <= KV_HIGH;
                    end
                end

                KV_HIGH: begin
                    if (measure == MEASURE_IDLE) begin
                        begin_measure(8'(KV_SETTLE_CYCLES), 8'(KV_COUNT_CYCLES));
                    end
                    if (measure_result) begin
                        cal_high   <= count;
                        trim_ready <= 1'b0;
                        cal_start  <= 1'b1;
                        state      <= CALIBRATE;
                    end
                end

                CALIBRATE: begin
                    if (trim_ready) begin
                        // Preset to the predicted tap
                        trim_ready <= 1'b0;
                        if (!predicted_in_window) begin
                            event_unreachable <= 1'b1;
                            stop();
                        end else begin
                            state         <= FINAL_PRESET;
                            cycle         <= 8'd0;
                            lead_started  <= 1'b0;
                            lead_done     <= 1'b0;
                            lead_wait     <= 7'd0;
                            park();
                            tap           <= predicted_tap;
                        end
                    end else if (cal_done) begin
                        event_cal_sign  <= cal_fail_sign;
                        event_cal_small <= cal_fail_small;

                        if (!cal_fail_sign && !cal_fail_small) begin
                            table_write        <= 1'b1;
                            table_band         <= band;
                            table_entry.valid  <= 1'b1;
                            table_entry.centre <= cal_centre;
                            table_entry.trim   <= cal_trim;
                            table_entry.low    <= cal_low;
                            table_entry.high   <= cal_high;
                            trim               <= cal_trim;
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
                        end else if (cal_fail_sign || cal_fail_small) begin
                            stop();
                        end else begin
                            trim_ready <= 1'b1;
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
                            event_fallback   <= 1'b1;
                            table_invalidate <= 1'b1;
                            table_band       <= band;
                            begin_search();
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
