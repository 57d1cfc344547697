// mash111: third-order MASH 1-1-1 sigma-delta modulator for the fractional-N divider.
// Clock domain: DIV (one step per divider output edge). Active-low asynchronous reset.
//
//   N = NINT + NFRAC / 2^18,  10 <= NINT <= 20 (NINT = 20 only with NFRAC = 0)
//   y[k] = c1[k] + (c2[k] - c2[k-1]) + (c3[k] - 2 c3[k-1] + c3[k-2])      (-3 .. +4)
//   m[k] = NINT + y[k]                                                     (7 .. 24)
//
// Three 18-bit accumulators in cascade: stage 1 adds NFRAC, stage 2 adds stage 1's new sum,
// stage 3 adds stage 2's new sum (no pipeline between stages: three 18-bit adders in series,
// far inside a 4 ns DIV period). c1..c3 are the carries. The long-run mean of y is NFRAC / 2^18
// exactly; the difference terms add nothing to the mean.
//
// Loading a new N (hold protocol): the REF-domain sequencer raises HOLD, changes NINT/NFRAC,
// keeps them stable for at least 3 REF cycles, then lowers HOLD. HOLD crosses into the DIV
// domain through a two-flop synchroniser; NINT/NFRAC are sampled into DIV-domain registers on
// every DIV edge while the synchronised HOLD is high, so they are only ever taken while the
// modulator is held, and the last sample before release is a settled one. While held, all
// accumulators and the carry delay registers are cleared and y = 0 (m = NINT).
// With NFRAC = 0 the output is forced to zero as well, so an integer N gives a constant modulus
// even if a state were ever left non-zero.
// No LSB dither: the sequence is deterministic and, for some NFRAC, short-periodic (spurs).
`timescale 1ps/1ps
module mash111 #(
  parameter int          W        = 18,          // accumulator width: step 250 MHz / 2^18
  parameter logic [4:0]  NINT_RST = 5'd16         // modulus held after reset until N is taken
) (
  input  logic         clk,      // DIV: divider output, rising edge
  input  logic         rst_n,    // active-low asynchronous reset
  input  logic         hold,     // from the REF domain: high holds and clears the modulator
  input  logic [4:0]   nint,     // from the REF domain, taken only while held
  input  logic [W-1:0] nfrac,    // from the REF domain, taken only while held
  output logic [4:0]   m,        // divider modulus, registered, 7 .. 24
  output logic         held      // synchronised HOLD (the modulator is held)
);
  // HOLD synchroniser (two flops; reset to held so the first N is always taken held).
  logic hold_s1, hold_s2;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {hold_s2, hold_s1} <= 2'b11;
    else        {hold_s2, hold_s1} <= {hold_s1, hold};
  assign held = hold_s2;

  // N in the DIV domain.
  logic [4:0]   nint_q;
  logic [W-1:0] nfrac_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      nint_q  <= NINT_RST;
      nfrac_q <= '0;
    end else if (hold_s2) begin
      nint_q  <= nint;
      nfrac_q <= nfrac;
    end

  // Accumulators and carry delays.
  logic [W-1:0] acc1, acc2, acc3;
  logic         c2_d1, c3_d1, c3_d2;
  logic [W:0]   s1, s2, s3;
  assign s1 = {1'b0, acc1} + {1'b0, nfrac_q};
  assign s2 = {1'b0, acc2} + {1'b0, s1[W-1:0]};
  assign s3 = {1'b0, acc3} + {1'b0, s2[W-1:0]};

  logic c1, c2, c3;
  assign c1 = s1[W];
  assign c2 = s2[W];
  assign c3 = s3[W];

  // y = c1 + c2 - c2_d1 + c3 - 2 c3_d1 + c3_d2, in 4-bit two's complement (-3 .. +4).
  logic signed [3:0] y;
  assign y = $signed({3'b000, c1}) + $signed({3'b000, c2}) - $signed({3'b000, c2_d1})
           + $signed({3'b000, c3}) - $signed({2'b00, c3_d1, 1'b0}) + $signed({3'b000, c3_d2});

  logic frac_on;
  assign frac_on = !hold_s2 && (nfrac_q != '0);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      acc1 <= '0; acc2 <= '0; acc3 <= '0;
      c2_d1 <= 1'b0; c3_d1 <= 1'b0; c3_d2 <= 1'b0;
      m <= NINT_RST;
    end else if (!frac_on) begin
      // Held, or integer N: clear every state, output zero.
      acc1 <= '0; acc2 <= '0; acc3 <= '0;
      c2_d1 <= 1'b0; c3_d1 <= 1'b0; c3_d2 <= 1'b0;
      m <= nint_q;
    end else begin
      acc1 <= s1[W-1:0]; acc2 <= s2[W-1:0]; acc3 <= s3[W-1:0];
      c2_d1 <= c2; c3_d1 <= c3; c3_d2 <= c3_d1;
      m <= nint_q + 5'(y);            // y sign-extended to 5 bits; wraps never (7..24)
    end
endmodule
