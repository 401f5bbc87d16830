`timescale 1ns/1ps

// Model bench: calibration and a coherent sine, or forced decisions at held input levels.
module sacora_model_tb;

  localparam real PI     = 3.141592653589793;
  localparam real PERIOD = 100.0;            // ns
  localparam real VCM    = 0.6;
  localparam real STEP   = 0.25;             // ns between input updates
  localparam int  SETTLE = 4;                // cycles after ready before the record

  // CLOCK AND INPUT
  logic clk   = 1'b1;
  logic rst_n = 1'b0;
  real  vinp  = VCM;
  real  vinn  = VCM;

  always #(PERIOD / 2) clk = ~clk;

  // MODEL
  bit          match = 1'b0;
  logic        calhold, f1en, f2en;
  logic [1:0]  f1d, f2d;
  logic        match_f1en = 1'b0, match_f2en = 1'b0;
  logic [1:0]  match_f1d = 2'b01, match_f2d = 2'b01;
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

  // CALIBRATION LOGIC
  logic [3:0]         avg = 4'd6;
  logic               cal_calhold, cal_f1en, cal_f2en, ready;
  logic [1:0]         cal_f1d, cal_f2d;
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
    .calhold (cal_calhold),
    .f1en    (cal_f1en),
    .f1d     (cal_f1d),
    .f2en    (cal_f2en),
    .f2d     (cal_f2d),
    .y       (y),
    .dout    (dout),
    .w1      (w1),
    .w2      (w2),
    .ready   (ready)
  );

  assign calhold = match ? 1'b0 : cal_calhold;
  assign f1en    = match ? match_f1en : cal_f1en;
  assign f1d     = match ? match_f1d : cal_f1d;
  assign f2en    = match ? match_f2en : cal_f2en;
  assign f2d     = match ? match_f2d : cal_f2d;

  function automatic int decision(input logic [1:0] code);
    return code[1] ? 1 : (code[0] ? 0 : -1);
  endfunction

  function automatic logic [1:0] thermometer(input int value);
    return value > 0 ? 2'b11 : (value == 0 ? 2'b01 : 2'b00);
  endfunction

  // SINE
  task automatic drive_sine(input real amplitude, input real frequency);
    real v;

    // Updates fall between the clock edges, so no sample races an update
    #(STEP / 2);
    forever begin
      v    = amplitude * $sin(2.0 * PI * frequency * $realtime);
      vinp = VCM + v / 2.0;
      vinn = VCM - v / 2.0;
      #STEP;
    end
  endtask

  // Stage 1 takes level and slope from the two updates of drive_sine that
  // precede each falling edge, so driving only those two gives the same codes
  // with far fewer events.
  task automatic drive_edges(input real amplitude, input real frequency);
    real v;

    #(PERIOD / 2 - 3 * STEP / 2);
    forever begin
      repeat (2) begin
        v    = amplitude * $sin(2.0 * PI * frequency * $realtime);
        vinp = VCM + v / 2.0;
        vinn = VCM - v / 2.0;
        #STEP;
      end
      #(PERIOD - 2 * STEP);
    end
  endtask

  task automatic run_sine(input string path, input bit sparse);
    int    average, bin, points, limit, cycles, out;
    real   dbfs;
    string text;

    average = model.integer_arg("avg", 6);
    bin     = model.integer_arg("bin", 2039);
    points  = model.integer_arg("points", 4096);
    dbfs    = -0.5;
    if ($value$plusargs("dbfs=%s", text)) begin
      if (!model.numeric(text))
        $fatal(1, "+dbfs=%s is not a number", text);
      dbfs = text.atoreal();
    end
    if (average < 0 || average > 15)
      $fatal(1, "+avg=%0d is outside 0 to 15", average);
    if (points < 4 || bin <= 0 || 2 * bin >= points)
      $fatal(1, "+bin=%0d does not lie between DC and Nyquist of +points=%0d", bin, points);
    if (!sparse && dbfs > 0.0)
      $fatal(1, "+dbfs=%g is above full scale", dbfs);

    // A histogram needs the sine to overrange both end codes, and the stages
    // keep their residues inside the back end's range up to 1 dB above.
    if (sparse && dbfs > 1.0)
      $fatal(1, "+dbfs=%g is more than 1 dB above full scale", dbfs);
    avg = average[3:0];

    fork
      if (sparse)
        drive_edges(0.5 * $pow(10.0, dbfs / 20.0), bin / (points * PERIOD));
      else
        drive_sine(0.5 * $pow(10.0, dbfs / 20.0), bin / (points * PERIOD));
    join_none

    #(2 * PERIOD + 20.0) rst_n = 1'b1;
    limit = 32 + 6 * (3 + (1 << average)) + 8;
    cycles = 0;
    while (!ready) begin
      @(posedge clk);
      cycles++;
      if (cycles > limit)
        $fatal(1, "calibration not done after %0d cycles", limit);
    end
    repeat (SETTLE) @(posedge clk);

    out = $fopen(path, "w");
    if (out == 0)
      $fatal(1, "cannot write %s", path);
    $fwrite(out, "w1 %0.4f\nw2 %0.4f\n", w1 / 16.0, w2 / 16.0);
    repeat (points) begin
      @(negedge clk);
      $fwrite(out, "%0d\n", dout);
    end
    $fclose(out);
  endtask

  // MATCH
  real vin_of[$];
  int  d1_of[$];
  int  d2_of[$];

  task automatic read_forces(input string path);
    int    file, number, count;
    string line, vin_text, d1_text, d2_text, extra;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open forces file %s", path);
    number = 0;
    while ($fgets(line, file)) begin
      number++;
      line = model.trim(line);
      if (line.len() == 0)
        continue;
      count = $sscanf(line, "%s %s %s %s", vin_text, d1_text, d2_text, extra);
      if (count != 3 || !model.numeric(vin_text))
        $fatal(1, "%s:%0d: expected 'vin d1 d2', found '%s'", path, number, line);
      vin_of.push_back(vin_text.atoreal());
      d1_of.push_back(force_value(d1_text, path, number));
      d2_of.push_back(force_value(d2_text, path, number));
    end
    $fclose(file);
    if (vin_of.size() == 0)
      $fatal(1, "%s holds no samples", path);
  endtask

  function automatic int force_value(input string text, input string path, input int number);
    if (text == "-1")
      return -1;
    if (text == "0")
      return 0;
    if (text == "1" || text == "+1")
      return 1;
    $fatal(1, "%s:%0d: decision '%s' is not -1, 0 or +1", path, number, text);
  endfunction

  // Sample k and its F1D are set 1 ns after the rising edge that opens its
  // phase 1, and its F2D 1 ns after the falling edge that follows. Its res1
  // and own stage-1 decision are read at the next rising edge, where stage 2
  // samples, and its res2 and own stage-2 decision at the falling edge after
  // that, where the back end samples.
  task automatic run_match(input string path);
    real   res1_of[$], res2_of[$];
    int    q1_of[$], q2_of[$];
    string forces;
    int    out, count;

    if (!$value$plusargs("forces=%s", forces))
      $fatal(1, "match mode needs +forces=FILE");
    read_forces(forces);
    if (model.noise)
      $fatal(1, "match mode runs without noise: pass +noise=0");

    match      = 1'b1;
    match_f1en = 1'b1;
    match_f2en = 1'b1;
    count      = vin_of.size();

    for (int k = 0; k <= count; k++) begin
      @(posedge clk);
      if (k > 0) begin
        res1_of.push_back(res1);
        q1_of.push_back(decision(q1));
      end
      if (k < count) begin
        #1;
        vinp      = VCM + vin_of[k] / 2.0;
        vinn      = VCM - vin_of[k] / 2.0;
        match_f1d = thermometer(d1_of[k]);
      end

      @(negedge clk);
      if (k > 0) begin
        res2_of.push_back(res2);
        q2_of.push_back(decision(q2));
      end
      if (k < count) begin
        #1;
        match_f2d = thermometer(d2_of[k]);
      end
    end

    out = $fopen(path, "w");
    if (out == 0)
      $fatal(1, "cannot write %s", path);
    for (int k = 0; k < count; k++)
      $fwrite(out, "%.12e %.12e %0d %0d\n", res1_of[k], res2_of[k], q1_of[k], q2_of[k]);
    $fclose(out);
  endtask

  // RUN
  initial begin
    string mode, path;

    // lets the model read its own plusargs first
    #0.001;
    if (!$value$plusargs("mode=%s", mode))
      $fatal(1, "pass +mode=sine, +mode=record or +mode=match");
    if (!$value$plusargs("out=%s", path))
      $fatal(1, "pass +out=FILE");

    if (mode == "sine")
      run_sine(path, 1'b0);
    else if (mode == "record")
      run_sine(path, 1'b1);
    else if (mode == "match")
      run_match(path);
    else
      $fatal(1, "unknown mode '%s'", mode);
    $finish;
  end

endmodule
