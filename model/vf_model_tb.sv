// -----------------------------------------------------------------------------
// vf_model_tb.sv
// Stimulus and record writer around vf_model
// -----------------------------------------------------------------------------
`timescale 1ps/1fs

module vf_model_tb #(
  parameter real THRESHOLD_1_UA = -25.0,
  parameter real THRESHOLD_2_UA = -15.0,
  parameter real THRESHOLD_3_UA =  -5.0,
  parameter real THRESHOLD_4_UA =   5.0,
  parameter real THRESHOLD_5_UA =  15.0,
  parameter real THRESHOLD_6_UA =  25.0,
  parameter real ZIN_OHM        =  50.0,
  parameter real LAG_NS         =   0.2,
  parameter real DELAY_NS       =   0.5,
  parameter real VDD            =   1.8,
  parameter real STEP_PS        =  10.0
);

  // ---------------------------------------------------------------------------
  // Clock as the benches drive it
  // ---------------------------------------------------------------------------
  // Rising edges at TCLK0 + n TCLK, high from the start.
  localparam real TCLK_PS  = 3333.33;
  localparam real TCLK0_PS = 2000.0;
  localparam real PI       = 3.14159265358979;

  logic clk = 1'b1;
  initial begin
    #(TCLK0_PS - TCLK_PS / 2.0) clk = 1'b0;
    forever begin
      #(TCLK_PS / 2.0) clk = 1'b1;
      #(TCLK_PS / 2.0) clk = 1'b0;
    end
  end

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  // sine       amplitude, bin and length N: a tone of bin/N of the clock,
  //            starting a quarter period before the first edge (benches/sndr.sp)
  // thresholds up and down ramps from -span in steps of step, the down ramp
  //            half a step off the up ramp (benches/model_thresholds.sp)
  // ramp       a slow ramp from -start to +start over N cycles
  // sampling   steps from center - 5 to center + 5 uA and back as in
  //            benches/sampling.sp, leads from sweep_start to 2.25 ns by sweep_step
  // function   staircase and full-scale jumps of benches/function.sp
  // steps      -40 uA, +40 uA from edge 3 and -40 uA from edge 8, each
  //            0.3 ns after its edge (benches/settling.sp)
  string stimulus;
  real   amplitude_ua, start_ua, span_ua, step_ua, center_ua;
  int    rising_steps;
  int    bin, points, cycles;

  localparam int SINE = 0, THRESHOLDS = 1, RAMP = 2, SAMPLING = 3, FUNCTION = 4, STEPS = 5;
  int    mode, cycle, part, sweep;
  real   sweep_step_ps, sweep_start_ps;
  real   lead_ps, stepped;
  real   i_ua = 0.0;
  real   now_ps, frequency;
  int    step;

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus)) stimulus = "sine";
    if (!$value$plusargs("amplitude=%f", amplitude_ua)) amplitude_ua = 35.0;
    if (!$value$plusargs("bin=%d", bin)) bin = 7;
    if (!$value$plusargs("points=%d", points)) points = 128;
    if (!$value$plusargs("start=%f", start_ua)) start_ua = 40.0;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 136;
    if (!$value$plusargs("span=%f", span_ua)) span_ua = 45.0;
    if (!$value$plusargs("step=%f", step_ua)) step_ua = 1.0;
    rising_steps = $rtoi(2.0 * span_ua / step_ua + 0.5);
    if (!$value$plusargs("sweep_step=%f", sweep_step_ps)) sweep_step_ps = 50.0;
    if (!$value$plusargs("center=%f", center_ua)) center_ua = 5.0;
    if (!$value$plusargs("sweep_start=%f", sweep_start_ps)) sweep_start_ps = 600.0;
    sweep = $floor((2250.0 - sweep_start_ps) / sweep_step_ps + 1.0e-6) + 1;
    frequency = 1.0 * bin / points / TCLK_PS;
    if (stimulus == "sine") mode = SINE;
    else if (stimulus == "thresholds") mode = THRESHOLDS;
    else if (stimulus == "ramp") mode = RAMP;
    else if (stimulus == "sampling") mode = SAMPLING;
    else if (stimulus == "function") mode = FUNCTION;
    else if (stimulus == "steps") mode = STEPS;
    else begin
      $display("vf_model_tb: unknown stimulus '%s'", stimulus);
      $fatal(1);
    end
  end

  always #(STEP_PS) begin
    now_ps = $realtime;
    case (mode)
      SINE:
        i_ua = (now_ps < TCLK0_PS - 0.25 * TCLK_PS) ? 0.0 :
               amplitude_ua * $sin(2.0 * PI * frequency * (now_ps - TCLK0_PS + 0.25 * TCLK_PS));
      THRESHOLDS: begin
        step = $floor((now_ps - (TCLK0_PS + 4.0 * TCLK_PS + 300.0)) / TCLK_PS);
        i_ua = (now_ps < TCLK0_PS + 4.0 * TCLK_PS + 300.0) ? -span_ua :
               (step <= rising_steps) ? -span_ua + step_ua * step :
               span_ua - step_ua / 2.0 - step_ua * (step - rising_steps - 1);
      end
      RAMP:
        i_ua = (now_ps < TCLK0_PS) ? -start_ua :
               -start_ua + 2.0 * start_ua * (now_ps - TCLK0_PS) / (cycles * TCLK_PS);
      SAMPLING: begin
        cycle   = $ceil((now_ps - (TCLK0_PS + 4.0 * TCLK_PS) - 300.0) / TCLK_PS);
        part    = (cycle < 0) ? 0 : cycle / sweep;
        lead_ps = sweep_start_ps + sweep_step_ps * (cycle - sweep * part);
        stepped = (now_ps - (TCLK0_PS + 4.0 * TCLK_PS) - cycle * TCLK_PS + lead_ps) / 50.0 + 0.5;
        stepped = (stepped < 0.0) ? 0.0 : (stepped > 1.0) ? 1.0 : stepped;
        i_ua = (cycle < 0 || part > 1) ? center_ua - 5.0 :
               (part == 0) ? center_ua - 5.0 + 10.0 * stepped : center_ua + 5.0 - 10.0 * stepped;
      end
      FUNCTION: begin
        step = $floor((now_ps - (TCLK0_PS + 300.0)) / TCLK_PS / 3.0);
        i_ua = (now_ps < TCLK0_PS + 300.0) ? -40.0 :
               (step <= 8) ? -40.0 + 10.0 * step : (step == 9) ? -40.0 : 40.0;
      end
      STEPS:
        i_ua = (now_ps < TCLK0_PS + 3.0 * TCLK_PS + 300.0) ? -40.0 :
               (now_ps < TCLK0_PS + 8.0 * TCLK_PS + 300.0) ? 40.0 : -40.0;
    endcase
  end

  // ---------------------------------------------------------------------------
  // Quantizer
  // ---------------------------------------------------------------------------
  wire [6:1] t;

  vf_model #(
    .THRESHOLD_1_UA (THRESHOLD_1_UA),
    .THRESHOLD_2_UA (THRESHOLD_2_UA),
    .THRESHOLD_3_UA (THRESHOLD_3_UA),
    .THRESHOLD_4_UA (THRESHOLD_4_UA),
    .THRESHOLD_5_UA (THRESHOLD_5_UA),
    .THRESHOLD_6_UA (THRESHOLD_6_UA),
    .ZIN_OHM        (ZIN_OHM),
    .LAG_NS         (LAG_NS),
    .DELAY_NS       (DELAY_NS),
    .STEP_PS        (STEP_PS)
  ) dut (
    .clk  (clk),
    .i_ua (i_ua),
    .t    (t)
  );

  // ---------------------------------------------------------------------------
  // Records
  // ---------------------------------------------------------------------------
  // wave   a wrdata table every 20 ps, which the measure package reads; the
  //        clock is written with 50 ps ramps centred on its edges, so that
  //        its crossings fall on the model's own edges
  // codes  the input 0.25 period before each rising edge and the code read
  //        0.05 period before the next
  // charge each pair's integral (uA ps) at each rising edge, as it decides
  function automatic real clock_level(real time_ps);
    real phase;
    phase = time_ps - TCLK0_PS;
    phase = phase - TCLK_PS * $floor(phase / TCLK_PS);
    if (phase < 25.0) return 0.5 + phase / 50.0;
    if (phase > TCLK_PS - 25.0) return 0.5 + (phase - TCLK_PS) / 50.0;
    if (phase < TCLK_PS / 2.0 - 25.0) return 1.0;
    if (phase < TCLK_PS / 2.0 + 25.0) return 0.5 - (phase - TCLK_PS / 2.0) / 50.0;
    return 0.0;
  endfunction

  string out, format;
  int    file;
  real   sampled_ua [];

  initial begin
    sampled_ua = new[cycles + 1];
    #(TCLK0_PS - 0.25 * TCLK_PS);
    for (int n = 0; n <= cycles; n++) begin
      sampled_ua[n] = i_ua;
      #(TCLK_PS);
    end
  end

  initial begin
    if (!$value$plusargs("out=%s", out)) out = "model.txt";
    if (!$value$plusargs("format=%s", format)) format = "wave";
    file = $fopen(out, "w");
    if (file == 0) begin
      $display("vf_model_tb: cannot write %s", out);
      $fatal(1);
    end

    if (format != "wave" && format != "codes" && format != "charge") begin
      $display("vf_model_tb: unknown format '%s'", format);
      $fatal(1);
    end
    if (format == "wave") begin
      $fdisplay(file, "time v(clk) v(id) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)");
      repeat (int'((TCLK0_PS + (cycles + 1) * TCLK_PS) / 20.0)) begin
        $fdisplay(file, "%.6e %.4f %.6f %.4f %.4f %.4f %.4f %.4f %.4f", $realtime * 1.0e-12,
                  clock_level($realtime) * VDD, i_ua, t[1] * VDD, t[2] * VDD, t[3] * VDD, t[4] * VDD, t[5] * VDD,
                  t[6] * VDD);
        #(20.0);
      end
    end else if (format == "charge") begin
      // Read 1 ps ahead of each edge, so that the model's own edge cannot race the read.
      $fdisplay(file, "edge charge1 charge2 charge3 charge4 charge5 charge6");
      #(TCLK0_PS - 1.0);
      for (int n = 0; n <= cycles; n++) begin
        $fdisplay(file, "%0d %.6e %.6e %.6e %.6e %.6e %.6e", n, dut.charge[1], dut.charge[2],
                  dut.charge[3], dut.charge[4], dut.charge[5], dut.charge[6]);
        #(TCLK_PS);
      end
    end else begin
      $fdisplay(file, "cycle input_ua code");
      #(TCLK0_PS + 0.95 * TCLK_PS);
      for (int n = 0; n < cycles; n++) begin
        $fdisplay(file, "%0d %.6f %0d", n, sampled_ua[n], $countones(t));
        #(TCLK_PS);
      end
    end
    $fclose(file);
    $finish;
  end

endmodule
