// ============================================================================
// mash11_tb.sv              self-checking test of the MASH 1-1 modulator
// ============================================================================

`timescale 1ps / 1ps

module mash11_tb;

    localparam int     PERIOD      = 4000;
    localparam longint MODULO      = 65536;
    localparam int     CYCLES      = 65536;
    localparam int     CASES       = 14;
    localparam int     CYCLE_LIMIT = CASES * (CYCLES + 16) + 64;
    localparam int     SHOWN       = 10;

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    int case_n_int [CASES] = '{20, 20, 20, 20, 20, 20, 30, 30, 30, 30, 30, 30, 21, 27};
    int case_frac  [CASES] = '{0, 1, 65535, 32768, 12345, 52429,
                               0, 1, 65535, 32768, 12345, 52429, 40961, 3};

    // ------------------------------------------------------------------------
    // Design under test
    // ------------------------------------------------------------------------

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic [4:0]  n_int = 5'd0;
    logic [15:0] frac  = 16'd0;
    logic [4:0]  p;
    logic        ext;

    mash11 dut (
        .clk   (clk),
        .rst_n (rst_n),
        .n_int (n_int),
        .frac  (frac),
        .p     (p),
        .ext   (ext)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Error log
    // ------------------------------------------------------------------------

    int errors     = 0;
    int checked    = 0;
    bit reset_seen = 1'b0;

    task automatic fail(input string message);
        errors++;
        if (errors <= SHOWN) $display("mash11_tb error at %0t ps: %s", $time, message);
    endtask

    // ------------------------------------------------------------------------
    // Watchdogs
    // ------------------------------------------------------------------------
    // Outputs are watched on every change as well as once a cycle, so that a
    // glitch to an unknown value between samples is still caught.

    int edges = 0;

    always @(posedge clk) begin
        edges++;
        if (edges > CYCLE_LIMIT) begin
            $display("mash11_tb FAIL: no result after %0d clock cycles", edges);
            $fatal(1, "cycle limit reached");
        end
    end

    always @(p or ext) begin
        if (reset_seen && unknown(p, ext)) fail($sformatf("unknown output, p %b ext %b", p, ext));
    end

    // ------------------------------------------------------------------------
    // Modulus decoding
    // ------------------------------------------------------------------------
    // Icarus 13 reports a concatenation of known bits as unknown, so each
    // output is tested on its own.

    function automatic bit unknown(input logic [4:0] p_bits, input logic ext_bit);
        return $isunknown(p_bits) || $isunknown(ext_bit);
    endfunction

    function automatic int decode(input logic [4:0] p_bits, input logic ext_bit);
        if (unknown(p_bits, ext_bit)) return -100;
        if (ext_bit) return 32 + int'(p_bits);
        if (p_bits[4]) return -200;
        return 16 + int'(p_bits);
    endfunction

    task automatic expect_count_mode(input string when_seen);
        if (ext !== 1'b1 || p !== 5'd0)
            fail($sformatf("%s, p %b ext %b instead of count mode", when_seen, p, ext));
    endtask

    // ------------------------------------------------------------------------
    // Reference modulator
    // ------------------------------------------------------------------------
    // The reference works on unbounded sums rather than 16-bit registers. The
    // first-stage carry of cycle n is floor((n+1)F/M) - floor(nF/M), and the
    // second stage carries whenever the running sum of the first-stage
    // residues passes a multiple of M.

    longint first_sum, residue_sum;
    int     carry2_before;

    task automatic reference_reset();
        first_sum     = 0;
        residue_sum   = 0;
        carry2_before = 0;
    endtask

    function automatic int reference_step(input longint f);
        longint next_first, next_residue;
        int     carry1, carry2, step;

        next_first   = first_sum + f;
        carry1       = int'(next_first / MODULO - first_sum / MODULO);
        next_residue = residue_sum + next_first % MODULO;
        carry2       = int'(next_residue / MODULO - residue_sum / MODULO);
        step         = carry1 + carry2 - carry2_before;

        first_sum     = next_first;
        residue_sum   = next_residue;
        carry2_before = carry2;
        return step;
    endfunction

    // ------------------------------------------------------------------------
    // One case
    // ------------------------------------------------------------------------

    task automatic run_case(input int index);
        int     n_value, f_value, modulus, expected, step, low, high;
        longint step_sum;

        n_value = case_n_int[index];
        f_value = case_frac[index];

        // Asynchronous assertion, a quarter period after the edge
        @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        reset_seen = 1'b1;
        expect_count_mode("reset asserted without a clock edge");

        n_int = n_value[4:0];
        frac  = f_value[15:0];

        repeat (3) begin
            @(negedge clk);
            expect_count_mode("reset held");
        end

        // Release away from the edge. The first sample comes before the
        // next edge and two more cover the synchroniser.
        @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;
        repeat (3) begin
            @(negedge clk);
            expect_count_mode("reset synchroniser");
        end

        // Modulated cycles
        reference_reset();
        step_sum = 0;
        low      = 99;
        high     = -99;

        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(negedge clk);
            expected = n_value + reference_step(f_value);
            modulus  = decode(p, ext);
            step     = modulus - n_value;
            checked++;

            if (modulus < 0)
                fail($sformatf("n_int %0d frac %0d cycle %0d, p %b ext %b is no legal code",
                               n_value, f_value, cycle, p, ext));
            else if (modulus != expected)
                fail($sformatf("n_int %0d frac %0d cycle %0d, N %0d against reference %0d",
                               n_value, f_value, cycle, modulus, expected));

            if (step < -1 || step > 2)
                fail($sformatf("n_int %0d frac %0d cycle %0d, d %0d outside -1..+2",
                               n_value, f_value, cycle, step));

            step_sum += step;
            if (step < low)  low  = step;
            if (step > high) high = step;
        end

        if (step_sum != f_value)
            fail($sformatf("n_int %0d frac %0d, sum of d over %0d cycles is %0d",
                           n_value, f_value, CYCLES, step_sum));

        $display("mash11_tb case n_int %2d  frac %5d  sum of d %5d  d from %2d to %2d",
                 n_value, f_value, step_sum, low, high);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        for (int index = 0; index < CASES; index++) run_case(index);

        if (errors == 0 && checked == CASES * CYCLES) begin
            $display("mash11_tb PASS: %0d cases, %0d cycles checked", CASES, checked);
            $finish;
        end

        $display("mash11_tb FAIL: %0d errors, %0d of %0d cycles checked", errors, checked, CASES * CYCLES);
        $fatal(1, "mash11_tb failed");
    end

endmodule
