// ------------------------------------------------------------------
// model_loader_check.sv  Prints what the timed model loaded
// ------------------------------------------------------------------
`timescale 1ns/1fs

module model_loader_check;

    tdc_core_model core (
        .VDD (1'b1), .VSS (1'b0), .CLK (1'b0), .START (1'b0), .STOP (1'b0),
        .TRIM0 (1'b0), .TRIM1 (1'b0), .TRIM2 (1'b0), .TRIM3 (1'b0)
    );

    string path;

    initial begin
        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "+parameters=FILE is required");
        core.load(path);
        $display("arm_rise = %.4f", core.arm_rise);
        $display("arm_fall = %.4f", core.arm_fall);
        $display("trim_code = %0d", core.trim_code);
        $display("tap_start_5 = %.4f", core.rise[5]);
        $display("tap_stop_3 = %.4f", core.rise[9]);
        $display("reset_stop_0 = %.4f", core.reset[6]);
        $display("offset_23 = %.4f", core.offset[23]);
        $display("tau_5 = %.4f", core.tau[5]);
        $display("threshold_5_2 = %.4f", core.threshold(5, 2));
        $finish;
    end

endmodule
