// ============================================================================
// reset_tb.sv               unknown outputs of the logic after reset
// ============================================================================

`timescale 1ps / 1ps

module reset_tb;

    localparam int REF_PERIOD  = 4000;
    localparam int CNT8_PERIOD = 1300;
    localparam int DIV_PERIOD  = 5200;
    localparam int RUN_CYCLES  = 3000;
    localparam int OUTPUT_BITS = 16 + 5 + 4 + 4 + 8 + 5 + 1 + 3;

    // ------------------------------------------------------------------------
    // Design under test
    // ------------------------------------------------------------------------

    logic        ref_clk   = 1'b0;
    logic        rst_n     = 1'b1;
    logic        cnt8      = 1'b0;
    logic        div_clk   = 1'b0;
    logic [5:0]  bus_addr  = 6'd0;
    logic [15:0] bus_wdata = 16'd0;
    logic        bus_we    = 1'b0;
    logic [15:0] bus_rdata;
    logic [4:0]  band, p;
    logic [3:0]  trim, tap;
    logic        preset, pump_en, pfd_rst, div_rst, count_mode, ext, bias_en, locked, irq;

    pll_ctrl dut (.*);

    always #(REF_PERIOD / 2)  ref_clk = ~ref_clk;
    always #(CNT8_PERIOD / 2) cnt8    = ~cnt8;
    always #(DIV_PERIOD / 2)  div_clk = ~div_clk;

    // ------------------------------------------------------------------------
    // Unknown bits
    // ------------------------------------------------------------------------
    // Icarus reports a concatenation of known bits as unknown, so every bit
    // is tested on its own. A bit counts once, however often it is unknown.

    logic [OUTPUT_BITS-1:0] outputs, seen_unknown;
    bit                     watching = 1'b0;

    assign outputs = {bus_rdata, band, trim, tap, preset, pump_en, pfd_rst, div_rst,
                      count_mode, ext, bias_en, locked, p, irq, 3'b000};

    initial seen_unknown = '0;

    task automatic sample();
        for (int i = 0; i < OUTPUT_BITS; i++)
            if ($isunknown(outputs[i])) seen_unknown[i] = 1'b1;
    endtask

    always @(outputs) if (watching) begin
        #1;
        sample();
    end

    always @(negedge ref_clk) if (watching) sample();

    // ------------------------------------------------------------------------
    // Bus
    // ------------------------------------------------------------------------

    task automatic write(input logic [5:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        bus_addr  = address;
        bus_wdata = data;
        bus_we    = 1'b1;
        @(negedge ref_clk);
        bus_we    = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    int unknown_count;

    initial begin
        // Unknown state first, then an assertion between clock edges
        repeat (3) @(posedge ref_clk);
        #(REF_PERIOD / 4);
        rst_n = 1'b0;
        #1;
        watching = 1'b1;
        sample();

        repeat (8) @(posedge ref_clk);
        #(REF_PERIOD / 4);
        rst_n = 1'b1;

        // Start the sequence and read every address while it runs
        repeat (8) @(posedge ref_clk);
        write(6'h01, 16'd25);
        write(6'h00, 16'h0001);
        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            @(negedge ref_clk);
            bus_addr = 6'(cycle);
        end

        unknown_count = 0;
        for (int i = 0; i < OUTPUT_BITS; i++) unknown_count += int'(seen_unknown[i]);
        $display("reset_unknown = %0d", unknown_count);
        if (unknown_count != 0) $display("reset_tb unknown bits %b", seen_unknown);
        $finish;
    end

endmodule
