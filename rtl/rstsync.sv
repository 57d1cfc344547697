// rstsync: reset synchroniser. Asserts asynchronously with rst_n, releases on the second rising
// edge of clk after rst_n rises, so every flip-flop of the domain leaves reset on one edge.
`timescale 1ps/1ps
module rstsync (
  input  logic clk,
  input  logic rst_n,      // asynchronous, active low
  output logic rst_sync_n  // to the domain's asynchronous resets
);
  logic r1;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_sync_n, r1} <= 2'b00;
    else        {rst_sync_n, r1} <= {r1, 1'b1};
endmodule
