// Power-up weight calibration and digital correction for the two-stage front end.
module sacora_cal (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [3:0]         avg,      // averaging length N = 2**avg
  input  logic [11:0]        b,        // back-end code, 2048 at zero
  input  logic [1:0]         d1,
  input  logic [1:0]         d2,
  output logic               calhold,
  output logic               f1en,
  output logic [1:0]         f1d,
  output logic               f2en,
  output logic [1:0]         f2d,
  output logic signed [19:0] y,        // 4 fractional bits
  output logic [9:0]         dout,
  output logic [16:0]        w1,       // 4 fractional bits
  output logic [16:0]        w2,       // 4 fractional bits
  output logic               ready
);

  // DECISION CODES
  localparam logic [1:0] MINUS = 2'b00;
  localparam logic [1:0] ZERO  = 2'b01;
  localparam logic [1:0] PLUS  = 2'b11;

  // Nominal weights, used until the first calibration ends
  localparam logic [16:0] W1_NOMINAL = 17'd52429;  // 3276.8
  localparam logic [16:0] W2_NOMINAL = 17'd26214;  // 1638.4

  // Start-up of the front end, 2000 ns at most, at the 10 MHz clock
  localparam int STARTUP = 20;

  // Edges skipped after a force is set. The first sample taken under the new
  // force arrives two edges later, and it and the next one are dropped so the
  // residues can settle.
  localparam int SKIP = 3;

  typedef enum logic [1:0] {START, CAL2, CAL1, DONE} state_t;

  // Thermometer code as a signed weight term (a forced 10 counts as +1). A
  // negative term is left one short, its ones' complement, and the missing
  // one enters the sum in a free low bit of the back-end code, which saves
  // a negating adder.
  function automatic logic signed [19:0] weigh(input logic [16:0] weight,
                                               input logic [1:0] code);
    if (code[1])
      weigh = {3'b000, weight};
    else if (code[0])
      weigh = '0;
    else
      weigh = {3'b111, ~weight};
  endfunction

  function automatic logic minus(input logic [1:0] code);
    return code == 2'b00;
  endfunction

  // INPUT CAPTURE
  logic [1:0]  d1_held;
  logic [1:0]  d2_fall;
  logic [11:0] b_aligned;
  logic [1:0]  d1_aligned;
  logic [1:0]  d2_aligned;

  // d2 changes after the rising edge, so it is taken on the falling edge
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      d2_fall <= ZERO;
    else
      d2_fall <= d2;

  // At a rising edge, b, d1_held and d2_fall belong to one sample
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      d1_held    <= ZERO;
      b_aligned  <= 12'd2048;
      d1_aligned <= ZERO;
      d2_aligned <= ZERO;
    end else begin
      d1_held    <= d1;
      b_aligned  <= b;
      d1_aligned <= d1_held;
      d2_aligned <= d2_fall;
    end

  // SEQUENCE
  state_t             state;
  logic [1:0]         step;        // 0, 1, 2 force -1, 0, +1
  logic [15:0]        count;
  logic signed [35:0] acc;         // S(-1) - S(+1), 4 fractional bits
  logic [1:0]         f2d_rise;
  logic               f2en_rise;

  logic [3:0]         avg_held;    // avg of the running calibration
  logic [15:0]        samples;
  logic               calibrating;
  logic               summing;
  logic               last;
  logic signed [19:0] term;
  logic signed [35:0] acc_next;
  logic signed [35:0] quotient;
  logic [16:0]        weight_new;

  assign samples = 16'd1 << avg_held;
  assign calibrating = state == CAL2 || state == CAL1;
  assign summing     = calibrating && count >= SKIP;
  assign last        = count == SKIP + samples - 1;

  // Stage 1 is weighed through the corrected stage 2
  assign term = (state == CAL1) ? $signed({4'b0000, b, 3'b000, minus(d2_fall)}) + weigh(w2, d2_fall)
                                : $signed({4'b0000, b, 4'b0000});

  // The zero step is held as long as the others, but its sum does not enter the weight
  always_comb begin
    acc_next = acc;
    if (summing && step == 2'd0)
      acc_next = acc + term;
    else if (summing && step == 2'd2)
      acc_next = acc - term;
  end

  // Weight = (S(-1) - S(+1)) / 2N, rounded half up: adding N before the shift by avg + 1
  // gives the same result as adding one between a shift by avg and a shift by one.
  assign quotient = ((acc_next >>> avg_held) + 36'sd1) >>> 1;

  assign weight_new = (quotient < 0)            ? 17'd0
                    : (quotient > 36'sd131071) ? 17'd131071
                    : quotient[16:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= START;
      avg_held  <= '0;
      step      <= 2'd0;
      count     <= '0;
      acc       <= '0;
      calhold   <= 1'b0;
      f1en      <= 1'b0;
      f1d       <= ZERO;
      f2en_rise <= 1'b0;
      f2d_rise  <= ZERO;
      w1        <= W1_NOMINAL;
      w2        <= W2_NOMINAL;
      ready     <= 1'b0;
    end else begin
      count <= count + 16'd1;
      acc   <= acc_next;

      case (state)
        // avg is taken once, so a change of the pin waits for the next calibration
        START: begin
          avg_held <= avg;
          if (count == STARTUP - 1) begin
            state     <= CAL2;
            step      <= 2'd0;
            count     <= '0;
            acc       <= '0;
            calhold   <= 1'b1;
            f1en      <= 1'b1;
            f1d       <= ZERO;
            f2en_rise <= 1'b1;
            f2d_rise  <= MINUS;
          end
        end

        CAL2, CAL1:
          if (last) begin
            count <= '0;
            step  <= step + 2'd1;

            // next force of the stage under test
            if (state == CAL2)
              f2d_rise <= (step == 2'd0) ? ZERO : PLUS;
            else
              f1d <= (step == 2'd0) ? ZERO : PLUS;

            if (step == 2'd2 && state == CAL2) begin
              w2        <= weight_new;
              state     <= CAL1;
              step      <= 2'd0;
              acc       <= '0;
              f2en_rise <= 1'b0;
              f2d_rise  <= ZERO;
              f1d       <= MINUS;
            end else if (step == 2'd2) begin
              w1      <= weight_new;
              state   <= DONE;
              step    <= 2'd0;
              acc     <= '0;
              calhold <= 1'b0;
              f1en    <= 1'b0;
              f1d     <= ZERO;
              ready   <= 1'b1;
            end
          end

        default: begin
          count <= count;
          acc   <= '0;
        end
      endcase
    end

  // Stage 2 uses its decision while clk is high, so its force moves at the fall
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      f2en <= 1'b0;
      f2d  <= ZERO;
    end else begin
      f2en <= f2en_rise;
      f2d  <= f2d_rise;
    end

  // CORRECTION
  logic signed [24:0] scaled;
  logic signed [14:0] code;

  logic [1:0] carries;

  assign carries = {minus(d1_aligned) & minus(d2_aligned), minus(d1_aligned) ^ minus(d2_aligned)};
  assign y = $signed({4'b0000, b_aligned, 2'b00, carries}) + weigh(w1, d1_aligned) + weigh(w2, d2_aligned);

  // 12.8 back-end codes per output code, rounded half up, then clipped:
  // ((y - 32768) * 5 + 512) / 1024 + 512 with its constants taken together
  assign scaled = y * 25'sd5 + 25'sd360960;
  assign code   = scaled >>> 10;

  assign dout = (code < 0)           ? 10'd0
              : (code > 15'sd1023) ? 10'd1023
              : code[9:0];

endmodule
