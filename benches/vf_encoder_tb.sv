// -----------------------------------------------------------------------------
// vf_encoder_tb.sv
// Self-checking testbench of the encoder behind the model
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module vf_encoder_tb;

    localparam real PERIOD_PS     = 1.0e6 / 300.0;
    localparam real DECISION_PS   = 1400.0;
    localparam real APPLY_PS      = 300.0;
    localparam real THRESHOLD_1   = -25.0;
    localparam real THRESHOLD_2   = -15.0;
    localparam real THRESHOLD_3   = -5.0;
    localparam real THRESHOLD_4   = 5.0;
    localparam real THRESHOLD_5   = 15.0;
    localparam real THRESHOLD_6   = 25.0;
    localparam real GAP_UA        = 1.0;
    localparam int  RANDOM_LEVELS = 400;
    localparam int  SHOWN         = 10;

    logic       clk = 1'b0;
    logic       rst_n;
    real        i_ua;
    logic [6:1] t_model;
    logic [6:1] t_forced;
    logic       bypass;
    logic [6:1] t;
    logic [6:1] retimed;
    logic [2:0] code;

    int failures = 0;
    int checks   = 0;

    always #(PERIOD_PS / 2.0) clk = ~clk;

    // A short fan-out lag lets a full-scale jump settle within its cycle, so
    // that every model decision is the ideal one and the bench judges the
    // encoder alone.
    vf_model #(
        .THRESHOLD_1_UA(THRESHOLD_1), .THRESHOLD_2_UA(THRESHOLD_2), .THRESHOLD_3_UA(THRESHOLD_3),
        .THRESHOLD_4_UA(THRESHOLD_4), .THRESHOLD_5_UA(THRESHOLD_5), .THRESHOLD_6_UA(THRESHOLD_6),
        .LAG_NS(0.2)
    ) model (.clk(clk), .i_ua(i_ua), .t(t_model));

    assign t = bypass ? t_forced : t_model;

    vf_encoder dut (.clk(clk), .rst_n(rst_n), .t(t), .thermometer(retimed), .code(code));

    // -------------------------------------------------------------------------
    // Reference
    // -------------------------------------------------------------------------
    function automatic int ideal_code(real current);
        ideal_code = (current > THRESHOLD_1) + (current > THRESHOLD_2) + (current > THRESHOLD_3)
                   + (current > THRESHOLD_4) + (current > THRESHOLD_5) + (current > THRESHOLD_6);
    endfunction

    function automatic bit near_threshold(real current);
        real distance [1:6];
        distance[1] = current - THRESHOLD_1;
        distance[2] = current - THRESHOLD_2;
        distance[3] = current - THRESHOLD_3;
        distance[4] = current - THRESHOLD_4;
        distance[5] = current - THRESHOLD_5;
        distance[6] = current - THRESHOLD_6;
        near_threshold = 1'b0;
        for (int k = 1; k <= 6; k++)
            if (distance[k] < GAP_UA && distance[k] > -GAP_UA) near_threshold = 1'b1;
    endfunction

    function automatic logic [6:1] thermometer(int count);
        thermometer = '0;
        for (int k = 1; k <= count; k++) thermometer[k] = 1'b1;
    endfunction

    // The count that t will carry at the next rising edge follows the
    // encoder's two registers, which the reset clears.
    int pending;
    int expected_sampled;
    int expected_code;
    bit pending_known = 1'b0;
    bit sampled_known;
    bit code_known;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            expected_sampled <= 0;
            expected_code    <= 0;
            sampled_known    <= 1'b1;
            code_known       <= 1'b1;
        end else begin
            expected_sampled <= pending;
            expected_code    <= expected_sampled;
            sampled_known    <= pending_known;
            code_known       <= sampled_known;
        end

    always @(posedge clk)
        if (!bypass) begin
            pending       <= ideal_code(i_ua);
            pending_known <= 1'b1;
        end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    task automatic check(int expected, string where);
        checks++;
        if (code !== expected[2:0]) begin
            failures++;
            if (failures <= SHOWN)
                $display("mismatch at %0t (%s): code %b, expected %0d, t %b, i_ua %.2f",
                         $time, where, code, expected, t, i_ua);
        end
    endtask

    always @(negedge clk)
        if (code_known) check(expected_code, bypass ? "forced" : "model");

    // the retimed decisions for the DAC, bubbles and all
    logic [6:1] expected_thermometer;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) expected_thermometer <= '0;
        else        expected_thermometer <= t;

    always @(negedge clk)
        if (sampled_known) begin
            checks++;
            if (retimed !== expected_thermometer) begin
                failures++;
                if (failures <= SHOWN)
                    $display("mismatch at %0t: thermometer %b, expected %b", $time, retimed,
                             expected_thermometer);
            end
        end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    // A level is applied just after a rising edge, so that the summing node
    // settles before the comparison pairs integrate in the low phase.
    task automatic hold_level(real level, int cycles);
        if (near_threshold(level)) $fatal(1, "level %.2f uA lies within %.2f uA of a threshold", level, GAP_UA);
        @(posedge clk);
        #(APPLY_PS);
        i_ua = level;
        repeat (cycles - 1) @(posedge clk);
    endtask

    // A pattern lands at the latest decision time after a rising edge.
    task automatic force_pattern(logic [6:1] pattern, int expected);
        @(posedge clk);
        #(DECISION_PS);
        bypass   = 1'b1;
        t_forced = pattern;
        pending  = expected;
    endtask

    int seed = 20261;
    real level;

    function automatic int pick(int range);
        pick = $unsigned($random(seed)) % range;
    endfunction

    initial begin
        $timeformat(-12, 0, " ps", 0);
        rst_n    = 1'b0;
        bypass   = 1'b0;
        t_forced = '0;
        i_ua     = 0.0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // staircase through every code and past full scale, both ways
        for (level = -40.0; level <= 40.0; level += 5.0)
            if (!near_threshold(level)) hold_level(level, 3);
        for (level = 40.0; level >= -40.0; level -= 5.0)
            if (!near_threshold(level)) hold_level(level, 3);

        // ramp with a new level every cycle
        for (level = -40.0; level <= 40.0; level += 2.0) hold_level(level, 1);
        for (level = 40.0; level >= -40.0; level -= 2.0) hold_level(level, 1);

        // random code centres with offsets, and overrange
        for (int n = 0; n < RANDOM_LEVELS; n++) begin
            if (pick(8) == 0)
                level = (n % 2 ? 1.0 : -1.0) * (35.0 + pick(50) / 10.0);
            else
                level = -30.0 + 10.0 * pick(7) + (pick(81) - 40) / 10.0;
            hold_level(level, 1 + pick(2));

            // reset in mid cycle, with the code checked before the next edge
            if (n == RANDOM_LEVELS / 2) begin
                @(posedge clk);
                #(PERIOD_PS / 5.0);
                rst_n = 1'b0;
                #(PERIOD_PS * 0.75);
                check(0, "reset");
                repeat (2) @(negedge clk);
                rst_n = 1'b1;
            end
        end

        // every clean code and every single bubble
        for (int count = 0; count <= 6; count++) begin
            force_pattern(thermometer(count), count);
            for (int k = 1; k <= 6; k++) begin
                logic [6:1] pattern;
                pattern    = thermometer(count);
                pattern[k] = ~pattern[k];
                force_pattern(pattern, k <= count ? count - 1 : count + 1);
            end
        end

        // every input pattern
        for (int value = 0; value < 64; value++)
            force_pattern(value[5:0], $countones(value[5:0]));

        repeat (3) @(negedge clk);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(PERIOD_PS * 5000.0);
        $fatal(1, "time-out");
    end

endmodule
