// fcount: the REF side of the DIV counter. Clock domain: REF.
//
// The Gray-coded DIV edge count (divcnt) is sampled on REF's FALLING edge, then passes two flops
// on the rising edge (synchroniser), and is decoded to binary. In lock every DIV edge lies near a
// REF rising edge (within the wide window), so a sample half a period away is exact: NDIV, the
// number of DIV edges in the last REF cycle, is then exactly 1 a cycle (lockdet's running count,
// C2). Away from lock a sample may land on an edge; Gray code makes it either neighbour, never
// a wrong count.
//
// Frequency count: a GO pulse starts a window of CNT_WIN REF cycles (0 counts as 1) in which NDIV
// is summed; DONE pulses with VAL = the DIV edges of the window. The count lags the DIV pins by
// about three REF cycles (sampling and synchroniser): callers settle first.
`timescale 1ps/1ps
module fcount (
  input  logic        clk,       // REF
  input  logic        rst_n,
  input  logic [15:0] gray_div,  // from divcnt (DIV domain)
  input  logic        go,        // one cycle: start a count window
  input  logic [11:0] cnt_win,   // REF cycles of a window
  output logic [2:0]  ndiv,      // DIV edges in the last REF cycle (0..7, saturating)
  output logic        done,      // one cycle: VAL is new
  output logic [15:0] val        // DIV edges in the last window
);
  // Sampling on the falling edge, then two rising-edge flops.
  logic [15:0] g_f, g_1, g_2;
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) g_f <= '0; else g_f <= gray_div;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin g_1 <= '0; g_2 <= '0; end
    else        begin g_1 <= g_f; g_2 <= g_1; end

  // Gray to binary.
  logic [15:0] b;
  always_comb
    for (int i = 0; i < 16; i++) b[i] = ^(g_2 >> i);   // bit i = XOR of Gray bits i..15

  logic [15:0] b_q, d;
  assign d = b - b_q;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin b_q <= '0; ndiv <= '0; end
    else begin
      b_q  <= b;
      ndiv <= (d > 16'd7) ? 3'd7 : d[2:0];
    end

  // Count window.
  logic [11:0] rem;
  logic        busy;
  logic [15:0] acc;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin rem <= '0; busy <= 1'b0; acc <= '0; done <= 1'b0; val <= '0; end
    else if (go) begin
      rem <= (cnt_win == 12'd0) ? 12'd1 : cnt_win; busy <= 1'b1; acc <= '0; done <= 1'b0;
    end else if (busy) begin
      acc <= acc + {13'd0, ndiv};
      rem <= rem - 12'd1;
      if (rem == 12'd1) begin busy <= 1'b0; done <= 1'b1; val <= acc + {13'd0, ndiv}; end
      else done <= 1'b0;
    end else done <= 1'b0;
endmodule
