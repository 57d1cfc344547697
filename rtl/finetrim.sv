// finetrim: the fine trim into VZ, stepped in lock from EARLY (design review R4, F4, C4, G3).
// Clock domain: REF, rising edge.
//
// While RUN is high (the sequencer's LOCKED state) EARLY is counted over blocks of B REF cycles.
// At the end of a block, E = the number of cycles with EARLY high:
//   E > B/2 + B/16: the loop lags on average (UP the wider pulse): FINE + 1 (more current into VZ)
//   E < B/2 - B/16: the loop leads: FINE - 1
//   otherwise the code holds (a dead band of +-6 % of the block, so that an even average, with
//   the MASH's excursion in it, doesn't dither the code).
// Two rates (G3): a fast walk once after each LOAD (the calibration, or the manual codes), then
// the slow background walk.
//   Gears 0..4: B = 32, 64, 128, 256, 512 REF cycles. LOAD sets gear 0 (the fast walk). A block
//   whose decision reverses the last step's direction, or holds, shifts one gear up; gear 4 is the
//   background walk and stays until the next LOAD.
//   Why: a fine step moves the static error with the lock-mode tail tau = Rz 10 Cz (0.57 us, 143
//   REF cycles, at tt; 0.82 us at ss). A block shorter than tau reads the error of a code some
//   tau / B steps back, so a walk at B = 32 overshoots the null by about 4 codes before its first
//   reversal; each reversal doubles B and halves the overshoot, and at B = 512 (3.6 tau) a block
//   reads its own code: no limit cycle beyond the one-code dither of a sign detector. The first
//   step comes 32 locked cycles after LOCK (the loop benches that stop 12 to 33 cycles after LOCK
//   see at most that one step). pllsim's logic bench (case "fine trim") shows the walk from the mid
//   code to within a code of the null with its time.
//   FAST low (the fractional window class): gear 4 only. Over 32 to 256 cycles EARLY reads the
//   MASH's phase pattern (+-2 oscillator periods) more than a static error of some ps.
// FINE is offset binary: 256 = no current, codes above 256 source current into VZ (raise VC and
// the frequency), codes below sink it. At 0 or 511 the code stops and LIM is high; that is no
// calibration failure (C4: the fine trim never touches the pulsed differences, and a leakage that
// outruns it is left to the static-phase-error figure).
// RUN low: the block count restarts, the code and the gear hold. LOAD (one cycle) sets the code to
// INIT and the gear to 0.
`timescale 1ps/1ps
module finetrim (
  input  logic       clk,      // REF
  input  logic       rst_n,
  input  logic       run,      // high: stepping enabled (locked)
  input  logic       fast,     // high: the fast walk may run (integer window class)
  input  logic       load,     // one cycle: FINE <= INIT, fast walk again
  input  logic [8:0] init,
  input  logic       early,    // window detector's sign of the last cycle
  output logic [8:0] fine,
  output logic       lim,      // FINE at an end stop
  output logic [2:0] gear      // below SLOW the fast walk (0: 32 cycles a block), SLOW (4) the background
);
  localparam int         B0   = 5;                 // log2 of the fast walk's block: 32 cycles
  localparam logic [2:0] SLOW = 3'(9 - B0);        // the gear of 512-cycle blocks

  logic [2:0] g;                // effective gear (FAST low: the background walk)
  assign g = fast ? gear : SLOW;
  logic [3:0] lg;               // log2 of the block
  assign lg = 4'(B0) + {1'b0, g};
  logic [9:0] blen, half, db;
  assign blen = 10'((11'd1 << lg) - 11'd1);   // B - 1
  assign half = 10'(11'd1 << (lg - 4'd1));    // B / 2
  assign db   = 10'(11'd1 << (lg - 4'd4));    // B / 16

  logic [9:0] n;                // cycles of the block so far
  logic [9:0] e;                // EARLY count of the block so far
  logic [9:0] e_nx;
  assign e_nx = e + {9'd0, early};
  logic [1:0] last;             // direction of the last step: 0 none yet, 1 up, 2 down
  logic up, dn;
  assign up = e_nx > half + db;
  assign dn = e_nx < half - db;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin n <= '0; e <= '0; fine <= 9'd256; gear <= '0; last <= '0; end
    else if (load) begin n <= '0; e <= '0; fine <= init; gear <= '0; last <= '0; end
    else if (!run) begin n <= '0; e <= '0; end
    else if (n >= blen) begin
      n <= '0; e <= '0;
      if (up && fine != 9'd511)    fine <= fine + 9'd1;
      else if (dn && fine != 9'd0) fine <= fine - 9'd1;
      // a reversal or a hold shifts the fast walk one gear up
      if (g != SLOW && ((up && last == 2'd2) || (dn && last == 2'd1) || (!up && !dn))) gear <= gear + 3'd1;
      if (up) last <= 2'd1; else if (dn) last <= 2'd2;
    end else begin
      n <= n + 10'd1;
      e <= e_nx;
    end

  assign lim = (fine == 9'd0) || (fine == 9'd511);
endmodule
