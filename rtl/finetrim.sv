// finetrim: the fine trim into VZ, stepped in lock from EARLY (design review R4, F4, C4).
// Clock domain: REF, rising edge.
//
// While RUN is high (the sequencer's LOCKED state) EARLY is counted over blocks of 512 REF cycles.
// At the end of a block, E = the number of cycles with EARLY high:
//   E > 256 + DB: the loop lags on average (UP the wider pulse): FINE + 1 (more current into VZ)
//   E < 256 - DB: the loop leads: FINE - 1
//   otherwise the code holds (DB = 32, a dead band of +-6 % of the block, so that an even
//   average, with the MASH's excursion in it, doesn't dither the code).
// FINE is offset binary: 256 = no current, codes above 256 source current into VZ (raise VC and
// the frequency), codes below sink it. At 0 or 511 the code stops and LIM is high; that is no
// calibration failure (C4: the fine trim never touches the pulsed differences, and a leakage that
// outruns it is left to the static-phase-error figure).
// RUN low: the block count restarts and the code holds. LOAD (one cycle) sets the code to INIT.
`timescale 1ps/1ps
module finetrim (
  input  logic       clk,      // REF
  input  logic       rst_n,
  input  logic       run,      // high: stepping enabled (locked)
  input  logic       load,     // one cycle: FINE <= INIT
  input  logic [8:0] init,
  input  logic       early,    // window detector's sign of the last cycle
  output logic [8:0] fine,
  output logic       lim       // FINE at an end stop
);
  localparam logic [9:0] HALF = 10'd256;
  localparam logic [9:0] DB   = 10'd32;

  logic [8:0] n;       // cycles of the block so far, 0..511
  logic [9:0] e;       // EARLY count of the block so far
  logic [9:0] e_nx;
  assign e_nx = e + {9'd0, early};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin n <= '0; e <= '0; fine <= 9'd256; end
    else if (load) begin n <= '0; e <= '0; fine <= init; end
    else if (!run) begin n <= '0; e <= '0; end
    else begin
      n <= n + 9'd1;                  // wraps at 512: a new block
      if (n == 9'd511) begin
        e <= '0;
        if (e_nx > HALF + DB && fine != 9'd511)      fine <= fine + 9'd1;
        else if (e_nx < HALF - DB && fine != 9'd0)   fine <= fine - 9'd1;
      end else
        e <= e_nx;
    end

  assign lim = (fine == 9'd0) || (fine == 9'd511);
endmodule
