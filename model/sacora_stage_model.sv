`timescale 1ns/1ps

// Real-number model of one 1.5-bit flip-around stage.
module sacora_stage_model #(
  parameter bit TRACKING = 1'b0              // level-dependent sampling delay (stage 1 only)
) (
  input  logic       track,                  // tracks while high, samples as it falls
  input  logic       hold,                   // samples zero differential
  input  real        inp,
  input  real        inn,
  input  logic       force_en,
  input  logic [1:0] force_code,
  output logic [1:0] d,                      // decision used by the DAC
  output logic [1:0] q,                      // own comparators {QH, QL}
  output real        residue                 // as the next stage holds it
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI        = 3.141592653589793;
  localparam real DECIDE    = 2.0;           // ns from the sampling edge to the outputs

  // The slope comes from an input's last two updates. If the earlier one is
  // more than 1 ns old at the sampling edge, the input is taken as held with
  // zero slope, so a DC level is never extrapolated.
  localparam real STILL     = 1.0;           // ns

  // PARAMETERS
  // Loaded by sacora_model before the first edge
  bit     configured = 1'b0;
  bit     noise      = 1'b0;
  integer seed       = 1;

  real temp_c;
  real gain;
  real vdac;
  real vos;
  real curve_c2;
  real curve_c3;
  real tau_settle;                           // s
  real amplify;                              // s
  real noise_v2;                             // amplify noise at the output, an estimate
  real csample;                              // Cs + Cf per side
  real vth_high;
  real vth_low;
  real tau_level [0:4];                      // single-ended input, V
  real tau_rise [0:4];                       // s
  real tau_fall [0:4];                       // s

  initial begin
    d       = 2'b01;
    q       = 2'b01;
    residue = 0.0;
  end

  // NOISE
  function real gaussian();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    u2 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  // SAMPLING DELAY
  function real tracking_delay(input real level, input bit rising);
    int  i;
    real low, high;
    if (level <= tau_level[0])
      return rising ? tau_rise[0] : tau_fall[0];
    if (level >= tau_level[4])
      return rising ? tau_rise[4] : tau_fall[4];

    i = 0;
    while (level > tau_level[i + 1])
      i++;
    low  = rising ? tau_rise[i] : tau_fall[i];
    high = rising ? tau_rise[i + 1] : tau_fall[i + 1];
    return low + (high - low) * (level - tau_level[i]) / (tau_level[i + 1] - tau_level[i]);
  endfunction

  // Value at t - tau(v), first order in the input's level and slope at t
  function real tracked(input real now, input real last, input real last_at,
                        input real earlier, input real earlier_at, input real t);
    real slope, level;
    if (t - earlier_at > STILL || last_at <= earlier_at)
      return now;

    slope = (last - earlier) / ((last_at - earlier_at) * 1.0e-9);
    level = last + slope * (t - last_at) * 1.0e-9;
    if (slope == 0.0)
      return level;
    return level - tracking_delay(level, slope > 0.0) * slope;
  endfunction

  // INPUT HISTORY
  real inp_last = 0.0, inp_earlier = 0.0;
  real inn_last = 0.0, inn_earlier = 0.0;
  real inp_last_at = -1.0e9, inp_earlier_at = -1.0e9;     // ns
  real inn_last_at = -1.0e9, inn_earlier_at = -1.0e9;

  always @(inp) begin
    inp_earlier    = inp_last;
    inp_earlier_at = inp_last_at;
    inp_last       = inp;
    inp_last_at    = $realtime;
  end

  always @(inn) begin
    inn_earlier    = inn_last;
    inn_earlier_at = inn_last_at;
    inn_last       = inn;
    inn_last_at    = $realtime;
  end

  // STATIC TRANSFER
  // Solves r + c2*r^2 + c3*r^3 = target by Newton from r = target
  function real static_residue(input real target);
    real r, error, slope;
    r = target;
    for (int i = 0; i < 50; i++) begin
      error = r + curve_c2 * r * r + curve_c3 * r * r * r - target;
      if (error <= 1.0e-12 && error >= -1.0e-12)
        return r;
      slope = 1.0 + 2.0 * curve_c2 * r + 3.0 * curve_c3 * r * r;
      if (slope <= 0.0)
        $fatal(1, "%m: residue curve folds back at %g V", r);
      r = r - error / slope;
    end
    $fatal(1, "%m: residue for %g V did not converge", target);
  endfunction

  // SAMPLE, DECIDE, AMPLIFY
  always @(negedge track) begin
    real        t;
    real        clean, sample, target, settled;
    integer     decision;
    logic [1:0] own, used;

    if (configured) begin
      t = $realtime;

      if (hold)
        clean = 0.0;
      else if (TRACKING)
        clean = tracked(inp, inp_last, inp_last_at, inp_earlier, inp_earlier_at, t)
              - tracked(inn, inn_last, inn_last_at, inn_earlier, inn_earlier_at, t);
      else
        clean = inp - inn;

      sample = clean;
      if (noise)
        sample = sample + $sqrt(2.0 * BOLTZMANN * (temp_c + 273.15) / csample) * gaussian();

      // The comparators see the sample without its noise. With crossed
      // thresholds the 10 that results selects +1, as in the decision logic.
      own      = {clean > vth_high, clean > vth_low};
      used     = force_en ? force_code : own;
      decision = used[1] ? 1 : (used[0] ? 0 : -1);

      target  = gain * (sample + vos) - decision * vdac;
      settled = static_residue(target) * (1.0 - $exp(-amplify / tau_settle));
      if (noise)
        settled = settled + $sqrt(noise_v2) * gaussian();

      #DECIDE;
      d       = used;
      q       = own;
      residue = settled;
    end
  end

endmodule
