// -----------------------------------------------------------------------------
// vf_encoder.sv
// Registered thermometer-to-binary encoder
// -----------------------------------------------------------------------------

module vf_encoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:1] t,
    output logic [6:1] thermometer,
    output logic [2:0] code
);

    logic [6:1] sampled;
    logic [3:1] odd;
    logic [3:1] full;
    logic       odd_majority;
    logic       full_majority;
    logic [2:0] ones;

    // comparator register
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) sampled <= '0;
        else        sampled <= t;

    // The direct-path DAC takes the retimed decisions, so that every unit
    // switches at the register's clock-to-output time, whatever the overdrive.
    assign thermometer = sampled;

    // A count of ones corrects any single bubble and never exceeds 6. It is
    // taken by pairs (two ones per full pair, one per odd pair), which keeps
    // the path short enough for the slow corner.
    for (genvar k = 1; k <= 3; k++) begin : pairs
        assign odd[k]  = sampled[2*k-1] ^ sampled[2*k];
        assign full[k] = sampled[2*k-1] & sampled[2*k];
    end

    assign odd_majority  = (odd[1] & odd[2]) | (odd[3] & (odd[1] | odd[2]));
    assign full_majority = (full[1] & full[2]) | (full[3] & (full[1] | full[2]));

    assign ones[0] = ^odd;
    assign ones[1] = ^full ^ odd_majority;
    assign ones[2] = full_majority | (^full & odd_majority);

    // code register
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) code <= '0;
        else        code <= ones;

endmodule
