// ------------------------------------------------------------------
// tdc_model_tb.sv  Thresholds and transfer of the timed model
// ------------------------------------------------------------------
`timescale 1ns/1fs

module tdc_model_tb;

    localparam real PERIOD      = 5.0;
    localparam real HIGH_TIME   = 2.4;
    localparam real START_AT    = 0.3;
    localparam real FALL_AT     = 2.5;
    localparam real RESOLUTION  = 0.001;

    logic clk   = 1'b0;
    logic start = 1'b0;
    logic stop  = 1'b0;
    logic rst_n = 1'b0;
    logic en    = 1'b1;
    logic [3:0]  trim;
    wire  [23:0] q;
    wire  [3:0]  code;
    wire         neg;
    wire  [3:0]  code_q;
    wire         neg_q;
    wire         valid;

    tdc_core_model core (
        .VDD   (1'b1),  .VSS   (1'b0),
        .CLK   (clk),   .START (start), .STOP  (stop),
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
    // One conversion, one CLK period
    // ------------------------------------------------------------------
    // STOP follows START by dt (ps); Q and code are read at the end of
    // the period, while the latches hold them.

    task automatic convert(input real dt);
        real start_at = START_AT;
        real stop_at  = START_AT + dt * 1.0e-3;
        real first    = start_at < stop_at ? start_at : stop_at;

        if (stop_at < 0.0 || stop_at > HIGH_TIME)
            $fatal(1, "model: dt = %f ps puts STOP outside the CLK high time", dt);
        clk = 1'b1;
        #(first);
        if (start_at <= stop_at) begin
            start = 1'b1;
            #(stop_at - start_at);
            stop  = 1'b1;
        end else begin
            stop  = 1'b1;
            #(start_at - stop_at);
            start = 1'b1;
        end
        #(HIGH_TIME - first - (start_at > stop_at ? start_at - stop_at : stop_at - start_at));
        clk = 1'b0;
        #(FALL_AT - HIGH_TIME);
        start = 1'b0;
        stop  = 1'b0;
        #(PERIOD - FALL_AT);
    endtask

    // ------------------------------------------------------------------
    // Thresholds
    // ------------------------------------------------------------------

    `include "tdc_positions.svh"

    task automatic find_thresholds(input int file);
        real low;
        real high;
        real middle;
        int  bit_index;

        for (int k = 0; k < 16; k++) begin
            bit_index = 4 * position_i(k) + position_j(k);
            low  = -250.0;
            high = 1000.0;
            while (high - low > RESOLUTION) begin
                middle = (low + high) / 2.0;
                convert(middle);
                if (q[bit_index] === 1'b1)
                    high = middle;
                else if (q[bit_index] === 1'b0)
                    low = middle;
                else
                    $fatal(1, "model: Q(%0d,%0d) unknown at dt = %f ps",
                           position_i(k), position_j(k), middle);
            end
            $fdisplay(file, "%0d %0d %0d %.4f", k, position_i(k), position_j(k),
                      (low + high) / 2.0);
        end
    endtask

    // ------------------------------------------------------------------
    // Transfer sweep through the encoder
    // ------------------------------------------------------------------

    task automatic sweep(input int file, input real from, input real to, input real step);
        int steps = $rtoi((to - from) / step + 0.5);
        real dt;

        for (int n = 0; n <= steps; n++) begin
            dt = from + n * step;
            convert(dt);
            if ((^{code, neg}) === 1'bx)
                $fatal(1, "model: code unknown at dt = %f ps", dt);
            $fdisplay(file, "%.4f %0d %0d", dt, code, neg);
        end
    endtask

    // ------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------

    string path;
    string mode;
    string output_path;
    real   from;
    real   to;
    real   step;
    int    trim_code;
    int    file;

    initial begin
        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "model: +parameters=FILE is required");
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "model: +mode=thresholds or +mode=sweep is required");
        if (!$value$plusargs("out=%s", output_path))
            $fatal(1, "model: +out=FILE is required");
        core.load(path);
        trim = 4'(core.trim_code);

        file = $fopen(output_path, "w");
        if (file == 0)
            $fatal(1, "model: can't write %s", output_path);

        #1 rst_n = 1'b1;
        #(PERIOD - 1.0);

        if (mode == "thresholds") begin
            $fdisplay(file, "k i j threshold_ps");
            find_thresholds(file);
        end else if (mode == "sweep") begin
            if (!$value$plusargs("from=%f", from) || !$value$plusargs("to=%f", to)
                    || !$value$plusargs("step=%f", step) || step <= 0.0)
                $fatal(1, "model: a sweep needs +from, +to and a positive +step (ps)");
            $fdisplay(file, "dt_ps code neg");
            sweep(file, from, to, step);
        end else begin
            $fatal(1, "model: unknown mode %s", mode);
        end
        $fclose(file);
        $display("model: done");
        $finish;
    end

endmodule
