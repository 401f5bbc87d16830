`timescale 1ns/1ps

// Self-checking testbench of the calibration logic around the real-number model.
module sacora_logic_tb;

  localparam real PERIOD   = 100.0;          // ns
  localparam real VCM      = 0.6;
  localparam real LSB_BE   = 1.25 / 4096.0;
  localparam real CODES    = 12.8;           // back-end codes per output code
  localparam real TOLERANCE = 0.001;         // weight error, relative
  localparam int  STARTUP  = 20;             // cycles, as in sacora_cal
  localparam int  SKIP     = 3;
  localparam int  HOLD     = 4;              // cycles each input level is held
  localparam int  RAMP     = 128;

  // CLOCK AND INPUT
  logic clk   = 1'b1;
  logic rst_n = 1'b0;
  real  vinp  = VCM;
  real  vinn  = VCM;

  always #(PERIOD / 2) clk = ~clk;

  // MODEL
  logic        calhold, f1en, f2en;
  logic [1:0]  f1d, f2d;
  logic [1:0]  d1, d2, q1, q2;
  logic [11:0] b;
  real         res1, res2;

  sacora_model model (
    .clk     (clk),
    .vinp    (vinp),
    .vinn    (vinn),
    .calhold (calhold),
    .f1en    (f1en),
    .f1d     (f1d),
    .f2en    (f2en),
    .f2d     (f2d),
    .d1      (d1),
    .d2      (d2),
    .b       (b),
    .res1    (res1),
    .res2    (res2),
    .q1      (q1),
    .q2      (q2)
  );

  // LOGIC
  logic [3:0]         avg = 4'd0;
  logic               ready;
  logic signed [19:0] y;
  logic [9:0]         dout;
  logic [16:0]        w1, w2;

  sacora_cal cal (
    .clk     (clk),
    .rst_n   (rst_n),
    .avg     (avg),
    .b       (b),
    .d1      (d1),
    .d2      (d2),
    .calhold (calhold),
    .f1en    (f1en),
    .f1d     (f1d),
    .f2en    (f2en),
    .f2d     (f2d),
    .y       (y),
    .dout    (dout),
    .w1      (w1),
    .w2      (w2),
    .ready   (ready)
  );

  // RESULTS
  int checks   = 0;
  int failures = 0;

  task automatic check(input bit passed, input string name, input string detail);
    checks++;
    if (passed)
      $display("check %s pass %s", name, detail);
    else begin
      failures++;
      $display("check %s FAIL %s", name, detail);
    end
  endtask

  // TRUE WEIGHTS
  // From the stage parameters: W2 = Vdac2/LSB_be and W1 = G2*Vdac1/LSB_be,
  // each DAC step scaled by the fraction its stage settles.
  real true_w1, true_w2;

  function automatic real settled(input string stage);
    return 1.0 - $exp(-model.param({stage, "_amplify_s"}) / model.param({stage, "_tau_settle_s"}));
  endfunction

  function automatic real relative(input logic [16:0] weight, input real truth);
    return (weight / 16.0 - truth) / truth;
  endfunction

  // INPUT
  task automatic apply(input real vin);
    vinp = VCM + vin / 2.0;
    vinn = VCM - vin / 2.0;
  endtask

  // Each level is set after a rising edge and held for HOLD cycles, and the
  // output is read at the falling edge of the last, half a cycle before the
  // edge at which the logic takes the next sample.
  task automatic convert(input real vin, output logic signed [19:0] code_y, output logic [9:0] code_dout);
    @(posedge clk);
    #1 apply(vin);
    repeat (HOLD - 1) @(posedge clk);
    @(negedge clk);
    code_y    = y;
    code_dout = dout;
  endtask

  // CALIBRATION
  function automatic int length(input int average);
    return STARTUP + 6 * (SKIP + (1 << average));
  endfunction

  // Counts on the rising edges since reset was released, until ready
  task automatic wait_ready(inout int cycles);
    do begin
      @(posedge clk);
      cycles++;
      #1;
      if (cycles > length(15) + 8)
        $fatal(1, "ready never rose");
    end while (!ready);
  endtask

  // Releases reset after a rising edge and counts rising edges until ready
  task automatic release_reset(output int cycles);
    @(posedge clk);
    #20 rst_n = 1'b1;
    cycles = 0;
    wait_ready(cycles);
  endtask

  task automatic assert_reset();
    @(negedge clk);
    #5 rst_n = 1'b0;
    #10;
  endtask

  // Reset as the front end sees it: forces released and nominal weights
  task automatic check_cleared(input string name);
    check(!ready && !calhold && !f1en && !f2en && w1 == 17'd52429 && w2 == 17'd26214,
          name, $sformatf("ready %b calhold %b f1en %b f2en %b w1 %0d w2 %0d",
                          ready, calhold, f1en, f2en, w1, w2));
  endtask

  task automatic calibrate(input int average, output int cycles);
    assert_reset();
    avg = average[3:0];
    apply(0.0);
    release_reset(cycles);
  endtask

  task automatic check_weights(input string name);
    real error1, error2;
    error1 = relative(w1, true_w1);
    error2 = relative(w2, true_w2);
    check(error1 <= TOLERANCE && error1 >= -TOLERANCE, {name, "_w1"},
          $sformatf("w1 %0.4f true %0.4f error %0.4f %%", w1 / 16.0, true_w1, 100.0 * error1));
    check(error2 <= TOLERANCE && error2 >= -TOLERANCE, {name, "_w2"},
          $sformatf("w2 %0.4f true %0.4f error %0.4f %%", w2 / 16.0, true_w2, 100.0 * error2));
  endtask

  // RAMP
  // Points at -0.5 V + (i + 0.5) * 7.8125 mV, judged against their best-fit line
  task automatic check_ramp(input string name);
    real vin [0:RAMP - 1];
    real code [0:RAMP - 1];
    logic signed [19:0] code_y;
    logic [9:0] code_dout;
    real sx, sy, sxx, sxy, slope, offset, error;

    sx = 0.0;
    sy = 0.0;
    sxx = 0.0;
    sxy = 0.0;
    for (int i = 0; i < RAMP; i++) begin
      vin[i] = -0.5 + (i + 0.5) * 1.0 / RAMP;
      convert(vin[i], code_y, code_dout);
      code[i] = code_y / 16.0;
      sx  += vin[i];
      sy  += code[i];
      sxx += vin[i] * vin[i];
      sxy += vin[i] * code[i];
    end

    slope  = (RAMP * sxy - sx * sy) / (RAMP * sxx - sx * sx);
    offset = (sy - slope * sx) / RAMP;
    for (int i = 0; i < RAMP; i++) begin
      error = (code[i] - offset - slope * vin[i]) / CODES;
      check(error <= 1.0 && error >= -1.0, $sformatf("%s_%0d", name, i),
            $sformatf("vin %0.6f y %0.4f error %0.4f lsb", vin[i], code[i], error));
    end
  endtask

  // OVER-RANGE
  // Beyond +-0.505 V every code must be at its rail, and no step may fall by
  // more than one code, which would be a wrap.
  task automatic check_over_range();
    logic signed [19:0] code_y;
    logic [9:0] code_dout;
    int previous;
    real vin;

    previous = 0;
    for (int i = 0; i <= 220; i++) begin
      vin = -0.55 + i * 0.005;
      convert(vin, code_y, code_dout);
      if (vin <= -0.505)
        check(code_dout == 10'd0, $sformatf("range_low_%0d", i), $sformatf("vin %0.3f dout %0d", vin, code_dout));
      if (vin >= 0.505)
        check(code_dout == 10'd1023, $sformatf("range_high_%0d", i), $sformatf("vin %0.3f dout %0d", vin, code_dout));
      if (i > 0)
        check(int'(code_dout) >= previous - 1, $sformatf("range_step_%0d", i),
              $sformatf("vin %0.3f dout %0d after %0d", vin, code_dout, previous));
      previous = code_dout;
    end
  endtask

  // Weights of an undisturbed calibration at each avg, noise off
  logic [16:0] reference1 [0:15];
  logic [16:0] reference2 [0:15];

  // RESET DURING CALIBRATION
  // Reset is asserted halfway through the start-up wait or one of the six
  // steps. The restarted calibration must run its full length and end with
  // the weights of an undisturbed one.
  task automatic check_resets(input int average, input logic [16:0] reference1, input logic [16:0] reference2);
    int cycles, at;
    for (int step = -1; step < 6; step++) begin
      assert_reset();
      avg = average[3:0];
      @(posedge clk);
      #20 rst_n = 1'b1;
      at = (step < 0) ? STARTUP / 2 : STARTUP + step * (SKIP + (1 << average)) + (SKIP + (1 << average)) / 2;
      repeat (at) @(posedge clk);
      #30 rst_n = 1'b0;
      #5;
      check_cleared($sformatf("reset_step%0d_cleared", step + 1));
      release_reset(cycles);
      check(cycles == length(average), $sformatf("reset_step%0d_length", step + 1),
            $sformatf("%0d cycles, expected %0d", cycles, length(average)));
      check(w1 == reference1 && w2 == reference2, $sformatf("reset_step%0d_weights", step + 1),
            $sformatf("w1 %0d w2 %0d, undisturbed %0d %0d", w1, w2, reference1, reference2));
    end
  endtask

  // AVG CHANGED DURING CALIBRATION
  // The pin moves halfway through each step, up in even steps and down in odd
  // ones. The running calibration keeps its length and weights, and the next
  // one runs at the new value.
  task automatic check_avg_changes(input int average, input int raised, input int lowered);
    int cycles, at, moved;
    for (int step = 0; step < 6; step++) begin
      moved = (step % 2 == 0) ? raised : lowered;
      assert_reset();
      avg = average[3:0];
      @(posedge clk);
      #20 rst_n = 1'b1;
      at = STARTUP + step * (SKIP + (1 << average)) + (SKIP + (1 << average)) / 2;
      cycles = 0;
      repeat (at) begin
        @(posedge clk);
        cycles++;
      end
      #30 avg = moved[3:0];
      wait_ready(cycles);
      check(cycles == length(average), $sformatf("avg_step%0d_length", step + 1),
            $sformatf("%0d cycles with avg moved to %0d, expected %0d", cycles, moved, length(average)));
      check(w1 == reference1[average] && w2 == reference2[average], $sformatf("avg_step%0d_weights", step + 1),
            $sformatf("w1 %0d w2 %0d, at avg %0d alone %0d %0d", w1, w2, average,
                      reference1[average], reference2[average]));

      // next calibration
      assert_reset();
      release_reset(cycles);
      check(cycles == length(moved) && w1 == reference1[moved] && w2 == reference2[moved],
            $sformatf("avg_step%0d_next", step + 1),
            $sformatf("%0d cycles, w1 %0d w2 %0d; at avg %0d alone %0d cycles, %0d %0d", cycles, w1, w2, moved,
                      length(moved), reference1[moved], reference2[moved]));
    end
  endtask

  // RUN
  initial begin
    int cycles, noisy;

    // lets the model read its parameters first
    #0.001;
    if (model.noise)
      $fatal(1, "the bench starts with the model's noise off: pass +noise=0");
    noisy = model.integer_arg("noisy_avg", 6);
    if (noisy < 6 || noisy > 15)
      $fatal(1, "+noisy_avg=%0d is outside 6 to 15", noisy);
    true_w2 = settled("s2") * model.param("s2_vdac_v") / LSB_BE;
    true_w1 = settled("s2") * model.param("s2_gain") * settled("s1") * model.param("s1_vdac_v") / LSB_BE;
    $display("true_w1 %0.4f true_w2 %0.4f", true_w1, true_w2);

    // reset held from the start
    #(2 * PERIOD);
    check_cleared("power_up_cleared");

    // every averaging length, noise off
    for (int average = 0; average <= 15; average++) begin
      if (average > 8 && average < 15)
        continue;
      calibrate(average, cycles);
      check(cycles == length(average), $sformatf("avg%0d_length", average),
            $sformatf("%0d cycles, expected %0d", cycles, length(average)));
      check_weights($sformatf("avg%0d", average));
      reference1[average] = w1;
      reference2[average] = w2;
      if (average == 2 || average == 6 || average == 15)
        check_ramp($sformatf("ramp_avg%0d", average));
    end

    // over-range, after the calibration at avg = 15
    check_over_range();

    // reset and avg during each step
    check_resets(3, reference1[3], reference2[3]);
    check_avg_changes(3, 6, 0);

    // one calibration with the model's noise
    model.stage1.noise = 1'b1;
    model.stage2.noise = 1'b1;
    calibrate(noisy, cycles);
    check_weights($sformatf("noisy_avg%0d", noisy));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
