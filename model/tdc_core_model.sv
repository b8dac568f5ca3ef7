// ------------------------------------------------------------------
// tdc_core_model.sv  Timed model of the Vernier analog core
// ------------------------------------------------------------------
`timescale 1ns/1fs

module tdc_core_model #(
    parameter string PARAMETERS = ""
) (
    input  wire VDD,
    input  wire VSS,
    input  wire CLK,
    input  wire START,
    input  wire STOP,
    input  wire TRIM0,
    input  wire TRIM1,
    input  wire TRIM2,
    input  wire TRIM3,
    output wire Q00, Q01, Q02, Q03,
    output wire Q10, Q11, Q12, Q13,
    output wire Q20, Q21, Q22, Q23,
    output wire Q30, Q31, Q32, Q33,
    output wire Q40, Q41, Q42, Q43,
    output wire Q50, Q51, Q52, Q53
);

    // ------------------------------------------------------------------
    // Parameters from the block runs, in ps
    // ------------------------------------------------------------------
    // Taps 0 to 5 are the start line's S0 to S5 and taps 6 to 9 the stop
    // line's P0 to P3, so that tap_start i is rise[i] and tap_stop j is
    // rise[6 + j] in the parameter file.
    // rise[t]       pin rising to tap rising
    // reset[t]      pin falling to tap falling
    // offset[4i+j]  tap skew Pj - Si at which Q(i,j) flips
    // decide[4i+j]  Q settled after the winning tap, skew far from offset
    // tau[4i+j]     slope of the decision time against ln(1/skew)

    localparam int  STARTS   = 6;
    localparam int  STOPS    = 4;
    localparam int  TAPS     = STARTS + STOPS;
    localparam int  ARBITERS = STARTS * STOPS;
    localparam real PS       = 1.0e-3;

    // Skew beyond which the decision time no longer depends on it
    localparam real FAR_SKEW = 20.0;
    localparam real MISSING  = -1.0e30;

    real rise        [TAPS];
    real reset       [TAPS];
    real offset      [ARBITERS];
    real decide      [ARBITERS];
    real tau         [ARBITERS];
    real arm_rise;
    real arm_fall;
    int  trim_code = -1;

    task automatic load(input string path);
        int    file;
        int    index;
        int    read;
        int    count;
        real   value;
        string line;
        string name;

        // A value left at MISSING was never given
        foreach (rise[t])        rise[t]   = MISSING;
        foreach (reset[t])       reset[t]  = MISSING;
        foreach (offset[p])      offset[p] = MISSING;
        foreach (decide[p])      decide[p] = MISSING;
        foreach (tau[p])         tau[p]    = MISSING;
        arm_rise = MISSING;
        arm_fall = MISSING;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "tdc_core_model: no parameter file %s", path);
        count = 0;
        while ($fgets(line, file)) begin
            name = "";
            read = $sscanf(line, "%s", name);
            if (read <= 0 || name.len() == 0 || name.substr(0, 0) == "#")
                continue;

            // ARM delays and the trim code hold one value, every other
            // name an index and a value
            index = 0;
            if (name == "arm_rise" || name == "arm_fall" || name == "trim_code")
                read = $sscanf(line, "%s %f", name, value) + 1;
            else
                read = $sscanf(line, "%s %d %f", name, index, value);
            if (read != 3)
                $fatal(1, "tdc_core_model: %s: unreadable line '%s'", path, line);
            if ((name.substr(name.len() - 5, name.len() - 1) == "start" && index >= STARTS)
                    || (name.substr(name.len() - 4, name.len() - 1) == "stop" && index >= STOPS)
                    || index < 0 || index >= ARBITERS)
                $fatal(1, "tdc_core_model: %s: %s has no index %0d", path, name, index);
            if      (name == "tap_start")   rise[index]           = value;
            else if (name == "tap_stop")    rise[STARTS + index]  = value;
            else if (name == "reset_start") reset[index]          = value;
            else if (name == "reset_stop")  reset[STARTS + index] = value;
            else if (name == "offset")      offset[index]      = value;
            else if (name == "decide")      decide[index]      = value;
            else if (name == "tau")         tau[index]         = value;
            else if (name == "arm_rise")    arm_rise           = value;
            else if (name == "arm_fall")    arm_fall           = value;
            else if (name == "trim_code")   trim_code          = int'(value);
            else $fatal(1, "tdc_core_model: %s: unknown parameter %s", path, name);
            count++;
        end
        $fclose(file);

        // 6 + 4 taps twice, 24 positions three times, ARM twice, trim
        if (count != 2 * TAPS + 3 * ARBITERS + 3)
            $fatal(1, "tdc_core_model: %s holds %0d values, not %0d", path, count,
                   2 * TAPS + 3 * ARBITERS + 3);
        foreach (rise[t])
            if (rise[t] == MISSING || reset[t] == MISSING)
                $fatal(1, "tdc_core_model: %s gives no delay of tap %0d", path, t);
        foreach (offset[p])
            if (offset[p] == MISSING || decide[p] == MISSING || tau[p] == MISSING)
                $fatal(1, "tdc_core_model: %s misses a value of arbiter %0d", path, p);
        if (arm_rise == MISSING || arm_fall == MISSING || trim_code < 0)
            $fatal(1, "tdc_core_model: %s misses the ARM delays or the trim code", path);
    endtask

    initial
        if (PARAMETERS != "")
            load(PARAMETERS);

    // Threshold of arbiter (i, j) in dt, as its equation gives it
    function automatic real threshold(int i, int j);
        return rise[i] - rise[STARTS + j] + offset[STOPS * i + j];
    endfunction

    // ------------------------------------------------------------------
    // Supply and trim
    // ------------------------------------------------------------------
    // The delays hold at the trim code that they were taken at only, so
    // another code, or a supply that is not up, leaves every Q unknown.

    wire powered = VDD === 1'b1 && VSS === 1'b0;
    wire trimmed = {TRIM3, TRIM2, TRIM1, TRIM0} === 4'(trim_code) && trim_code >= 0;
    wire known   = powered && trimmed;

    // ------------------------------------------------------------------
    // ARM buffer
    // ------------------------------------------------------------------

    logic arm = 1'b0;
    real  arm_at;

    always @(posedge CLK) arm <= #(arm_rise * PS) 1'b1;
    always @(negedge CLK) arm <= #(arm_fall * PS) 1'b0;
    always @(posedge arm) arm_at = $realtime;

    // ------------------------------------------------------------------
    // Delay lines
    // ------------------------------------------------------------------
    // Tap t rises rise[t] after its line's pin and falls reset[t] after it
    // falls. A rise still on its way when the fall would overtake it is
    // dropped, as the global reset clears the line before it arrives.

    logic [TAPS-1:0] tap = '0;
    real             tap_at [TAPS];

    wire [STARTS-1:0] start_tap = tap[STARTS-1:0];
    wire [STOPS-1:0]  stop_tap  = tap[TAPS-1:STARTS];

    for (genvar t = 0; t < TAPS; t++) begin : line
        wire pin = t < STARTS ? START : STOP;

        int          edge_count = 0;
        real         rise_due   = 0.0;
        logic [32:0] event_at;

        always @(posedge pin) begin
            edge_count++;
            rise_due = $realtime + rise[t] * PS;
            event_at <= #(rise[t] * PS) {1'b1, 32'(edge_count)};
        end

        always @(negedge pin) begin
            if (rise_due > $realtime + reset[t] * PS)
                edge_count++;
            event_at <= #(reset[t] * PS) {1'b0, 32'(edge_count)};
        end

        always @(event_at)
            if (event_at[31:0] == 32'(edge_count)) begin
                tap[t] = event_at[32];
                if (event_at[32])
                    tap_at[t] = $realtime;
            end
    end

    // ------------------------------------------------------------------
    // Arbiters and their held latches
    // ------------------------------------------------------------------
    // Q(i,j) = 1 when Pj - Si > offset, that is for dt > threshold(i, j).
    // A tap already high when ARM rises arrives with ARM. Q settles after
    // the winning tap by
    //   decide + tau ln(FAR_SKEW / |skew - offset|),
    // and by decide alone beyond FAR_SKEW, or when the other tap never
    // comes. A decision still open when ARM falls leaves Q unknown.

    logic [ARBITERS-1:0] q_held = 'x;

    for (genvar i = 0; i < STARTS; i++) begin : row
        for (genvar j = 0; j < STOPS; j++) begin : column
            localparam int P = STOPS * i + j;

            logic        decided   = 1'b0;
            logic        open      = 1'b0;
            int          decisions = 0;
            logic [32:0] settle;
            logic        recheck   = 1'b0;

            function automatic real decision_time(real skew);
                real distance = skew < 0.0 ? -skew : skew;
                if (distance >= FAR_SKEW)
                    return decide[P];
                if (distance < 1.0e-3)
                    distance = 1.0e-3;
                return decide[P] + tau[P] * $ln(FAR_SKEW / distance);
            endfunction

            task automatic judge();
                real start_at;
                real stop_at;
                real skew;
                real winner_at;
                real settle_at;
                real lone_wait = FAR_SKEW + (offset[P] < 0.0 ? -offset[P] : offset[P]);
                logic start_wins;

                if (!arm || decided)
                    return;
                start_at = start_tap[i] ? (tap_at[i] > arm_at ? tap_at[i] : arm_at) : -1.0;
                stop_at  = stop_tap[j]  ? (tap_at[STARTS + j] > arm_at ? tap_at[STARTS + j] : arm_at) : -1.0;
                if (start_at < 0.0 && stop_at < 0.0)
                    return;

                if (start_at >= 0.0 && stop_at >= 0.0) begin
                    skew       = (stop_at - start_at) / PS - offset[P];
                    start_wins = skew > 0.0;
                end else begin
                    // One tap alone wins once the other is FAR_SKEW late
                    winner_at = start_at >= 0.0 ? start_at : stop_at;
                    if (($realtime - winner_at) / PS < lone_wait) begin
                        recheck <= #(lone_wait * PS) ~recheck;
                        return;
                    end
                    start_wins = start_at >= 0.0;
                    skew       = start_wins ? FAR_SKEW : -FAR_SKEW;
                end

                winner_at = start_wins ? start_at : stop_at;
                settle_at = winner_at + decision_time(skew) * PS;
                if (settle_at < $realtime)
                    settle_at = $realtime;
                decided = 1'b1;
                open    = 1'b1;
                decisions++;
                settle <= #(settle_at - $realtime) {start_wins, 32'(decisions)};
            endtask

            always @(posedge arm or posedge start_tap[i] or posedge stop_tap[j] or recheck)
                judge();

            always @(settle)
                if (settle[31:0] == 32'(decisions) && open) begin
                    q_held[P] = settle[32];
                    open      = 1'b0;
                end

            always @(negedge arm) begin
                if (open) begin
                    q_held[P] = 1'bx;
                    open      = 1'b0;
                end
                decided = 1'b0;
            end
        end
    end

    // ------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------

    wire [ARBITERS-1:0] q = known ? q_held : 'x;

    assign {Q53, Q52, Q51, Q50, Q43, Q42, Q41, Q40, Q33, Q32, Q31, Q30,
            Q23, Q22, Q21, Q20, Q13, Q12, Q11, Q10, Q03, Q02, Q01, Q00} = q;

endmodule
