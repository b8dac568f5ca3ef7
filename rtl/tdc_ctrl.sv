// ------------------------------------------------------------------
// tdc_ctrl.sv  Bubble-correcting encoder and conversion control
// ------------------------------------------------------------------
`timescale 1ns/1ps

module tdc_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [23:0] q,
    output logic [3:0]  code,
    output logic        neg,
    output logic [3:0]  code_q,
    output logic        neg_q,
    output logic        valid
);

    // ------------------------------------------------------------------
    // Grid to thermometer
    // ------------------------------------------------------------------

    // Arbiter (i, j) is q[4i + j] and trips above T = (4i - 3j + 1) LSB.
    // therm[0] and therm[16] are the fixed ends for the majority below.
    logic [16:0] therm;

    assign therm[0]  = 1'b1;
    assign therm[1]  = q[4*0 + 0];
    assign therm[2]  = q[4*1 + 1];
    assign therm[3]  = q[4*2 + 2];
    assign therm[4]  = q[4*3 + 3];
    assign therm[5]  = q[4*1 + 0];
    assign therm[6]  = q[4*2 + 1];
    assign therm[7]  = q[4*3 + 2];
    assign therm[8]  = q[4*4 + 3];
    assign therm[9]  = q[4*2 + 0];
    assign therm[10] = q[4*3 + 1];
    assign therm[11] = q[4*4 + 2];
    assign therm[12] = q[4*5 + 3];
    assign therm[13] = q[4*3 + 0];
    assign therm[14] = q[4*4 + 1];
    assign therm[15] = q[4*5 + 2];
    assign therm[16] = 1'b0;

    // Position (2,3) sits at 0 LSB
    assign neg = ~q[4*2 + 3];

    // ------------------------------------------------------------------
    // Encoder
    // ------------------------------------------------------------------

    logic [16:1] fixed;
    logic [15:1] one_hot;

    // Bubble correction
    always_comb begin
        for (int k = 1; k <= 15; k++)
            fixed[k] = (therm[k-1] & therm[k]) | (therm[k] & therm[k+1])
                     | (therm[k-1] & therm[k+1]);
        fixed[16] = 1'b0;
    end

    // One-hot and OR to binary
    always_comb begin
        code = 4'd0;
        for (int k = 1; k <= 15; k++) begin
            one_hot[k] = fixed[k] & ~fixed[k+1];
            code       = code | ({4{one_hot[k]}} & 4'(k));
        end
    end

    // ------------------------------------------------------------------
    // Conversion registers
    // ------------------------------------------------------------------

    // period_en holds en as sampled at the edge that opened the running
    // period, so valid qualifies the code_q loaded at the closing edge.
    logic period_en;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            period_en <= 1'b0;
            code_q    <= 4'd0;
            neg_q     <= 1'b0;
            valid     <= 1'b0;
        end else begin
            period_en <= en;
            code_q    <= code;
            neg_q     <= neg;
            valid     <= period_en;
        end
    end

endmodule
