// sync2: two-flop synchroniser for a level that changes slowly against the receiving clock
// (one bit a synchroniser; a bus crosses as Gray code, see divcnt and fcount).
`timescale 1ps/1ps
module sync2 #(
  parameter logic RST = 1'b0         // value in reset
) (
  input  logic clk,
  input  logic rst_n,
  input  logic d,                    // from the other domain
  output logic q
);
  logic s1;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {q, s1} <= {RST, RST};
    else        {q, s1} <= {s1, d};
endmodule
