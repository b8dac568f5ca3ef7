// ------------------------------------------------------------------
// tdc_ctrl_tb.sv  Self-checking testbench for tdc_ctrl
// ------------------------------------------------------------------
`timescale 1ns/1ps

module tdc_ctrl_tb;

    localparam real PERIOD = 5.0;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        en;
    logic [23:0] q;
    logic [3:0]  code;
    logic        neg;
    logic [3:0]  code_q;
    logic        neg_q;
    logic        valid;

    int passed = 0;
    int failed = 0;

    tdc_ctrl dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (en),
        .q      (q),
        .code   (code),
        .neg    (neg),
        .code_q (code_q),
        .neg_q  (neg_q),
        .valid  (valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------
    // Grid patterns
    // ------------------------------------------------------------------

    function automatic int threshold(int i, int j);
        return 4 * i - 3 * j + 1;
    endfunction

    // Every arbiter decided for an interval of dt LSB
    function automatic logic [23:0] grid_at(real dt);
        logic [23:0] grid;
        for (int i = 0; i < 6; i++)
            for (int j = 0; j < 4; j++)
                grid[4 * i + j] = dt > threshold(i, j);
        return grid;
    endfunction

    // Thermometer bits placed at their grid positions, other arbiters
    // set from fill (unused ones included) and the sign arbiter from positive
    function automatic logic [23:0] grid_from_therm(logic [15:1] therm,
                                                    logic positive,
                                                    logic [23:0] fill);
        logic [23:0] grid;
        int          k;
        grid = fill;
        for (int i = 0; i < 6; i++)
            for (int j = 0; j < 4; j++) begin
                k = threshold(i, j);
                if (k >= 1 && k <= 15)
                    grid[4 * i + j] = therm[k];
            end
        grid[4 * 2 + 3] = positive;
        return grid;
    endfunction

    function automatic logic [15:1] clean_therm(int value);
        logic [15:1] therm;
        for (int k = 1; k <= 15; k++)
            therm[k] = k <= value;
        return therm;
    endfunction

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------

    task automatic check(string name, logic [3:0] got, logic [3:0] expected);
        if (got === expected) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: got %b, expected %b at %0.1f ns", name, got,
                     expected, $realtime);
        end
    endtask

    task automatic check_known(string name);
        // Icarus 13 takes the wrong branch on if (!$isunknown(...)), so the
        // XOR reduction is used instead. Any x or z bit makes it x.
        if ((^{code, neg, code_q, neg_q, valid}) !== 1'bx) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: unknown output code=%b neg=%b code_q=%b neg_q=%b valid=%b at %0.1f ns",
                     name, code, neg, code_q, neg_q, valid, $realtime);
        end
    endtask

    task automatic check_bubble(string name, logic [15:1] therm, int expected);
        q = grid_from_therm(therm, 1'b1, 24'h0);
        #0.1;
        check(name, code, 4'(expected));
    endtask

    // Drive the grid as the arbiters would settle after the edge that
    // opens the next period, with en set for that period
    task automatic convert(logic enable, logic [23:0] grid);
        en = enable;
        @(posedge clk);
        #0.8 q = grid;
    endtask

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------

    initial begin
        logic [23:0] fill;

        // Reset
        rst_n = 1'b0;
        en    = 1'b0;
        q     = 24'h0;
        #0.1;
        check_known("in reset");
        check("valid in reset", 4'(valid), 4'd0);
        check("code_q in reset", code_q, 4'd0);
        repeat (2) @(posedge clk);
        #1 rst_n = 1'b1;
        #0.1;
        check_known("after reset");

        // Clean thermometer codes, unused arbiters both ways
        for (int value = 0; value <= 15; value++) begin
            for (int pass = 0; pass < 2; pass++) begin
                fill = pass ? 24'hffffff : 24'h0;
                q = grid_from_therm(clean_therm(value), 1'b1, fill);
                #0.1;
                check($sformatf("clean %0d fill %0d", value, pass), code, 4'(value));
            end
        end

        // Whole grid from an interval, half an LSB off each threshold
        for (int step = -8; step <= 36; step++) begin
            real dt;
            int  expected;
            dt       = step / 2.0 + 0.25;
            expected = dt <= 1.0 ? 0 : dt > 15.0 ? 15 : $ceil(dt) - 1;
            q        = grid_at(dt);
            #0.1;
            check($sformatf("interval %0.2f code", dt), code, 4'(expected));
            check($sformatf("interval %0.2f neg", dt), 4'(neg), 4'(dt <= 0.0));
        end

        // One bubble
        check_bubble("T1-T6 T8", 15'b000_0000_1011_1111, 7);
        check_bubble("T2-T5", 15'b000_0000_0001_1110, 5);
        check_bubble("T1-T12 T14-T15", 15'b110_1111_1111_1111, 15);
        check_bubble("T15 alone", 15'b100_0000_0000_0000, 0);
        check_bubble("T1-T9 T11", 15'b000_0101_1111_1111, 10);
        check_bubble("T1-T3 T5-T6", 15'b000_0000_0011_0111, 6);
        check_bubble("T1-T5 T8", 15'b000_0000_1001_1111, 5);

        // Two bubbles
        check_bubble("T1-T3 T5-T9 T11", 15'b000_0101_1111_0111, 10);
        check_bubble("T2-T7 T9", 15'b000_0001_0111_1110, 8);
        check_bubble("T2-T4 T6", 15'b000_0000_0010_1110, 5);

        // Sign arbiter alone
        q = grid_from_therm(clean_therm(0), 1'b0, 24'h0);
        #0.1;
        check("neg set", 4'(neg), 4'd1);
        check("neg code", code, 4'd0);
        q = grid_from_therm(clean_therm(0), 1'b1, 24'h0);
        #0.1;
        check("neg clear", 4'(neg), 4'd0);

        // valid stays low until a whole period with en has closed
        q = grid_at(2.5);
        @(posedge clk);
        #0.1;
        check("valid before en", 4'(valid), 4'd0);
        convert(1'b1, grid_at(5.5));
        #0.1;
        check("valid in first period", 4'(valid), 4'd0);
        convert(1'b1, grid_at(-1.5));
        #0.1;
        check("valid first", 4'(valid), 4'd1);
        check("code_q first", code_q, 4'd5);
        check("neg_q first", 4'(neg_q), 4'd0);

        // A period without START runs with en low while Q holds
        convert(1'b0, grid_at(-1.5));
        #0.1;
        check("valid second", 4'(valid), 4'd1);
        check("code_q second", code_q, 4'd0);
        check("neg_q second", 4'(neg_q), 4'd1);
        convert(1'b1, grid_at(12.5));
        #0.1;
        check("valid without START", 4'(valid), 4'd0);
        convert(1'b1, grid_at(16.0));
        #0.1;
        check("valid after gap", 4'(valid), 4'd1);
        check("code_q after gap", code_q, 4'd12);

        // Reset in the middle of a period opened with en
        #1 rst_n = 1'b0;
        #0.1;
        check_known("reset mid-run");
        check("valid reset mid-run", 4'(valid), 4'd0);
        check("code_q reset mid-run", code_q, 4'd0);
        check("neg_q reset mid-run", 4'(neg_q), 4'd0);
        #0.5 rst_n = 1'b1;
        @(posedge clk);
        #0.1;
        check("valid after interrupted period", 4'(valid), 4'd0);
        check_known("first edge after reset");
        convert(1'b1, grid_at(3.5));
        #0.1;
        check("valid period after reset", 4'(valid), 4'd1);
        check("code_q period after reset", code_q, 4'd15);
        en = 1'b0;
        @(posedge clk);
        #0.1;
        check("code_q last", code_q, 4'd3);
        check_known("end");

        if (failed != 0)
            $fatal(1, "tdc_ctrl_tb failed");
        $finish(0);
    end

    // Summary printed last, also after $fatal
    final $display("%0d passed, %0d failed", passed, failed);

endmodule
