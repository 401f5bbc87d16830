`timescale 1ns/1ps

module sacora_cal_tb;

  // STAND-IN FRONT END
  localparam real VREF      = 0.5;
  localparam real LSB_BE    = 1.25 / 4096.0;
  localparam real RATIO1    = 1.010;     // Cs1/Cf1
  localparam real RATIO2    = 0.993;     // Cs2/Cf2
  localparam real OPEN1     = 2000.0;    // opamp gain
  localparam real OPEN2     = 1000.0;
  localparam real PARASITIC = 0.2;       // input capacitance over Cf
  localparam real OFFSET1   = 3.0e-3;
  localparam real OFFSET2   = -2.0e-3;
  localparam real MEMORY    = 0.2;       // residue kept after a forced move
  localparam real DITHER    = 0.3;       // peak noise at the back end, in its LSB

  // comparator trip points, offsets included
  localparam real HIGH1 = 0.125 + 0.015;
  localparam real LOW1  = -0.125 - 0.010;
  localparam real HIGH2 = 0.125 - 0.012;
  localparam real LOW2  = -0.125 + 0.008;

  localparam int RAMP_POINTS = 128;

  real settle1, settle2, gain2, vdac1, vdac2, true_w1, true_w2;

  initial begin
    settle1 = 1.0 / (1.0 + (1.0 + RATIO1 + PARASITIC) / OPEN1);
    settle2 = 1.0 / (1.0 + (1.0 + RATIO2 + PARASITIC) / OPEN2);
    gain2   = settle2 * (1.0 + RATIO2);
    vdac1   = settle1 * RATIO1 * VREF;
    vdac2   = settle2 * RATIO2 * VREF;
    true_w1 = gain2 * vdac1 / LSB_BE;
    true_w2 = vdac2 / LSB_BE;
  end

  // DUT
  logic               clk = 1'b1;
  logic               rst_n = 1'b0;
  logic [3:0]         avg;
  logic [11:0]        b = 12'd2048;
  logic [1:0]         d1 = 2'b01;
  logic [1:0]         d2 = 2'b01;
  logic               calhold, f1en, f2en, ready;
  logic [1:0]         f1d, f2d;
  logic signed [19:0] y;
  logic [9:0]         dout;
  logic [16:0]        w1, w2;

  sacora_cal dut (.*);

  always #50 clk = ~clk;

  function automatic int decision(input logic [1:0] code);
    return code[1] ? 1 : (code[0] ? 0 : -1);
  endfunction

  function automatic logic [1:0] compare(input real v, input real high, input real low);
    return {v > high, v > low};
  endfunction

  // PIPELINE
  // Sample k is taken at a falling edge. D1(k) follows that edge, D2(k) the
  // next rising edge and B(k) the falling edge after that.
  real         vin_source = 0.0;
  int          taken = 0;            // samples taken so far
  real         vin_of [0:1023];
  int          b_of [0:1023];
  int          d1_of [0:1023];
  int          d2_of [0:1023];
  logic [6:0]  force_of [0:1023];
  real         ideal_of [0:1023];
  logic        hold_of [0:1023];
  real         residue1, residue2;
  integer      seed = 20;
  logic        first_run = 1'b1;
  logic [6:0]  force1_now;

  always @(negedge clk) begin
    real vin, code;
    int  k;
    #1;

    // back end
    if (taken > 0) begin
      k = (taken - 1) % 1024;
      code = $floor(residue2 / LSB_BE + DITHER * ($random(seed) % 1000) / 1000.0 + 2048.5);
      if (code < 0.0) code = 0.0;
      if (code > 4095.0) code = 4095.0;
      b = int'(code);
      b_of[k] = int'(code);
      if (hold_of[k] && first_run)
        $display("HELD %0d %0d %0d", force_of[k], b_of[k], d2_of[k]);
    end

    // stage 1
    k = taken % 1024;
    vin = calhold ? 0.0 : vin_source;
    vin_of[k] = vin;
    hold_of[k] = calhold;
    d1 = f1en ? f1d : compare(vin, HIGH1, LOW1);
    d1_of[k] = decision(d1);
    residue1 = settle1 * ((1.0 + RATIO1) * vin - d1_of[k] * RATIO1 * VREF) + OFFSET1;
    force1_now = {calhold, f1en, f1d, 3'b000};
    taken = taken + 1;
  end

  always @(posedge clk) begin
    int  k;
    logic [6:0] now, previous, older;
    #1;
    if (taken > 0) begin
      k = (taken - 1) % 1024;
      d2 = f2en ? f2d : compare(residue1, HIGH2, LOW2);
      d2_of[k] = decision(d2);
      residue2 = settle2 * ((1.0 + RATIO2) * residue1 - d2_of[k] * RATIO2 * VREF) + OFFSET2;

      // The first two samples after a forced decision moves keep part of the
      // residue from before the move, so summing either of them shows up in
      // the weights.
      now = force1_now | {4'b0000, f2en, f2d};
      force_of[k] = now;
      ideal_of[k] = residue2;
      if (taken > 2 && hold_of[k]) begin
        previous = force_of[(taken - 2) % 1024];
        older    = force_of[(taken - 3) % 1024];
        if (now != previous)
          residue2 = residue2 + MEMORY * (ideal_of[(taken - 2) % 1024] - residue2);
        else if (previous != older)
          residue2 = residue2 + MEMORY * (ideal_of[(taken - 3) % 1024] - residue2);
      end
    end
  end

  // CHECKS ON EVERY EDGE
  int  unknown = 0;
  int  mismatch = 0;
  int  ramp_index = -1;            // sample index of the first ramp point

  always @(posedge clk) begin
    int k, expected, rounded;
    #2;
    // Icarus misreads $isunknown on vectors wider than 64 bits, so an X is
    // caught through the reduction XOR instead.
    if ((^{calhold, f1en, f1d, f2en, f2d, y, dout, w1, w2, ready}) === 1'bx)
      unknown = unknown + 1;

    // at this edge the logic holds the sample taken 150 ns ago
    if (rst_n && taken > 1) begin
      k = (taken - 2) % 1024;
      expected = d1_of[k] * int'(w1) + d2_of[k] * int'(w2) + 16 * b_of[k];
      rounded  = int'($floor((expected / 16.0 - 2048.0) * 5.0 / 64.0 + 0.5)) + 512;
      if (rounded < 0) rounded = 0;
      if (rounded > 1023) rounded = 1023;
      if (y !== expected || dout !== rounded)
        mismatch = mismatch + 1;
      if (ramp_index >= 0 && taken - 2 >= ramp_index && taken - 2 < ramp_index + RAMP_POINTS)
        $display("SAMPLE %0.9f %0.4f %0d %0d %0d", vin_of[k], y / 16.0, b_of[k], d1_of[k], d2_of[k]);
    end
  end

  // SEQUENCE
  int edges;
  int hold_edge;

  task automatic calibrate(output int to_ready, output int to_hold);
    to_ready = 0;
    to_hold = -1;
    while (!ready) begin
      @(posedge clk);
      to_ready = to_ready + 1;
      #3;
      if (calhold && to_hold < 0)
        to_hold = to_ready;
      if (to_ready > 1000000) begin
        $display("TIMEOUT");
        $finish;
      end
    end
  endtask

  initial begin
    int to_ready, to_hold;
    int avg_arg;
    if (!$value$plusargs("avg=%d", avg_arg))
      avg_arg = 2;
    avg = avg_arg[3:0];

    #1;
    $display("TRUE %0.6f %0.6f %0.6f", true_w1, true_w2, gain2);

    // calibration from power-up
    repeat (3) @(posedge clk);
    #20 rst_n = 1'b1;
    calibrate(to_ready, to_hold);
    $display("CAL %0d %0d %0.4f %0.4f", to_ready, to_hold, w1 / 16.0, w2 / 16.0);
    first_run = 1'b0;

    // ramp
    @(negedge clk);
    ramp_index = taken;
    for (int i = 0; i < RAMP_POINTS; i++) begin
      vin_source = -0.5 + (i + 0.5) / RAMP_POINTS;
      @(negedge clk);
    end
    vin_source = 0.0;
    repeat (3) @(posedge clk);
    ramp_index = -1;

    // reset from ready, then again while stage 1 is being weighed
    #7 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #13 rst_n = 1'b1;
    wait (calhold && f1en && !f2en);
    repeat (2) @(posedge clk);
    #31 rst_n = 1'b0;
    #1 $display("DURING_RESET %0d %0d %0d %0d", ready, calhold, f1en, f2en);
    repeat (2) @(posedge clk);
    #17 rst_n = 1'b1;
    calibrate(to_ready, to_hold);
    $display("CAL %0d %0d %0.4f %0.4f", to_ready, to_hold, w1 / 16.0, w2 / 16.0);

    repeat (2) @(posedge clk);
    $display("CHECKS %0d %0d", unknown, mismatch);
    $display("END");
    $finish;
  end

endmodule
