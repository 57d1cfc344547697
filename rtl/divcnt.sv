// divcnt: free-running count of DIVOUT's rising edges, held in Gray code so that the REF domain
// can sample it at any time (one bit changes an edge). Clock domain: DIV.
// 16 bits: a count window of up to 4095 REF cycles sees at most 4095 * 3.2 DIV edges (M = 7 at
// 5.5 GHz), far inside 2^16, so window differences never wrap twice.
`timescale 1ps/1ps
module divcnt (
  input  logic        clk,     // DIV
  input  logic        rst_n,
  output logic [15:0] gray     // Gray-coded edge count, registered (no glitches)
);
  logic [15:0] bin, bin_nx;
  assign bin_nx = bin + 16'd1;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin bin <= '0; gray <= '0; end
    else        begin bin <= bin_nx; gray <= bin_nx ^ (bin_nx >> 1); end
endmodule
