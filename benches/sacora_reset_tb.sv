`timescale 1ns/1ps

// Reset test of the calibration logic: no output bit may be unknown.
module sacora_reset_tb;

  localparam real PERIOD = 100.0;            // ns
  localparam int  HELD   = 8;                // cycles of reset with unknown inputs
  localparam int  AFTER  = 70;               // cycles after release, past ready at avg = 2

  logic               clk   = 1'bx;
  logic               rst_n = 1'bx;
  logic [3:0]         avg   = 'x;
  logic [11:0]        b     = 'x;
  logic [1:0]         d1    = 'x;
  logic [1:0]         d2    = 'x;
  logic               calhold, f1en, f2en, ready;
  logic [1:0]         f1d, f2d;
  logic signed [19:0] y;
  logic [9:0]         dout;
  logic [16:0]        w1, w2;

  sacora_cal dut (.*);

  // SAMPLING
  // Each output bit is compared on its own, because Icarus misreads
  // $isunknown and reductions of X on wide vectors.
  int unknown_bits = 0;
  int samples      = 0;
  int held_samples = 0;
  int bits         = 0;

  task automatic sample(input string phase);
    logic [71:0] outputs;
    outputs = {calhold, f1en, f1d, f2en, f2d, y, dout, w1, w2, ready};
    samples++;
    if (phase == "held")
      held_samples++;
    for (int i = 0; i < 72; i++) begin
      bits++;
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        unknown_bits++;
        $display("unknown %s t=%0.1f bit %0d", phase, $realtime, i);
      end
    end
  endtask

  initial begin
    // everything unknown, then reset asserted with the clock still unknown
    #10 rst_n = 1'b0;
    repeat (4) #10 sample("held");

    // clock running, data still unknown
    clk = 1'b1;
    repeat (HELD * 2) begin
      #(PERIOD / 4) sample("held");
      #(PERIOD / 4) clk = ~clk;
    end

    // inputs known, then release halfway between edges
    avg = 4'd2;
    b   = 12'd2048;
    d1  = 2'b01;
    d2  = 2'b01;
    #(PERIOD / 4) sample("held");
    rst_n = 1'b1;
    #(PERIOD / 4) clk = ~clk;
    repeat (AFTER * 2) begin
      #(PERIOD / 4) sample("after");
      #(PERIOD / 4) clk = ~clk;
    end

    if (ready !== 1'b1)
      $fatal(1, "ready never rose after release");
    $display("held_samples = %0d", held_samples);
    $display("samples = %0d", samples);
    $display("bits = %0d", bits);
    $display("unknown_bits = %0d", unknown_bits);
    $finish;
  end

endmodule
