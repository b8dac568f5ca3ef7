// ------------------------------------------------------------------
// tdc_ctrl_cosim.v  tdc_ctrl with one input and one output vector
// ------------------------------------------------------------------
// vlnggen orders a module's ports by its own rules, so d_cosim sees
// the control logic through exactly one vector each way. The input is
// 33 bits wide because vlnggen cannot read the size of a 17 to 32 bit
// port (VL_IN without a width) and ngspice then crashes; bits 32:27
// are spare and tied low by the deck.
`timescale 1ns/1ps

module tdc_ctrl_cosim (
    input  wire [32:0] pins_in,
    output wire [10:0] pins_out
);

    tdc_ctrl control (
        .clk    (pins_in[26]),
        .rst_n  (pins_in[25]),
        .en     (pins_in[24]),
        .q      (pins_in[23:0]),
        .code   (pins_out[10:7]),
        .neg    (pins_out[6]),
        .code_q (pins_out[5:2]),
        .neg_q  (pins_out[1]),
        .valid  (pins_out[0])
    );

endmodule
