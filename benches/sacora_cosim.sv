`timescale 1ns/1ps

// Calibration logic as seen by ngspice through d_cosim.
module sacora_cosim (
  input  wire [21:0] in,   // clk, rst_n, avg[3:0], b[11:0], d1[1:0], d2[1:0]
  output wire [7:0]  out   // calhold, f1en, f1d[1:0], f2en, f2d[1:0], ready
);

  wire               clk   = in[21];
  wire               rst_n = in[20];
  wire [3:0]         avg   = in[19:16];
  wire [11:0]        b     = in[15:4];
  wire [1:0]         d1    = in[3:2];
  wire [1:0]         d2    = in[1:0];

  wire               calhold;
  wire               f1en;
  wire [1:0]         f1d;
  wire               f2en;
  wire [1:0]         f2d;
  wire signed [19:0] y;
  wire [9:0]         dout;
  wire [16:0]        w1;
  wire [16:0]        w2;
  wire               ready;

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

  // Outputs driven from registers never reach ngspice, so every bit goes
  // out through a continuous assignment.
  assign out = {calhold, f1en, f1d, f2en, f2d, ready};

  // LOG
  integer log_file;

  function automatic integer decision(input [1:0] code);
    decision = code[1] ? 1 : (code[0] ? 0 : -1);
  endfunction

  initial begin
    log_file = $fopen("cosim.log", "w");
    if (log_file == 0)
      $fatal(1, "cannot open cosim.log");
    $fwrite(log_file, "time_ns ready b d1 d2 y dout w1 w2 calhold f1en f1d f2en f2d\n");
    $fflush(log_file);
  end

  realtime edge_time;

  // Written 1 ps after the edge, once the registers have settled
  always @(posedge clk) begin
    edge_time = $realtime;
    #0.001;
    $fwrite(log_file, "%0.3f %0d %0d %0d %0d %0.4f %0d %0.4f %0.4f %0d %0d %0d %0d %0d\n",
            edge_time, ready, cal.b_aligned,
            decision(cal.d1_aligned), decision(cal.d2_aligned),
            $itor(y) / 16.0, dout, $itor(w1) / 16.0, $itor(w2) / 16.0,
            calhold, f1en, decision(f1d), f2en, decision(f2d));
    $fflush(log_file);
  end

endmodule
