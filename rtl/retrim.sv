// retrim: pump 3's codes retrimmed in lock (second review C1 and C4). Clock domain: REF.
//
// Why: the open-loop trims set Iup1 - Isink3 (D_UP) and Idn1 - Isrc3 (D_DN) to 0.1 Ip at one
// temperature; the legs' ratio drifts as the die warms, and a 2-sigma offset can take a difference
// to zero by 125 C, reversing the integral path (C1). The fine trim can't see it (it moves a
// current into VZ, never the pulsed differences, C4). So the differences are measured in lock, on
// the pumps themselves, and the codes are stepped back into the band 0.05 .. 0.15 Ip.
//
// How (integer window class only): in lock a steady current dI into VZ is balanced by the pulsed
// difference of the side it pushes the phase to: D t_e = dI T. A probe moves the fine code by K
// steps (dI = K x the fine LSB, which the bias makes a fixed fraction of Ip) and watches the
// narrow window: the phase error reaches the window's edge W_N only if D < K LSB T / W_N. So a
// probe of K_LO steps that leaves the narrow window says D is below the band's floor, and one of
// K_HI steps that stays inside says D is above its top. K_LO and K_HI are registers set with the
// model from the measured window and fine step (D = 0.07 and 0.13 Ip: a dead band inside 0.05 ..
// 0.15 wider than one correction, so the codes never hunt).
//   fine - K (less current into VZ): the loop lags, REF first, UP wider: probes D_UP (sink, TZ)
//   fine + K: DIV first, DN wider: probes D_DN (source, TS)
// A probe ends at its first narrow miss (so the phase error overshoots the narrow window by at
// most a cycle's move, far inside the wide window: LOCK stays), or after PROBE cycles; then the
// fine code returns and RECOVER cycles pass before the next probe. A correction steps the code by
// STEP (8 LSB = 2.8 % of Ip, spice/bias.sp): D_UP low -> TZ - STEP (less sink); D_UP high -> TZ +
// STEP; D_DN low -> TS - STEP (less source); D_DN high -> TS + STEP. Codes saturate at 0 and 255
// (LIM high; no CAL_FAIL, as the fine trim's end stops, C4). A round probes UP then DN. A round
// starts only after REST cycles in which the fine trim's codes have stayed within three adjacent
// codes (a probe measures from the fine trim's null, about which the code may dither by a step; a
// correction moves that null a little, so the fine trim settles again before the next round). The fine trim pauses while a probe or recovery runs (BUSY).
// RUN low (not LOCKED, or the fractional class, whose 500 ps narrow window is beyond the fine
// trim's reach) abandons any probe at once and restores the fine code.
`timescale 1ps/1ps
module retrim (
  input  logic       clk,        // REF
  input  logic       rst_n,
  input  logic       run,        // LOCKED, integer class, retrim enabled
  input  logic       win_n,      // the window detector's narrow result of the last cycle
  input  logic [7:0] k_lo, k_hi, // resolved (non-zero) probe sizes, fine-trim steps
  input  logic [8:0] fine_in,    // the fine trim's code
  input  logic [7:0] tz_in, ts_in,
  output logic [8:0] fine_out,   // to the pins (registered)
  output logic       busy,       // a probe or its recovery: the fine trim holds
  output logic       tz_wr, ts_wr,   // one cycle: take TZ_NEW / TS_NEW
  output logic [7:0] tz_new, ts_new,
  output logic       lim         // the last correction hit an end stop
);
  localparam logic [11:0] PROBE   = 12'd1024;  // 4.1 us: > 3 time constants of the lock-mode
                                               // integral path at D = 0.07 Ip (plan: 0.8 us)
  localparam logic [11:0] RECOVER = 12'd1024;
  localparam logic [11:0] REST    = 12'd2048;  // 4 blocks of the fine trim without a step
  localparam logic [7:0]  STEP    = 8'd8;

  typedef enum logic [1:0] {P_REST, P_PROBE, P_REC} ph_t;
  ph_t        ph;
  logic       side;            // 0: UP (TZ), 1: DN (TS)
  logic       hi;              // probe size: 0 K_LO, 1 K_HI
  logic       miss;
  logic [8:0] fine_lo, fine_hi; // the fine trim's least and greatest code since REST began
                                // (REST restarts when they span more than three codes)
  logic [11:0] tmr;
  logic [8:0] k;

  assign k = {1'b0, hi ? k_hi : k_lo};
  logic [8:0] fine_nx;
  always_comb begin
    fine_nx = fine_in;
    if (run && ph == P_PROBE) begin
      if (side == 1'b0) fine_nx = (fine_in > k) ? fine_in - k : 9'd0;
      else              fine_nx = (fine_in < 9'd511 - k) ? fine_in + k : 9'd511;
    end
  end
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) fine_out <= 9'd256;
    else        fine_out <= fine_nx;
  assign busy = (ph != P_REST);

  // Codes after a correction (saturating).
  function automatic logic [8:0] sat_add(input logic [7:0] c, input logic up);
    logic [8:0] r;
    if (up) r = (c > 8'd255 - STEP) ? {1'b1, 8'd255} : {1'b0, c + STEP};
    else    r = (c < STEP) ? {1'b1, 8'd0} : {1'b0, c - STEP};
    return r;   // bit 8: an end stop was reached
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ph <= P_REST; side <= 1'b0; hi <= 1'b0; miss <= 1'b0; tmr <= '0; fine_lo <= 9'd256; fine_hi <= 9'd256;
      tz_wr <= 1'b0; ts_wr <= 1'b0; tz_new <= 8'h80; ts_new <= 8'h80; lim <= 1'b0;
    end else begin
      tz_wr <= 1'b0; ts_wr <= 1'b0;
      if (!run) begin
        ph <= P_REST; side <= 1'b0; hi <= 1'b0; tmr <= '0; fine_lo <= fine_in; fine_hi <= fine_in;
      end else case (ph)
        P_REST: begin
          // the code dithers by a step either way about the null: REST holds while every code
          // since it began lies within three adjacent codes (a dither of +-1 about one code). A
          // test against the code REST began at restarted it on every swing from one end of that
          // dither to the other when it began at an end, and the round never came (the logic
          // bench's case C1 at some Ip codes, doc/failures/model-retrim-c1-start.md)
          if ((fine_in > fine_lo + 9'd2) || (fine_hi > fine_in + 9'd2)) begin
            tmr <= '0; fine_lo <= fine_in; fine_hi <= fine_in;
          end else if (tmr + 12'd1 >= REST) begin
            ph <= P_PROBE; side <= 1'b0; hi <= 1'b0; tmr <= '0; miss <= 1'b0;
          end else begin
            tmr <= tmr + 12'd1;
            if (fine_in < fine_lo) fine_lo <= fine_in;
            if (fine_in > fine_hi) fine_hi <= fine_in;
          end
        end
        P_PROBE: begin
          // the first WIN_N read in PROBE is of the cycle before the probe's code reached the pins
          if (tmr >= 12'd1 && !win_n) begin miss <= 1'b1; ph <= P_REC; tmr <= '0; end
          else if (tmr + 12'd1 >= PROBE) begin miss <= 1'b0; ph <= P_REC; tmr <= '0; end
          else tmr <= tmr + 12'd1;
        end
        default: begin   // P_REC: the decision is taken at its first cycle
          if (tmr == '0) begin
            if (!hi && miss) begin                     // below the floor: strengthen this side
              if (side == 1'b0) begin {lim, tz_new} <= sat_add(tz_in, 1'b0); tz_wr <= 1'b1; end
              else              begin {lim, ts_new} <= sat_add(ts_in, 1'b0); ts_wr <= 1'b1; end
            end else if (hi && !miss) begin            // above the top: weaken this side
              if (side == 1'b0) begin {lim, tz_new} <= sat_add(tz_in, 1'b1); tz_wr <= 1'b1; end
              else              begin {lim, ts_new} <= sat_add(ts_in, 1'b1); ts_wr <= 1'b1; end
            end
          end
          if (tmr + 12'd1 >= RECOVER) begin
            tmr <= '0; miss <= 1'b0;
            if (!hi && !miss) begin hi <= 1'b1; ph <= P_PROBE; end        // then the top
            else if (side == 1'b0) begin side <= 1'b1; hi <= 1'b0; ph <= P_PROBE; end
            else begin side <= 1'b0; hi <= 1'b0; ph <= P_REST; fine_lo <= fine_in; fine_hi <= fine_in; end   // round over
          end else tmr <= tmr + 12'd1;
        end
      endcase
    end
endmodule
