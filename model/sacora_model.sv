`timescale 1ns/1ps

// Real-number model of the two stages and the 12-bit back-end quantizer.
module sacora_model (
  input  logic        clk,
  input  real         vinp,
  input  real         vinn,
  input  logic        calhold,
  input  logic        f1en,
  input  logic [1:0]  f1d,
  input  logic        f2en,
  input  logic [1:0]  f2d,
  output logic [1:0]  d1,
  output logic [1:0]  d2,
  output logic [11:0] b,
  output real         res1,
  output real         res2,
  output logic [1:0]  q1,                    // own comparators {QH, QL}, forced or not
  output logic [1:0]  q2
);

  localparam real DECIDE  = 2.0;             // ns from the sampling edge to b
  localparam real LSB_BE  = 1.25 / 4096.0;

  // STAGES
  // Stage 1 samples as clk falls and stage 2 as it rises, and the back end
  // takes res2 as clk falls again, so D1 leads B by a cycle and D2 by half.
  sacora_stage_model #(.TRACKING(1'b1)) stage1 (
    .track      (clk),
    .hold       (calhold),
    .inp        (vinp),
    .inn        (vinn),
    .force_en   (f1en),
    .force_code (f1d),
    .d          (d1),
    .q          (q1),
    .residue    (res1)
  );

  sacora_stage_model stage2 (
    .track      (!clk),
    .hold       (1'b0),
    .inp        (res1),
    .inn        (0.0),
    .force_en   (f2en),
    .force_code (f2d),
    .d          (d2),
    .q          (q2),
    .residue    (res2)
  );

  // BACK END
  initial b = 12'd2048;

  always @(negedge clk) begin
    real code;
    code = $floor(res2 / LSB_BE + 2048.0);
    if (code < 0.0)
      code = 0.0;
    if (code > 4095.0)
      code = 4095.0;
    #DECIDE;
    b = $rtoi(code);
  end

  // PARAMETER FILE
  localparam int COUNT = 38;

  string  names [0:COUNT - 1];
  real    values [0:COUNT - 1];
  bit     seen [0:COUNT - 1];
  bit     noise;
  integer seed;

  function automatic string stage_name(input int i);
    case (i)
      0:  return "gain";
      1:  return "vdac_v";
      2:  return "vos_v";
      3:  return "curve_c2";
      4:  return "curve_c3";
      5:  return "tau_settle_s";
      6:  return "amplify_s";
      7:  return "noise_v2";
      8:  return "csample_f";
      9:  return "vth_high_v";
      default: return "vth_low_v";
    endcase
  endfunction

  function automatic bit digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  // Plain decimal number, as in 1, -0.5, .25 or 4e-6
  function automatic bit numeric(input string text);
    int i, digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-"))
      i++;
    while (i < text.len() && digit(text[i])) begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && digit(text[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0)
      return 1'b0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-"))
        i++;
      digits = 0;
      while (i < text.len() && digit(text[i])) begin
        i++;
        digits++;
      end
      if (digits == 0)
        return 1'b0;
    end
    return i == text.len();
  endfunction

  // Integer plusarg, or the fallback when it is absent
  function automatic int integer_arg(input string name, input int fallback);
    string text;
    int    first;
    if (!$value$plusargs({name, "=%s"}, text))
      return fallback;
    first = (text.len() > 1 && text[0] == "-") ? 1 : 0;
    if (text.len() == first)
      $fatal(1, "+%s is empty", name);
    for (int i = first; i < text.len(); i++)
      if (!digit(text[i]))
        $fatal(1, "+%s=%s is not an integer", name, text);
    return text.atoi();
  endfunction

  function automatic bit blank(input byte c);
    return c == " " || c == "\t" || c == "\n" || c == "\r";
  endfunction

  function automatic string trim(input string text);
    int first, last;
    first = 0;
    last  = text.len() - 1;
    while (first <= last && blank(text[first]))
      first++;
    while (last >= first && blank(text[last]))
      last--;
    if (first > last)
      return "";
    return text.substr(first, last);
  endfunction

  function automatic int index_of(input string name);
    for (int i = 0; i < COUNT; i++)
      if (names[i] == name)
        return i;
    return -1;
  endfunction

  function real param(input string name);
    int i;
    i = index_of(name);
    if (i < 0 || !seen[i])
      $fatal(1, "parameter %s was never read", name);
    return values[i];
  endfunction

  task automatic read_params(input string path);
    int    file, number, split, i;
    string line, name, text;
    real   value;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open parameter file %s", path);

    number = 0;
    while ($fgets(line, file)) begin
      number++;
      split = -1;
      for (i = 0; i < line.len() && split < 0; i++)
        if (line[i] == "#")
          split = i;
      if (split == 0)
        line = "";
      else if (split > 0)
        line = line.substr(0, split - 1);
      line = trim(line);
      if (line.len() == 0)
        continue;

      split = -1;
      for (i = 0; i < line.len() && split < 0; i++)
        if (line[i] == "=")
          split = i;
      if (split <= 0 || split == line.len() - 1)
        $fatal(1, "%s:%0d: expected name = value, found '%s'", path, number, line);
      name = trim(line.substr(0, split - 1));
      text = trim(line.substr(split + 1, line.len() - 1));

      i = index_of(name);
      if (i < 0)
        $fatal(1, "%s:%0d: unknown parameter '%s'", path, number, name);
      if (seen[i])
        $fatal(1, "%s:%0d: %s is given twice", path, number, name);
      if (!numeric(text))
        $fatal(1, "%s:%0d: %s = '%s' is not a number", path, number, name, text);
      value = text.atoreal();
      if (value - value != 0.0)
        $fatal(1, "%s:%0d: %s = %s is not finite", path, number, name, text);
      values[i] = value;
      seen[i]   = 1'b1;
    end
    $fclose(file);

    for (i = 0; i < COUNT; i++)
      if (!seen[i])
        $fatal(1, "%s: %s is missing", path, names[i]);
  endtask

  function automatic bit starts_with(input string text, input string head);
    return text.len() >= head.len() && text.substr(0, head.len() - 1) == head;
  endfunction

  function automatic bit ends_with(input string text, input string tail);
    return text.len() >= tail.len() && text.substr(text.len() - tail.len(), text.len() - 1) == tail;
  endfunction

  // Ranges that the equations need
  task automatic check_params();
    string name;
    if (param("temp_c") <= -273.15)
      $fatal(1, "temp_c = %g is below absolute zero", param("temp_c"));
    for (int i = 0; i < COUNT; i++) begin
      name = names[i];
      if ((ends_with(name, "tau_settle_s") || ends_with(name, "amplify_s") || ends_with(name, "csample_f"))
          && values[i] <= 0.0)
        $fatal(1, "%s = %g must be positive", name, values[i]);
      if ((ends_with(name, "noise_v2") || starts_with(name, "tau_rise_s_") || starts_with(name, "tau_fall_s_"))
          && values[i] < 0.0)
        $fatal(1, "%s = %g must not be negative", name, values[i]);
    end
    for (int i = 1; i < 5; i++)
      if (param($sformatf("tau_level_v_%0d", i)) <= param($sformatf("tau_level_v_%0d", i - 1)))
        $fatal(1, "tau_level_v_%0d must lie above tau_level_v_%0d", i, i - 1);
  endtask

  initial begin
    string path;
    int    flag;

    // names in file order
    names[0] = "temp_c";
    for (int i = 0; i < 11; i++) begin
      names[1 + i]  = {"s1_", stage_name(i)};
      names[12 + i] = {"s2_", stage_name(i)};
    end
    for (int i = 0; i < 5; i++) begin
      names[23 + i] = $sformatf("tau_level_v_%0d", i);
      names[28 + i] = $sformatf("tau_rise_s_%0d", i);
      names[33 + i] = $sformatf("tau_fall_s_%0d", i);
    end
    for (int i = 0; i < COUNT; i++)
      seen[i] = 1'b0;

    // plusargs
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "no parameter file: pass +params=FILE");
    seed = integer_arg("seed", 1);
    flag = integer_arg("noise", 1);
    if (flag != 0 && flag != 1)
      $fatal(1, "+noise must be 0 or 1, got %0d", flag);
    noise = flag[0];

    read_params(path);
    check_params();

    // stage 1
    stage1.temp_c     = param("temp_c");
    stage1.gain       = param("s1_gain");
    stage1.vdac       = param("s1_vdac_v");
    stage1.vos        = param("s1_vos_v");
    stage1.curve_c2   = param("s1_curve_c2");
    stage1.curve_c3   = param("s1_curve_c3");
    stage1.tau_settle = param("s1_tau_settle_s");
    stage1.amplify    = param("s1_amplify_s");
    stage1.noise_v2   = param("s1_noise_v2");
    stage1.csample    = param("s1_csample_f");
    stage1.vth_high   = param("s1_vth_high_v");
    stage1.vth_low    = param("s1_vth_low_v");
    for (int i = 0; i < 5; i++) begin
      stage1.tau_level[i] = param($sformatf("tau_level_v_%0d", i));
      stage1.tau_rise[i]  = param($sformatf("tau_rise_s_%0d", i));
      stage1.tau_fall[i]  = param($sformatf("tau_fall_s_%0d", i));
    end
    stage1.noise      = noise;
    stage1.seed       = seed;

    // stage 2, which has no tracking delay
    stage2.temp_c     = param("temp_c");
    stage2.gain       = param("s2_gain");
    stage2.vdac       = param("s2_vdac_v");
    stage2.vos        = param("s2_vos_v");
    stage2.curve_c2   = param("s2_curve_c2");
    stage2.curve_c3   = param("s2_curve_c3");
    stage2.tau_settle = param("s2_tau_settle_s");
    stage2.amplify    = param("s2_amplify_s");
    stage2.noise_v2   = param("s2_noise_v2");
    stage2.csample    = param("s2_csample_f");
    stage2.vth_high   = param("s2_vth_high_v");
    stage2.vth_low    = param("s2_vth_low_v");
    stage2.noise      = noise;
    stage2.seed       = seed + 7919;        // a stream of its own

    stage1.configured = 1'b1;
    stage2.configured = 1'b1;
  end

endmodule
