// ------------------------------------------------------------------
// tdc_logic_tb.sv  Control logic around the timed core model
// ------------------------------------------------------------------
`timescale 1ns/1fs

module tdc_logic_tb;

    // ------------------------------------------------------------------
    // Period timing (ns)
    // ------------------------------------------------------------------

    localparam real EN_SETUP   = 0.1;
    localparam real START_AT   = 0.3;
    localparam real HIGH_TIME  = 2.4;
    localparam real FALL_AT    = 2.5;
    localparam real EARLY_READ = 0.1;
    localparam real LATE_READ  = 4.9;
    localparam real CLEAR_READ = 0.05;
    localparam real PS         = 1.0e-3;
    localparam real TIME_LIMIT = 20000.0;

    logic        clk   = 1'b0;
    logic        start = 1'b0;
    logic        stop  = 1'b0;
    logic        rst_n;
    logic        en    = 1'b0;
    logic [3:0]  trim;
    wire  [23:0] q;
    wire  [3:0]  code;
    wire         neg;
    wire  [3:0]  code_q;
    wire         neg_q;
    wire         valid;

    tdc_core_model core (
        .VDD   (1'b1),    .VSS   (1'b0),
        .CLK   (clk),     .START (start),   .STOP  (stop),
        .TRIM0 (trim[0]), .TRIM1 (trim[1]), .TRIM2 (trim[2]), .TRIM3 (trim[3]),
        .Q00 (q[0]),  .Q01 (q[1]),  .Q02 (q[2]),  .Q03 (q[3]),
        .Q10 (q[4]),  .Q11 (q[5]),  .Q12 (q[6]),  .Q13 (q[7]),
        .Q20 (q[8]),  .Q21 (q[9]),  .Q22 (q[10]), .Q23 (q[11]),
        .Q30 (q[12]), .Q31 (q[13]), .Q32 (q[14]), .Q33 (q[15]),
        .Q40 (q[16]), .Q41 (q[17]), .Q42 (q[18]), .Q43 (q[19]),
        .Q50 (q[20]), .Q51 (q[21]), .Q52 (q[22]), .Q53 (q[23])
    );

    tdc_ctrl ctrl (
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

    // ------------------------------------------------------------------
    // Thresholds from the loaded model
    // ------------------------------------------------------------------

    real lsb;
    real saved_offset [24];

    `include "tdc_positions.svh"

    function automatic int position(int k);
        return 4 * position_i(k) + position_j(k);
    endfunction

    function automatic real threshold(int k);
        return core.threshold(position_i(k), position_j(k));
    endfunction

    function automatic int thresholds_below(real dt);
        int count = 0;
        for (int k = 1; k <= 15; k++)
            if (threshold(k) < dt)
                count++;
        return count;
    endfunction

    function automatic real centre(int value);
        if (value == 15)
            return threshold(15) + 0.5 * lsb;
        return (threshold(value) + threshold(value + 1)) / 2.0;
    endfunction

    function automatic logic [15:1] therm_of(logic [23:0] grid);
        logic [15:1] therm;
        for (int k = 1; k <= 15; k++)
            therm[k] = grid[position(k)];
        return therm;
    endfunction

    task automatic shift(int k, real by_lsb);
        core.offset[position(k)] = core.offset[position(k)] + by_lsb * lsb;
    endtask

    task automatic restore_offsets();
        for (int p = 0; p < 24; p++)
            core.offset[p] = saved_offset[p];
    endtask

    // ------------------------------------------------------------------
    // Checks and unknown count
    // ------------------------------------------------------------------

    int   failures        = 0;
    int   checks          = 0;
    int   unknown_outputs = 0;
    logic reset_seen      = 1'b0;
    logic released        = 1'b0;

    always @(negedge rst_n) reset_seen = 1'b1;
    always @(posedge rst_n) released   = 1'b1;

    task automatic check(string name, string what, logic [3:0] seen, logic [3:0] expected);
        checks++;
        if (seen !== expected) begin
            failures++;
            $display("FAIL: %s: %s expected %0d, seen %0d at %0.3f ns", name, what,
                     expected, seen, $realtime);
        end
    endtask

    task automatic check_pattern(string name, logic [15:1] seen, logic [15:1] expected);
        checks++;
        if (seen !== expected) begin
            failures++;
            $display("FAIL: %s: T15..T1 expected %b, seen %b at %0.3f ns", name,
                     expected, seen, $realtime);
        end
    endtask

    // Registered outputs count from the first sample in reset, code and
    // neg only once the power-up reset is released, as Q is unknown until
    // the first decision.
    task automatic sample_unknowns(string name, string point);
        logic [5:0] registered;
        logic [4:0] combinational;
        int         count;

        registered    = {code_q, neg_q, valid};
        combinational = {code, neg};
        count         = 0;
        if (reset_seen)
            for (int b = 0; b < 6; b++)
                if (registered[b] !== 1'b0 && registered[b] !== 1'b1)
                    count++;
        if (released)
            for (int b = 0; b < 5; b++)
                if (combinational[b] !== 1'b0 && combinational[b] !== 1'b1)
                    count++;
        if (count != 0) begin
            unknown_outputs += count;
            $display("UNKNOWN: %s, %s: code %b neg %b code_q %b neg_q %b valid %b at %0.3f ns",
                     name, point, code, neg, code_q, neg_q, valid, $realtime);
        end
    endtask

    // ------------------------------------------------------------------
    // One conversion a CLK period
    // ------------------------------------------------------------------
    // The period opens at the CLK rise, EN_SETUP after en is set, and
    // ends at LATE_READ. Registered outputs of the previous period are
    // read just after the edge, and code and neg at the end of the period
    // while the latches hold Q. dt is in ps. A negative reset time leaves
    // rst_n alone.

    string       prior_name  = "power-up";
    logic        prior_valid = 1'b0;
    logic        prior_known = 1'b0;
    logic [3:0]  prior_code;
    logic        prior_neg;

    task automatic closing_checks(string name);
        if (rst_n !== 1'b1) begin
            check(name, "code_q in reset", code_q, 4'd0);
            check(name, "neg_q in reset", 4'(neg_q), 4'd0);
            check(name, "valid in reset", 4'(valid), 4'd0);
        end else begin
            check(prior_name, "valid", 4'(valid), 4'(prior_valid));
            if (prior_valid && prior_known) begin
                check(prior_name, "code_q", code_q, prior_code);
                check(prior_name, "neg_q", 4'(neg_q), 4'(prior_neg));
            end
        end
    endtask

    task automatic period(string name, real dt, logic has_stop, logic enable,
                          logic known, int expected_code, logic expected_neg,
                          real reset_from, real reset_to);
        real  stop_at = START_AT + dt * PS;
        logic opened_in_reset;

        if (has_stop && (stop_at < 0.0 || stop_at >= HIGH_TIME))
            $fatal(1, "tdc_logic_tb: %s: dt = %0.3f ps puts STOP outside the CLK high time",
                   name, dt);
        if (reset_to >= LATE_READ || reset_from >= LATE_READ)
            $fatal(1, "tdc_logic_tb: %s: reset edge after the late read", name);

        en = enable;
        #(EN_SETUP);
        clk = 1'b1;
        opened_in_reset = rst_n !== 1'b1;

        fork
            begin
                #(EARLY_READ);
                closing_checks(name);
                sample_unknowns(name, "after the edge");
            end
            begin
                #(START_AT) start = 1'b1;
            end
            begin
                if (has_stop)
                    #(stop_at) stop = 1'b1;
            end
            begin
                #(HIGH_TIME) clk = 1'b0;
            end
            begin
                #(FALL_AT);
                start = 1'b0;
                stop  = 1'b0;
            end
            begin
                if (reset_from >= 0.0) begin
                    #(reset_from) rst_n = 1'b0;
                    #(CLEAR_READ);
                    check(name, "code_q cleared", code_q, 4'd0);
                    check(name, "neg_q cleared", 4'(neg_q), 4'd0);
                    check(name, "valid cleared", 4'(valid), 4'd0);
                end
            end
            begin
                if (reset_to >= 0.0)
                    #(reset_to) rst_n = 1'b1;
            end
            begin
                #(LATE_READ);
                if (known) begin
                    check(name, "code", code, 4'(expected_code));
                    check(name, "neg", 4'(neg), 4'(expected_neg));
                end
                sample_unknowns(name, "end of period");
            end
        join

        prior_name  = name;
        prior_valid = enable && !opened_in_reset && reset_from < 0.0;
        prior_known = known;
        prior_code  = 4'(expected_code);
        prior_neg   = expected_neg;
    endtask

    // Code and sign expected from the loaded thresholds
    task automatic convert(string name, real dt, logic enable);
        period(name, dt, 1'b1, enable, 1'b1, thresholds_below(dt), !(dt > threshold(0)),
               -1.0, -1.0);
    endtask

    task automatic convert_expecting(string name, real dt, int expected_code,
                                     logic expected_neg);
        period(name, dt, 1'b1, 1'b1, 1'b1, expected_code, expected_neg, -1.0, -1.0);
    endtask

    task automatic convert_through_reset(string name, real dt, real reset_from, real reset_to);
        period(name, dt, 1'b1, 1'b1, 1'b1, thresholds_below(dt), !(dt > threshold(0)),
               reset_from, reset_to);
    endtask

    task automatic bubble(string name, real dt, logic [15:1] pattern, int expected_code);
        convert_expecting(name, dt, expected_code, 1'b0);
        check_pattern(name, therm_of(q), pattern);
    endtask

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------

    string path;

    initial begin
        #(TIME_LIMIT);
        $fatal(1, "tdc_logic_tb: no end after %0.0f ns", TIME_LIMIT);
    end

    initial begin
        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "tdc_logic_tb: +parameters=FILE is required");

        // Load after the model's own initial block has cleared trim_code
        #0.1;
        core.load(path);
        trim = 4'(core.trim_code);
        lsb  = (threshold(15) - threshold(1)) / 14.0;
        for (int p = 0; p < 24; p++)
            saved_offset[p] = core.offset[p];
        $display("tdc_logic_tb: %s, LSB %0.3f ps", path, lsb);

        // Parameter set
        for (int k = 1; k <= 15; k++)
            check($sformatf("T%0d", k), "threshold above the one below",
                  4'(threshold(k) - threshold(k - 1) > 0.5 * lsb), 4'd1);

        // Power-up reset with conversions running
        #0.4 rst_n = 1'b0;
        #0.4;
        en = 1'b1;
        period("power-up reset 1", centre(5), 1'b1, 1'b1, 1'b1, 5, 1'b0, -1.0, -1.0);
        period("power-up reset 2", centre(9), 1'b1, 1'b1, 1'b1, 9, 1'b0, -1.0, -1.0);
        period("power-up reset 3", centre(2), 1'b1, 1'b1, 1'b1, 2, 1'b0, -1.0, -1.0);
        period("power-up reset 4", centre(12), 1'b1, 1'b1, 1'b1, 12, 1'b0, -1.0, 3.0);
        convert("first after reset", centre(6), 1'b1);
        convert("second after reset", centre(13), 1'b1);

        // Both sides of every threshold
        for (int k = 0; k <= 15; k++) begin
            convert($sformatf("T%0d - 0.1 LSB", k), threshold(k) - 0.1 * lsb, 1'b1);
            convert($sformatf("T%0d + 0.1 LSB", k), threshold(k) + 0.1 * lsb, 1'b1);
        end

        // Code centres
        for (int value = 0; value <= 15; value++)
            convert($sformatf("centre of code %0d", value), centre(value), 1'b1);

        // Out of range
        convert_expecting("-0.5 LSB", -0.5 * lsb, 0, 1'b1);
        convert_expecting("-5 LSB", -5.0 * lsb, 0, 1'b1);
        convert_expecting("16.5 LSB", 16.5 * lsb, 15, 1'b0);
        period("no STOP", 0.0, 1'b0, 1'b1, 1'b1, 15, 1'b0, -1.0, -1.0);
        convert("after no STOP", centre(1), 1'b1);

        // The edge that opens the period with en low loads period_en low.
        // valid falls at the edge that closes that period and is back at
        // the edge after the next one.
        convert("before en low", centre(10), 1'b1);
        convert("en low", centre(4), 1'b0);
        convert("en back", centre(11), 1'b1);
        convert("after en back", centre(3), 1'b1);

        // Reset in flight, STOP during reset, after a positive code
        convert("before reset A", centre(12), 1'b1);
        convert_through_reset("reset A in flight", centre(10), 0.4, 1.2);
        convert("first after reset A", centre(3), 1'b1);
        convert("second after reset A", centre(14), 1'b1);

        // Reset in flight after a negative conversion, released while CLK is high
        convert("before reset B", -0.5 * lsb, 1'b1);
        convert_through_reset("reset B in flight", centre(7), 0.35, 2.0);
        convert("first after reset B", centre(8), 1'b1);
        convert("second after reset B", centre(0), 1'b1);

        // One bubble
        shift(7, 1.5);
        bubble("T7 late", (threshold(7) + threshold(8)) / 2.0, 15'b000_0000_1011_1111, 7);
        restore_offsets();

        shift(8, -2.5);
        bubble("T8 early", (threshold(8) + threshold(6)) / 2.0, 15'b000_0000_1001_1111, 5);
        restore_offsets();

        shift(1, 1.5);
        bubble("T1 late", (threshold(1) + threshold(2)) / 2.0, 15'b000_0000_0000_0010, 1);
        restore_offsets();

        shift(15, -12.5);
        bubble("T15 early", (threshold(3) + threshold(4)) / 2.0, 15'b100_0000_0000_0111, 3);
        restore_offsets();

        // Two separated bubbles
        shift(3, 7.0);
        shift(7, 1.5);
        bubble("T3 and T7 late", (threshold(7) + threshold(8)) / 2.0, 15'b000_0000_1011_1011, 7);
        restore_offsets();

        shift(2, 6.0);
        shift(12, -8.0);
        bubble("T2 late and T12 early", centre(5), 15'b000_1000_0001_1101, 5);
        restore_offsets();

        // Two adjacent bubbles are beyond a three-input majority, so the
        // code is only printed
        shift(6, 3.0);
        shift(7, 3.0);
        period("T6 and T7 late", (threshold(8) + threshold(9)) / 2.0, 1'b1, 1'b1, 1'b0, 0, 1'b0,
               -1.0, -1.0);
        $display("note: T6 and T7 late, T15..T1 %b, code %0d (not judged)", therm_of(q), code);
        restore_offsets();

        convert("offsets restored", centre(9), 1'b1);
        convert("last", centre(0), 1'b1);

        // Closing edge of the last conversion
        en = 1'b0;
        #(EN_SETUP);
        clk = 1'b1;
        #(EARLY_READ);
        closing_checks("end");
        sample_unknowns("end", "after the edge");

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
