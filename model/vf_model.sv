// -----------------------------------------------------------------------------
// vf_model.sv
// Real-number model of the adder-quantizer
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module vf_model #(
  parameter real THRESHOLD_1_UA = -25.0,
  parameter real THRESHOLD_2_UA = -15.0,
  parameter real THRESHOLD_3_UA =  -5.0,
  parameter real THRESHOLD_4_UA =   5.0,
  parameter real THRESHOLD_5_UA =  15.0,
  parameter real THRESHOLD_6_UA =  25.0,
  parameter real ZIN_OHM        =  50.0,     // summing-node impedance
  parameter real LAG_NS         =   0.2,     // fan-out lag
  parameter real DELAY_NS       =   0.5,     // clock edge to latched output
  parameter real SOURCE_OHM     = 10.0e3,    // Norton source of each input
  parameter real SOURCE_FF      = 200.0,
  parameter real STEP_PS        =   5.0
) (
  input  logic       clk,
  input  real        i_ua,
  output logic [6:1] t
);

  // ---------------------------------------------------------------------------
  // Summing node and fan-out
  // ---------------------------------------------------------------------------
  // The source splits with the node impedance, i_node = i_ua Rs / (Rs + Zin),
  // behind the pole of Cs with Rs || Zin. Each copy follows i_node with the
  // fan-out lag.
  localparam real SHARE      = SOURCE_OHM / (SOURCE_OHM + ZIN_OHM);
  localparam real TAU_NODE   = SOURCE_FF * 1.0e-3 * SOURCE_OHM * ZIN_OHM / (SOURCE_OHM + ZIN_OHM);
  localparam real ALPHA_NODE = 1.0 - $exp(-STEP_PS / TAU_NODE);
  localparam real ALPHA_COPY = (LAG_NS > 0.0) ? 1.0 - $exp(-STEP_PS / (LAG_NS * 1.0e3)) : 1.0;

  real threshold_ua [1:6];
  real node_ua      = 0.0;
  real copy_ua      = 0.0;
  real charge [1:6];          // uA ps integrated by each pair

  initial begin
    threshold_ua[1] = THRESHOLD_1_UA;
    threshold_ua[2] = THRESHOLD_2_UA;
    threshold_ua[3] = THRESHOLD_3_UA;
    threshold_ua[4] = THRESHOLD_4_UA;
    threshold_ua[5] = THRESHOLD_5_UA;
    threshold_ua[6] = THRESHOLD_6_UA;
    for (int k = 1; k <= 6; k++) charge[k] = 0.0;
    t = '0;
  end

  // ---------------------------------------------------------------------------
  // Comparison pairs
  // ---------------------------------------------------------------------------
  // Each pair is released at the falling edge and integrates its copy against
  // its reference until the rising edge decides it.
  always #(STEP_PS) begin
    node_ua = node_ua + ALPHA_NODE * (SHARE * i_ua - node_ua);
    copy_ua = copy_ua + ALPHA_COPY * (node_ua - copy_ua);
    if (clk === 1'b0)
      for (int k = 1; k <= 6; k++) charge[k] = charge[k] + (copy_ua - threshold_ua[k]) * STEP_PS;
  end

  always @(negedge clk)
    for (int k = 1; k <= 6; k++) charge[k] = 0.0;

  // ---------------------------------------------------------------------------
  // Decisions and SR latches
  // ---------------------------------------------------------------------------
  logic [6:1] decision;

  always @(posedge clk) begin
    for (int k = 1; k <= 6; k++) decision[k] = charge[k] > 0.0;
    t <= #(DELAY_NS * 1.0e3) decision;
  end

endmodule
