// -----------------------------------------------------------------------------
// vf_encoder_reset_tb.sv
// Unknown encoder outputs after a power-up reset
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module vf_encoder_reset_tb;

    localparam real PERIOD_PS   = 1.0e6 / 300.0;
    localparam real DECISION_PS = 1400.0;
    localparam int  RUN_CYCLES  = 40;

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       rst_n = 1'bx;
    logic [6:1] t = 'x;
    logic [6:1] thermometer;
    logic [2:0] code;

    bit reset_seen = 1'b0;
    int unknown    = 0;
    int checks     = 0;

    always #(PERIOD_PS / 2.0) if (clock_on) clk = ~clk;

    vf_encoder dut (.clk(clk), .rst_n(rst_n), .t(t), .thermometer(thermometer), .code(code));

    task automatic count_unknown(string where);
        checks++;
        for (int k = 0; k < 3; k++)
            if (code[k] !== 1'b0 && code[k] !== 1'b1) begin
                unknown++;
                $display("unknown at %0t (%s): code %b", $time, where, code);
            end
        for (int k = 1; k <= 6; k++)
            if (thermometer[k] !== 1'b0 && thermometer[k] !== 1'b1) begin
                unknown++;
                $display("unknown at %0t (%s): thermometer %b", $time, where, thermometer);
            end
    endtask

    // just before every edge and halfway between
    always @(clk)
        if (reset_seen) begin
            #(PERIOD_PS / 4.0);
            count_unknown(clk ? "high" : "low");
        end

    int seed = 7;

    initial begin
        $timeformat(-12, 0, " ps", 0);

        // power-up: reset and inputs unknown, clock stopped
        #(PERIOD_PS);
        rst_n = 1'b0;
        #(PERIOD_PS / 4.0);
        reset_seen = 1'b1;
        count_unknown("reset, clock stopped");

        // clock starts with the inputs still unknown
        clock_on = 1'b1;
        repeat (4) @(negedge clk);
        count_unknown("reset, clock running");

        // release with the comparators deciding
        rst_n = 1'b1;
        t     = '0;
        repeat (RUN_CYCLES) begin
            @(posedge clk);
            #(DECISION_PS);
            t = (7'b1 << ($unsigned($random(seed)) % 7)) - 1;
        end

        @(negedge clk);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
